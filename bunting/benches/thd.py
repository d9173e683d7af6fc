"""thd: calibrate, then a 50 mVpp 10 kHz tone in the same transient; THD of LPO by FFT."""

from bunting import measure
from bunting.benches import harness
from bunting.ngspice import SimulationError, figure, read_table, signoff_env

WINDOW = (150e-6, 350e-6)


def main():
    header, netlist, folder = signoff_env()
    harness.place(folder, header, netlist, logic=True)
    values = harness.results(harness.simulate("biquad_thd.sp", folder, "thd"))
    figure("ibias_scale", harness.ibias_scale(values))
    supply, done = harness.need(values, "supply", "done")
    if done < supply / 2:
        raise SimulationError("DONE is low at the end of the run: the calibration never finished")

    tone = read_table(folder / "tone.txt", 2)
    time = tone[:, 0]
    print(f"input THD {measure.thd(time, tone[:, 3], 10e3, *WINDOW):.4f} % (source check)")
    figure("thd_pct", measure.thd(time, tone[:, 1], 10e3, *WINDOW))


if __name__ == "__main__":
    harness.run(main, "thd")
