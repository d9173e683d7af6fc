"""Tests of the model's parameter fits."""

from pathlib import Path

import numpy as np
import pytest

from bunting import model_fit
from bunting.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def states(base=0.33e-6, unit=12.9e-9):
    codes = list(range(32)) + list(model_fit.HALF_OFF)
    halves = [1] * 32 + [0] * len(model_fit.HALF_OFF)
    current = [base + unit * (code + 0.5 * half) for code, half in zip(codes, halves)]
    return np.array(codes), np.array(halves), np.array(current)


def block_text(skip=None, extra=""):
    codes, halves, current = states()
    lines = ["* block runs for the model"]
    for code, half, value in zip(codes, halves, current):
        if (code, half) != skip:
            lines.append(f"STATE {code} {half} {value:.6g} {6 * value:.6g} {6.1 * value:.6g} {6.2 * value:.6g}")
    lines += ["NODE hp 1.1E-09 2.6E-13", "NODE bp 1.0E-09 2.4E-13", "NODE lp 9E-10 2.2E-14",
              "NODE ramp -3E-13 9.6E-14", "GAIN gm1 3.4E-06 -2.3E-07", "GAIN gm2 3.4E-06 -2.5E-07",
              "GAIN gm2m 3.4E-06 -3E-07", "CAP c1 5.03E-12", "CAP c2 6.03E-12", "CAP c3 5.03E-12",
              "CAP crep 4.71E-12", "RES r1 192987", "RES r2 1.51328E+06"]
    return "\n".join(lines) + "\n" + extra


def test_dac_weights_known_answer():
    print("fitting a DAC with one heavy bit")
    codes, halves, _ = states()
    weights = [0.3e-6, 10e-9, 20e-9, 40e-9, 80e-9, 170e-9, 5e-9]
    current = model_fit.bit_matrix(codes, halves) @ np.array(weights)
    base, bits, half, misfit = model_fit.fit_dac(codes, halves, current)
    assert base == pytest.approx(0.3e-6, rel=1e-6)
    assert bits == pytest.approx(weights[1:6], rel=1e-6)
    assert half == pytest.approx(5e-9, rel=1e-6)
    assert misfit < 1e-9


def test_dac_fit_does_not_depend_on_order():
    print("fitting the DAC with the states reversed")
    codes, halves, current = states()
    forward = model_fit.fit_dac(codes, halves, current)
    backward = model_fit.fit_dac(codes[::-1], halves[::-1], current[::-1])
    assert forward[1] == pytest.approx(backward[1], rel=1e-9)
    assert forward[1][4] == pytest.approx(16 * 12.9e-9, rel=1e-6)


def test_dac_rejects_a_dead_state():
    codes, halves, current = states()
    current[5] = 0
    with pytest.raises(MeasurementError):
        model_fit.fit_dac(codes, halves, current)


def test_gm_quadratic_known_answer():
    print("fitting gm against current")
    current = np.linspace(0.3e-6, 0.75e-6, 20)
    gm = 6.4e-7 + 6.39 * current - 2.23e6 * current ** 2
    (g0, g1, g2), misfit = model_fit.fit_gm(current, gm)
    assert (g0, g1, g2) == pytest.approx((6.4e-7, 6.39, -2.23e6), rel=1e-6)
    assert misfit < 1e-9


def test_limit_known_answer():
    print("fitting the saturation current of a tanh stage")
    voltage = np.linspace(-0.1, 0.1, 21)
    current = 0.6e-6 * np.tanh(3.5e-6 * voltage / 0.6e-6) + 4e-9
    assert model_fit.fit_limit(voltage, current, 3.5e-6) == pytest.approx(0.6e-6, rel=1e-3)
    halved = 0.3e-6 * np.tanh(3.5e-6 * voltage / 0.3e-6)
    assert model_fit.fit_limit(voltage, halved, 3.5e-6) == pytest.approx(0.3e-6, rel=1e-3)


def test_limit_rejects_a_straight_line():
    voltage = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(MeasurementError):
        model_fit.fit_limit(voltage, 3.5e-6 * voltage, 3.5e-6)


def test_limit_rejects_a_short_curve():
    with pytest.raises(MeasurementError):
        model_fit.fit_limit([0, 0.1], [0, 1e-7], 3.5e-6)


def test_lag_known_answer():
    print("reading a lag from a gm phase")
    gain = 3.4e-6 * (1 - 0.1j)
    assert model_fit.lag(gain, 100e3) == pytest.approx(0.1 / (2 * np.pi * 100e3), rel=1e-9)
    assert model_fit.lag(3.4e-6 * (1 - 0.2j), 100e3) > model_fit.lag(gain, 100e3)


def test_lag_rejects_a_lead_or_an_inverted_gain():
    with pytest.raises(MeasurementError):
        model_fit.lag(3.4e-6 * (1 + 0.1j), 100e3)
    with pytest.raises(MeasurementError):
        model_fit.lag(-3.4e-6 * (1 - 0.1j), 100e3)


def test_ramp_loss_known_answer():
    print("ramp loss of a replica that reaches 90% of its ideal ramp")
    ideal = 3e-6 * 0.022 * 2e-6 / 5e-12 / 0.022
    assert model_fit.ramp_loss(0.9 * ideal, 0.022, 2e-6, 5e-12, 3e-6 * 0.022) == pytest.approx(0.1, abs=1e-9)
    with pytest.raises(MeasurementError):
        model_fit.ramp_loss(-1.0, 0.022, 2e-6, 5e-12, 3e-6 * 0.022)


def test_parse_blocks_reads_every_item():
    print("parsing a complete block table")
    rows, nodes, gains, caps, resistors = model_fit.parse_blocks(block_text())
    assert rows.shape == (32 + len(model_fit.HALF_OFF), 6)
    assert rows[16, 0] == 16 and rows[16, 1] == 1
    assert rows[-1, 0] == model_fit.HALF_OFF[-1] and rows[-1, 1] == 0
    assert nodes["ramp"] == (-3e-13, 9.6e-14)
    assert gains["gm2m"] == complex(3.4e-6, -3e-7)
    assert caps["crep"] == 4.71e-12
    assert resistors["r2"] == 1.51328e6


def test_parse_blocks_reads_a_real_run():
    print("parsing the block table of a tt run")
    rows, _, _, caps, _ = model_fit.parse_blocks((CASES / "model_blocks_tt.txt").read_text())
    assert 3e-6 < rows[16, 3] < 4e-6
    assert caps["c1"] == pytest.approx(5.03e-12, rel=0.01)


@pytest.mark.parametrize("text, why", [
    (block_text(skip=(7, 1)), "a state missing"),
    (block_text(skip=(15, 0)), "a half-off state missing"),
    (block_text().replace("CAP c3 5.03E-12\n", ""), "a capacitor missing"),
    (block_text().replace("GAIN gm2 3.4E-06 -2.5E-07", "GAIN gm2 3.4E-06"), "a garbled gain"),
    (block_text().replace("RES r1 192987", "RES r1 nan"), "a non-finite resistor"),
    (block_text(extra="STATE 3 1 1e-7 1e-6 1e-6 1e-6\n"), "a state twice"),
    ("", "an empty table"),
])
def test_parse_blocks_fails_on_bad_input(text, why):
    print(f"parsing a block table with {why}")
    with pytest.raises(MeasurementError):
        model_fit.parse_blocks(text)
