"""cal_wave: the calibrating transient with the ramp, the reference and the code written out."""

import numpy as np

from bunting import measure
from bunting.benches import harness
from bunting.ngspice import SimulationError, figure, read_table, signoff_env

# wave.txt columns after time, in the order of the deck's wrdata
WAVE = ["clk", "rst_n", "done", "ramp", "ref", "cmp", "pol", "half", "code0", "code1", "code2", "code3", "code4"]


def main():
    header, netlist, folder = signoff_env()
    harness.place(folder, header, netlist, logic=True)

    # calibrating transient alone, the logic's process
    values = harness.results(harness.simulate("biquad_cal_wave.sp", folder, "cal_wave"))
    code_a, code_b = harness.search_codes(values)
    code, half = harness.calibrated_code(values)
    figure("ibias_scale", harness.ibias_scale(values))

    # check the written record against the echoed levels
    wave = read_table(folder / "wave.txt", len(WAVE))
    time = wave[:, 0]
    columns = {name: wave[:, 2 * index + 1] for index, name in enumerate(WAVE)}
    supply = float(np.max(columns["clk"]))
    final = sum(int(columns[f"code{bit}"][-1] > supply / 2) << bit for bit in range(5))
    if final != code:
        raise SimulationError(f"wave.txt ends at code {final}, the echoed pins at code {code}")
    cycles = measure.count_cycles(time, columns["clk"], columns["rst_n"], columns["done"], supply / 2)

    figure("cycles", cycles)
    figure("code_a", code_a)
    figure("code_b", code_b)
    figure("code", (code_a + code_b) / 2)
    figure("half", half)


if __name__ == "__main__":
    harness.run(main, "cal_wave")
