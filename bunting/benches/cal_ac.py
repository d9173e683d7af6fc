"""cal_ac: calibrate, then AC at the frozen code in the same ngspice run."""

import sys

import numpy as np

from bunting import measure
from bunting.benches import harness
from bunting.ngspice import SimulationError, figure, read_table, run, signoff_env

STOP = 70e-6
IDLE = (60e-6, 70e-6)

CONTROL = harness.calibrate_control(
    f"{STOP * 1e6:g}u",
    save="wrdata tran.txt v(clk) v(rst_n) v(done) i(vdd) i(vib_supply) i(vcm_source) v(hpo)-v(vcm)",
) + harness.FREEZE + """
op
let offset_op = v(hpo) - v(vcm)
echo RESULT offset_op $&offset_op
ac dec 40 100 2meg
let bp = v(bpo) / v(vin)
let lpo = v(lpo) / v(vin)
wrdata ac.txt real(bp) imag(bp) real(lpo) imag(lpo)
"""


def main():
    header, netlist, folder = signoff_env()
    text = harness.deck(header, netlist, "vin_source vin_source 0 dc 0.9 ac 1", CONTROL)
    log = run(text, folder, "cal_ac")
    values = harness.results(log)
    code_a, code_b = harness.search_codes(values)
    (offset_op,) = harness.need(values, "offset_op")

    # calibration and idle current from the transient
    tran = read_table(folder / "tran.txt", 7)
    time = tran[:, 0]
    clock, reset_n, done = tran[:, 1], tran[:, 3], tran[:, 5]
    supply = float(np.max(clock))
    cycles = measure.count_cycles(time, clock, reset_n, done, supply / 2)
    vdd_current = -measure.average(time, tran[:, 7], *IDLE)
    bias_current = -measure.average(time, tran[:, 9], *IDLE)
    vcm_current = abs(measure.average(time, tran[:, 11], *IDLE))
    offset_tran = measure.average(time, tran[:, 13], *IDLE)

    # pole pair at BP, LPO response beside it
    ac = read_table(folder / "ac.txt", 4)
    freq = ac[:, 0]
    bp = ac[:, 1] + 1j * ac[:, 3]
    lpo = ac[:, 5] + 1j * ac[:, 7]
    f0, q = measure.fit_pole_pair(freq, bp, 10e3, 1e6)
    lpo_10k = measure.gain_at(freq, lpo, 10e3)
    lpo_100k = measure.gain_at(freq, lpo, 100e3)

    figure("cycles", cycles)
    figure("code_a", code_a)
    figure("code_b", code_b)
    figure("code", (code_a + code_b) / 2)
    figure("trim_margin_lsb", measure.trim_margin([code_a, code_b]))
    figure("idd_ua", 1e6 * (vdd_current + bias_current + vcm_current))
    figure("f0_khz", f0 / 1e3)
    figure("q", q)
    figure("lpo_100hz_db", 20 * np.log10(abs(measure.gain_at(freq, lpo, 100))))
    figure("lpo_40k_db", 20 * np.log10(abs(measure.gain_at(freq, lpo, 40e3))))
    figure("lpo_1meg_db", 20 * np.log10(abs(measure.gain_at(freq, lpo, 1e6))))
    figure("lpo_rel_100k_db", 20 * np.log10(abs(lpo_100k) / abs(lpo_10k)))
    figure("lpo_rel_100k_deg", np.degrees(np.angle(lpo_100k / lpo_10k)))
    figure("offset_tran_mv", 1e3 * offset_tran)
    figure("offset_op_mv", 1e3 * offset_op)
    figure("draw_diff_mv", 1e3 * (offset_tran - offset_op))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError) as error:
        print(f"cal_ac failed: {error}", file=sys.stderr)
        sys.exit(1)
