"""cal_ac: calibrate in one ngspice process, then OP and AC at the frozen code in a second."""

from typing import NamedTuple

import numpy as np

from bunting import measure
from bunting.benches import harness
from bunting.measure import MeasurementError
from bunting.ngspice import figure, read_table, signoff_env

IDLE = (60e-6, 70e-6)

# The specification's Q window
Q_LIMITS = (0.50, 0.95)

# Fit bands: f0 with one pole pair at BP, Q with the stages' poles above f0
F0_BAND = (10e3, 1e6)
PAIR_BAND = (10e3, 2e6)


def q_margin_pct(q, limits=Q_LIMITS):
    """Distance of Q from the nearer limit, in percent: the smaller of q/low - 1 and high/q - 1."""
    low, high = limits
    if not np.isfinite(q) or q <= 0:
        raise MeasurementError(f"Q of {q} has no margin")
    return 100 * min(q / low - 1, high / q - 1)


def calibrate(folder):
    """Run biquad_cal.sp and return its results and the HP offset at the end of the transient."""
    values = harness.results(harness.simulate("biquad_cal.sp", folder, "cal"))
    tran = read_table(folder / "tran.txt", 7)
    offset = measure.average(tran[:, 0], tran[:, 13], *IDLE)
    return values, tran, offset


def ac_columns(ac):
    """Split an AC table of BP, the output and HP, real and imaginary, each beside its frequency."""
    if ac.ndim != 2 or ac.shape[1] != 12:
        raise MeasurementError(f"ac table has shape {ac.shape}, expected 12 columns")
    return ac[:, 0], ac[:, 1] + 1j * ac[:, 3], ac[:, 5] + 1j * ac[:, 7], ac[:, 9] + 1j * ac[:, 11]


class PolePair(NamedTuple):
    freq: np.ndarray
    f0: float
    q: float
    f0_pair: float
    output: np.ndarray


def pole_pair(path):
    """Read f0 and Q from an AC table of BP, LPO (or LP) and HP.

    f0 comes from a second-order fit at BP. Q comes from the pole pair
    nearest that f0 in a fit to BP and HP with one denominator that also
    holds the stages' poles above f0, which a second-order fit folds into Q
    (0.02 high near Q = 0.5). f0_pair is that pair's natural frequency.
    """
    freq, bp, output, hp = ac_columns(read_table(path, 6))
    f0, _ = measure.fit_pole_pair(freq, bp, *F0_BAND)
    f0_pair, q, _ = measure.fit_pole_pair_common(freq, [bp, hp], *PAIR_BAND, near_hz=f0)
    return PolePair(freq, f0, q, f0_pair, output)


def frozen_ac(folder, code, half):
    """Run biquad_ac.sp at a code and print the pole pair and the LPO response.

    Returns the HP offset at the operating point and the IBIAS scale that the deck used.
    """
    offset, scale = harness.frozen("biquad_ac.sp", folder, "ac", code, half)
    pair = pole_pair(folder / "ac.txt")
    freq, lpo = pair.freq, pair.output
    lpo_10k = measure.gain_at(freq, lpo, 10e3)
    lpo_100k = measure.gain_at(freq, lpo, 100e3)

    figure("f0_khz", pair.f0 / 1e3)
    figure("f0_pair_khz", pair.f0_pair / 1e3)
    figure("q", pair.q)
    figure("q_margin_pct", q_margin_pct(pair.q))
    figure("lpo_100hz_db", 20 * np.log10(abs(measure.gain_at(freq, lpo, 100))))
    figure("lpo_40k_db", 20 * np.log10(abs(measure.gain_at(freq, lpo, 40e3))))
    figure("lpo_1meg_db", 20 * np.log10(abs(measure.gain_at(freq, lpo, 1e6))))
    figure("lpo_rel_100k_db", 20 * np.log10(abs(lpo_100k) / abs(lpo_10k)))
    figure("lpo_rel_100k_deg", np.degrees(np.angle(lpo_100k / lpo_10k)))
    return offset, scale


def main():
    header, netlist, folder = signoff_env()
    harness.place(folder, header, netlist, logic=True)

    # calibrating transient, the logic's process
    values, tran, offset_tran = calibrate(folder)
    code_a, code_b = harness.search_codes(values)
    code, half = harness.calibrated_code(values)
    figure("ibias_scale", harness.ibias_scale(values))

    # cycles and idle current
    time = tran[:, 0]
    clock, reset_n, done = tran[:, 1], tran[:, 3], tran[:, 5]
    supply = float(np.max(clock))
    cycles = measure.count_cycles(time, clock, reset_n, done, supply / 2)
    vdd_current = -measure.average(time, tran[:, 7], *IDLE)
    bias_current = -measure.average(time, tran[:, 9], *IDLE)
    vcm_current = abs(measure.average(time, tran[:, 11], *IDLE))

    figure("cycles", cycles)
    figure("code_a", code_a)
    figure("code_b", code_b)
    figure("code", (code_a + code_b) / 2)
    figure("half", half)
    figure("trim_margin_lsb", measure.trim_margin([code_a, code_b]))
    figure("idd_ua", 1e6 * (vdd_current + bias_current + vcm_current))

    # frozen code, a second process with the same header and netlist
    offset_op, _ = frozen_ac(folder, code, half)
    figure("offset_tran_mv", 1e3 * offset_tran)
    figure("offset_op_mv", 1e3 * offset_op)
    figure("draw_diff_mv", 1e3 * (offset_tran - offset_op))


if __name__ == "__main__":
    harness.run(main, "cal_ac")
