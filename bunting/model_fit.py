"""Model parameters from the block runs."""

import re

import numpy as np
from scipy.optimize import minimize_scalar

from bunting.measure import MeasurementError

CODES = 32
HALF_OFF = (0, 15, 31)
BITS = 5
NODES = ("hp", "bp", "lp", "ramp")
CAPS = ("c1", "c2", "c3", "crep")
RESISTORS = ("r1", "r2")
GAINS = ("gm1", "gm2", "gm2m")

_STATE = re.compile(r"^STATE\s+(\d+)\s+(\d+)" + r"\s+(\S+)" * 4 + r"\s*$")
_NODE = re.compile(r"^NODE\s+(\w+)\s+(\S+)\s+(\S+)\s*$")
_CAP = re.compile(r"^CAP\s+(\w+)\s+(\S+)\s*$")
_RES = re.compile(r"^RES\s+(\w+)\s+(\S+)\s*$")
_GAIN = re.compile(r"^GAIN\s+(\w+)\s+(\S+)\s+(\S+)\s*$")


def _number(text, line):
    try:
        value = float(text)
    except ValueError as exc:
        raise MeasurementError(f"unparsed number in {line!r}") from exc
    if not np.isfinite(value):
        raise MeasurementError(f"non-finite number in {line!r}")
    return value


def parse_blocks(log_text):
    """Read the STATE, NODE, GAIN, CAP and RES lines that model_blocks.sp wrote.

    Returns states (an array of rows code, half, idac, gm1, gm2, gm2m: every
    code with the half cell on, then the codes HALF_OFF with it off), nodes
    {name: (g, c)}, gains {name: complex gm at 100 kHz}, caps {name: c} and
    resistors {name: r}. Any item missing, repeated or unparsed fails.
    """
    patterns = {"STATE": _STATE, "NODE": _NODE, "GAIN": _GAIN, "CAP": _CAP, "RES": _RES}
    tables = {kind: {} for kind in patterns}
    for raw in log_text.splitlines():
        line = raw.strip()
        kind = line.split(" ", 1)[0]
        if kind not in patterns:
            continue
        match = patterns[kind].match(line)
        if not match:
            raise MeasurementError(f"unparsed block line: {line!r}")
        if kind == "STATE":
            key = (int(match.group(1)), int(match.group(2)))
            value = [_number(match.group(k), line) for k in range(3, 7)]
        elif kind in ("NODE", "GAIN"):
            key = match.group(1)
            value = (_number(match.group(2), line), _number(match.group(3), line))
            if kind == "GAIN":
                value = complex(*value)
        else:
            key, value = match.group(1), _number(match.group(2), line)
        if key in tables[kind]:
            raise MeasurementError(f"{kind} {key} written twice")
        tables[kind][key] = value

    states, nodes, gains = tables["STATE"], tables["NODE"], tables["GAIN"]
    caps, resistors = tables["CAP"], tables["RES"]
    wanted = [(code, 1) for code in range(CODES)] + [(code, 0) for code in HALF_OFF]
    missing = [key for key in wanted if key not in states]
    for names, table in ((NODES, nodes), (GAINS, gains), (CAPS, caps), (RESISTORS, resistors)):
        missing += [name for name in names if name not in table]
    if missing:
        raise MeasurementError(f"the block run wrote nothing for {missing}")
    rows = np.array([[code, half, *states[(code, half)]] for code, half in wanted])
    return rows, nodes, gains, caps, resistors


def lag(gain, freq):
    """Time constant of a one-pole lag with the phase of a complex gm at freq."""
    phase = -np.angle(gain)
    if not 0 <= phase < np.pi / 4:
        raise MeasurementError(f"gm phase lag of {np.degrees(phase):.2f} deg is no small lag")
    return float(np.tan(phase) / (2 * np.pi * freq))


def ramp_loss(gain, step, window, capacitance, current):
    """Share of the ideal ramp that a trial loses.

    gain is the measured ramp over the step, current the replica's output
    current at that step, integrated for window onto capacitance.
    """
    ideal = current * window / capacitance / step
    if not (ideal > 0 and gain > 0):
        raise MeasurementError("ramp gain or replica current not positive")
    return 1 - gain / ideal


def bit_matrix(code, half):
    """Columns: one, the five code bits and the half bit."""
    code = np.asarray(code, dtype=int)
    columns = [np.ones(code.shape)]
    columns += [(code >> bit) & 1 for bit in range(BITS)]
    columns.append(np.asarray(half, dtype=float))
    return np.column_stack(columns).astype(float)


def fit_dac(code, half, current):
    """Least-squares base and cell currents of the DAC.

    Returns (base, [bit 0 .. bit 4], half) and the largest misfit as a share
    of the current.
    """
    matrix = bit_matrix(code, half)
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise MeasurementError("a DAC current is not positive")
    weights, *_ = np.linalg.lstsq(matrix, current, rcond=None)
    misfit = float(np.max(np.abs(matrix @ weights - current) / current))
    return weights[0], list(weights[1:1 + BITS]), weights[-1], misfit


def fit_gm(current, gm):
    """Quadratic gm(i) = g0 + g1 i + g2 i^2 by least squares; returns the
    coefficients and the largest misfit as a share of gm."""
    current = np.asarray(current, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if np.any(gm <= 0):
        raise MeasurementError("a transconductance is not positive")
    g2, g1, g0 = np.polyfit(current, gm, 2)
    misfit = float(np.max(np.abs(np.polyval([g2, g1, g0], current) - gm) / gm))
    return (g0, g1, g2), misfit


def fit_limit(voltage, current, gm):
    """Saturation current L of i = L tanh(gm v / L) fitted to a swing curve.

    The curve's value at zero is removed first. Returns L.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 5 or voltage.shape != current.shape:
        raise MeasurementError("a swing curve needs at least 5 points")
    current = current - np.interp(0.0, voltage, current)
    reach = np.max(np.abs(gm * voltage))

    def error(log_limit):
        limit = np.exp(log_limit)
        return np.sum((limit * np.tanh(gm * voltage / limit) - current) ** 2)

    result = minimize_scalar(error, bounds=(np.log(reach / 20), np.log(reach * 100)), method="bounded")
    limit = float(np.exp(result.x))
    if not result.success or limit > reach * 90:
        raise MeasurementError("the swing curve shows no compression to fit")
    return limit
