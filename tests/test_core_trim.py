"""Tests of the core trim bench's search check and pole-pair fit."""

import numpy as np
import pytest

from bunting import measure
from bunting.benches import core_trim
from bunting.ngspice import SimulationError

FREQ = np.logspace(2, np.log10(2e6), 200)


def search(**changes):
    values = {"miss_low": -0.0124, "miss_high": 0.0183, "bracketed": 1, "trials": 14,
              "ib_ua": 0.4886, "miss": 0.4e-6, "miss_a": 0.61e-3, "miss_b": -0.60e-3,
              "step": 0.0224, "ramp_gain": 1.2512}
    values.update(changes)
    return values


def band_pass(freq, f0, q, gain=1.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s ** 2 + (w0 / q) * s + w0 ** 2)


def ac_table(response, freq=FREQ):
    return np.column_stack([freq, response.real, freq, response.imag])


# Search result
def test_trimmed_current_is_returned():
    print("checking a finished search")
    current, (miss, miss_a, miss_b) = core_trim.trimmed(search())
    assert current == pytest.approx(0.4886)
    assert miss == pytest.approx(0.4e-6)
    assert (miss_a, miss_b) == (pytest.approx(0.61e-3), pytest.approx(-0.60e-3))


def test_misses_keep_their_polarity():
    print("checking that the two polarities' misses are not swapped")
    _, (_, miss_a, miss_b) = core_trim.trimmed(search(miss_a=-0.60e-3, miss_b=0.61e-3))
    assert miss_a < 0 < miss_b


@pytest.mark.parametrize("changes, match", [
    ({"miss_low": 0.002}, "does not bracket"),
    ({"miss_high": -0.002}, "does not bracket"),
    ({"miss_low": 0.0183, "miss_high": -0.0124}, "does not bracket"),
    ({"trials": 2}, "stopped after"),
    ({"bracketed": 0}, "stopped after"),
    ({"miss": 0.2e-3}, "off REF"),
    ({"miss": -0.2e-3}, "off REF"),
    ({"step": 0.0112}, "outside the ladder"),
    ({"step": 0.0448}, "outside the ladder"),
    ({"step": -0.0224}, "outside the ladder"),
    ({"ib_ua": 0.0}, "not positive"),
])
def test_bad_search_fails(changes, match):
    print(f"checking that {changes} fails")
    with pytest.raises(SimulationError, match=match):
        core_trim.trimmed(search(**changes))


@pytest.mark.parametrize("name", ["miss_low", "miss_high", "bracketed", "trials", "ib_ua", "miss",
                                  "miss_a", "miss_b", "step"])
def test_missing_result_fails(name):
    print(f"checking that a run without {name} fails")
    values = search()
    del values[name]
    with pytest.raises(SimulationError, match=name):
        core_trim.trimmed(values)


# Deck
def test_deck_carries_the_reference_and_comparator():
    print("checking that the ramp meets the comparator and the sampled reference")
    deck = (core_trim.harness.DECKS / core_trim.DECK).read_text()
    lines = [line.split() for line in deck.splitlines() if line[:1].lower() == "x"]
    by_cell = {line[-1]: line for line in lines if "=" not in line[-1]}
    assert by_cell["bq_cmp"][3:5] == ["ramp", "ref"]
    assert by_cell["bq_ladder"][6] == "ref"
    assert by_cell["bq_core"][8] == "ramp"
    for name in ("bq_drv", "bq_ladder", "bq_cmp"):
        assert f".include build/netlist/{name}.spice" in deck
    assert "xcref ref 0 sky130_fd_pr__cap_mim_m3_1" in deck


# Pole pair
@pytest.mark.parametrize("f0, q", [(100e3, 0.7071), (94e3, 0.6), (106e3, 0.8)])
def test_known_pole_pair(f0, q):
    print(f"fitting a band-pass at {f0 / 1e3:g} kHz, Q {q}")
    fitted_f0, fitted_q = core_trim.pole_pair(ac_table(band_pass(FREQ, f0, q, 0.65)))
    assert fitted_f0 == pytest.approx(f0, rel=1e-3)
    assert fitted_q == pytest.approx(q, rel=1e-3)


def test_inverted_response_keeps_pole_pair():
    print("checking that the output's sign leaves f0 and Q alone")
    f0, q = core_trim.pole_pair(ac_table(-band_pass(FREQ, 100e3, 0.7071)))
    assert f0 == pytest.approx(100e3, rel=1e-3)
    assert q == pytest.approx(0.7071, rel=1e-3)


def test_swapped_columns_fail():
    print("checking that a table with its columns out of order fails")
    table = ac_table(band_pass(FREQ, 100e3, 0.7071))
    with pytest.raises(measure.MeasurementError):
        core_trim.pole_pair(table[:, [1, 0, 3, 2]])


@pytest.mark.parametrize("table", [
    np.zeros((0, 4)),
    np.zeros((10, 2)),
    ac_table(band_pass(FREQ[:5], 100e3, 0.7071), FREQ[:5]),
    ac_table(np.full(FREQ.shape, np.nan, dtype=complex)),
    ac_table(np.zeros(FREQ.shape, dtype=complex)),
], ids=["empty", "two columns", "five points", "nan", "zero"])
def test_garbled_table_fails(table):
    print("checking that a garbled AC table fails")
    with pytest.raises(measure.MeasurementError):
        core_trim.pole_pair(table)


def test_misaligned_frequencies_fail():
    print("checking that real and imaginary parts at different frequencies fail")
    table = ac_table(band_pass(FREQ, 100e3, 0.7071))
    table[:, 2] *= 1.01
    with pytest.raises(measure.MeasurementError, match="differ in frequency"):
        core_trim.pole_pair(table)


# Temperature scale
def test_ptat_scale():
    print("checking the PTAT scale of IB")
    assert core_trim.ptat(27) == pytest.approx(1.0)
    assert core_trim.ptat(85) == pytest.approx(358.15 / 300.15)
    assert core_trim.ptat(0) < 1 < core_trim.ptat(85)
