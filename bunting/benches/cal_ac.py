"""cal_ac: calibrate in one ngspice process, then OP and AC at the frozen code in a second."""

import numpy as np

from bunting import measure
from bunting.benches import harness
from bunting.measure import MeasurementError
from bunting.ngspice import figure, read_table, signoff_env

IDLE = (60e-6, 70e-6)

# The specification's Q window
Q_LIMITS = (0.50, 0.95)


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
    """Split an AC table (freq, re bp, freq, im bp, freq, re out, freq, im out) into freq, BP and the output."""
    if ac.ndim != 2 or ac.shape[1] != 8:
        raise MeasurementError(f"ac table has shape {ac.shape}, expected 8 columns")
    return ac[:, 0], ac[:, 1] + 1j * ac[:, 3], ac[:, 5] + 1j * ac[:, 7]


def pole_pair(path):
    """Fit the pole pair at BP from an AC table of BP and LPO (or LP).

    Returns the frequencies, f0, Q and the output's response.
    """
    freq, bp, output = ac_columns(read_table(path, 4))
    f0, q = measure.fit_pole_pair(freq, bp, 10e3, 1e6)
    return freq, f0, q, output


def frozen_ac(folder, code, half):
    """Run biquad_ac.sp at a code and print the pole pair and the LPO response.

    Returns the HP offset at the operating point and the IBIAS scale that the deck used.
    """
    offset, scale = harness.frozen("biquad_ac.sp", folder, "ac", code, half)
    freq, f0, q, lpo = pole_pair(folder / "ac.txt")
    lpo_10k = measure.gain_at(freq, lpo, 10e3)
    lpo_100k = measure.gain_at(freq, lpo, 100e3)

    figure("f0_khz", f0 / 1e3)
    figure("q", q)
    figure("q_margin_pct", q_margin_pct(q))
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
