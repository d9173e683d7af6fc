"""startup: power-up, calibration and a two-tone input in one transient."""

import numpy as np

from bunting import measure
from bunting.benches import harness
from bunting.ngspice import figure, read_table, signoff_env

WINDOW = (165e-6, 265e-6)


def main():
    header, netlist, folder = signoff_env()
    harness.place(folder, header, netlist, logic=True)
    values = harness.results(harness.simulate("biquad_startup.sp", folder, "startup"))
    figure("ibias_scale", harness.ibias_scale(values))

    data = read_table(folder / "tones.txt", 5)
    time = data[:, 0]
    supply = float(np.max(data[:, 5]))
    cycles = measure.count_cycles(time, data[:, 5], data[:, 7], data[:, 9], supply / 2)
    gains = []
    for frequency in (10e3, 1e6):
        output = measure.tone(time, data[:, 1], frequency, *WINDOW)
        source = measure.tone(time, data[:, 3], frequency, *WINDOW)
        gains.append(abs(output) / abs(source))
    figure("startup_cycles", cycles)
    figure("gain_10k_db", 20 * np.log10(gains[0]))
    figure("gain_1meg_db", 20 * np.log10(gains[1]))
    figure("rejection_db", 20 * np.log10(gains[0] / gains[1]))


if __name__ == "__main__":
    harness.run(main, "startup")
