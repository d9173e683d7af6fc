"""thd: calibrate, then a 50 mVpp 10 kHz tone; THD of LPO by FFT."""

import sys

from bunting import measure
from bunting.benches import harness
from bunting.ngspice import SimulationError, figure, read_table, run, signoff_env

TONE_START = 50e-6
WINDOW = (150e-6, 350e-6)

CONTROL = harness.calibrate_control(f"{WINDOW[1] * 1e6:g}u", max_step="100n") + """
wrdata tone.txt v(lpo) v(vin)
"""


def main():
    header, netlist, folder = signoff_env()
    source = f"vin_source vin_source 0 dc 0.9 sin(0.9 25m 10k {TONE_START})"
    run(harness.deck(header, netlist, source, CONTROL), folder, "thd")

    tone = read_table(folder / "tone.txt", 2)
    time = tone[:, 0]
    print(f"input THD {measure.thd(time, tone[:, 3], 10e3, *WINDOW):.4f} % (source check)")
    figure("thd_pct", measure.thd(time, tone[:, 1], 10e3, *WINDOW))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError) as error:
        print(f"thd failed: {error}", file=sys.stderr)
        sys.exit(1)
