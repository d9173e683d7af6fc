"""Tests of the flipped source follower stability bench."""

import numpy as np
import pytest
from scipy.optimize import brentq

from bunting.benches import fsf_stab
from bunting.ngspice import SimulationError

FREQ = np.logspace(0, 9, 1801)


def two_pole(freq, dc_gain, pole1, pole2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_margin(dc_gain, pole1, pole2):
    def excess(f):
        return abs(two_pole(f, dc_gain, pole1, pole2)) - 1

    ugf = brentq(excess, pole1, 1e9)
    margin = 180 - np.degrees(np.arctan(ugf / pole1) + np.arctan(ugf / pole2))
    return ugf, margin


# Phase margin
def test_two_pole_margin_matches_theory():
    print("checking a 60 dB two-pole loop with poles at 1 kHz and 1 MHz")
    ugf, margin = fsf_stab.phase_margin(FREQ, two_pole(FREQ, 1e3, 1e3, 1e6))
    want_ugf, want_margin = exact_margin(1e3, 1e3, 1e6)
    assert want_margin == pytest.approx(51.8, abs=0.5)
    assert ugf == pytest.approx(want_ugf, rel=0.01)
    assert margin == pytest.approx(want_margin, abs=0.3)


def test_margin_follows_second_pole():
    print("checking that a lower second pole lowers the margin")
    _, wide = fsf_stab.phase_margin(FREQ, two_pole(FREQ, 1e3, 1e3, 4e6))
    _, narrow = fsf_stab.phase_margin(FREQ, two_pole(FREQ, 1e3, 1e3, 2e5))
    assert wide == pytest.approx(exact_margin(1e3, 1e3, 4e6)[1], abs=0.3)
    assert narrow == pytest.approx(exact_margin(1e3, 1e3, 2e5)[1], abs=0.3)
    assert narrow < 30 < 70 < wide


def test_positive_feedback_is_refused():
    print("checking that an inverted loop gain fails")
    with pytest.raises(SimulationError, match="not negative feedback"):
        fsf_stab.phase_margin(FREQ, -two_pole(FREQ, 1e3, 1e3, 1e6))


def test_no_unity_crossing_fails():
    print("checking loops that never cross unity")
    with pytest.raises(SimulationError, match="below unity"):
        fsf_stab.phase_margin(FREQ, two_pole(FREQ, 0.5, 1e3, 1e6))
    with pytest.raises(SimulationError, match="never crosses"):
        fsf_stab.phase_margin(FREQ, np.full(FREQ.shape, 1e3, dtype=complex))


@pytest.mark.parametrize("freq, gain", [
    (np.array([]), np.array([])),
    (FREQ, two_pole(FREQ, 1e3, 1e3, 1e6)[:-1]),
    (FREQ, np.where(FREQ > 1e5, np.nan, two_pole(FREQ, 1e3, 1e3, 1e6))),
    (FREQ[::-1], two_pole(FREQ, 1e3, 1e3, 1e6)),
])
def test_garbled_data_fails(freq, gain):
    print("checking that garbled loop gain data fails")
    with pytest.raises(SimulationError):
        fsf_stab.phase_margin(freq, gain)


# Data files
def test_loop_gain_file_round_trip(tmp_path):
    print("reading a wrdata file of real and imaginary parts")
    gain = two_pole(FREQ, 1e3, 1e3, 1e6)
    path = tmp_path / "loop.dat"
    np.savetxt(path, np.column_stack([FREQ, gain.real, FREQ, gain.imag]))
    freq, read = fsf_stab.load_loop_gain(path)
    assert np.allclose(freq, FREQ)
    assert np.allclose(read, gain)


def test_missing_or_garbled_file_fails(tmp_path):
    print("checking missing and garbled data files")
    with pytest.raises(SimulationError, match="missing"):
        fsf_stab.load_loop_gain(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1 2 3 4\nfreq nan oops\n")
    with pytest.raises(SimulationError):
        fsf_stab.load_loop_gain(garbled)
    short = tmp_path / "short.dat"
    short.write_text("1 2\n3 4\n")
    with pytest.raises(SimulationError):
        fsf_stab.load_loop_gain(short)


def test_missing_echo_fails():
    print("checking that a missing operating point value fails")
    assert fsf_stab.echoed("bench_idd_ua 2.5\n", "idd_ua") == 2.5
    with pytest.raises(SimulationError, match="missing"):
        fsf_stab.echoed("no value here\n", "idd_ua")


# Loop break
NETLIST = """** made-up cells
.subckt other A B
R1 A B 1k
.ends
.subckt cell VDD VSS IN OUT
XMA N1 IN OUT VSS sky130_fd_pr__nfet_01v8 L=1 W=2
+ nf=1 ad='W*0.29'
XMFB OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=4
+ W=1 nf=1
XMG OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
C1 N1 VSS 1p
.ends
"""


def test_open_loop_moves_the_gate():
    print("opening the gate of XMFB in a made-up cell")
    text = fsf_stab.open_loop(NETLIST, "cell", "XMFB", "cell_open")
    lines = text.splitlines()
    assert lines[0] == ".subckt cell_open VDD VSS IN OUT loop_ret loop_drv"
    assert "XMFB OUT loop_drv VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1" in lines
    assert "XMA N1 IN OUT VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='W*0.29'" in lines
    assert "Vloop_ret N1 loop_ret 0" in lines
    assert lines[-1] == ".ends cell_open"
    assert "R1 A B 1k" not in text


def test_open_loop_errors():
    print("checking a missing cell, a missing device and a gate on a port")
    with pytest.raises(SimulationError, match="subcircuit absent not found"):
        fsf_stab.open_loop(NETLIST, "absent", "XMFB", "x_open")
    with pytest.raises(SimulationError, match="device XMNONE not found"):
        fsf_stab.open_loop(NETLIST, "cell", "XMNONE", "x_open")
    with pytest.raises(SimulationError, match="on port IN"):
        fsf_stab.open_loop(NETLIST, "cell", "XMG", "x_open")
    with pytest.raises(SimulationError, match="no .ends"):
        fsf_stab.open_loop(".subckt cell A B\nR1 A B 1k\n", "cell", "R1", "x_open")
