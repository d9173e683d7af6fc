"""startup: power-up, calibration and a two-tone input in one transient."""

import sys

import numpy as np

from bunting import measure
from bunting.benches import harness
from bunting.ngspice import SimulationError, figure, read_table, run, signoff_env

SUPPLY_RAMP = 10e-6
RESET_RELEASE = 15e-6
TONE_START = 65e-6
WINDOW = (165e-6, 265e-6)

CONTROL = harness.calibrate_control(f"{WINDOW[1] * 1e6:g}u", max_step="20n") + """
wrdata tones.txt v(lpo) v(vin) v(clk) v(rst_n) v(done)
"""


def main():
    header, netlist, folder = signoff_env()
    # two tones in series, so the 1 kOhm source resistor takes their sum
    source = (
        f"vin_source vin_low 0 dc 0.9 sin(0.9 10m 10k {TONE_START})\n"
        f"vin_high vin_source vin_low sin(0 10m 1meg {TONE_START})"
    )
    text = harness.deck(header, netlist, source, CONTROL,
                        supply_ramp=SUPPLY_RAMP, reset_release=RESET_RELEASE)
    run(text, folder, "startup")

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
    try:
        main()
    except (SimulationError, measure.MeasurementError) as error:
        print(f"startup failed: {error}", file=sys.stderr)
        sys.exit(1)
