"""model_thd: THD at the model's LP output against input amplitude, at the model's calibrated code."""

from bunting import measure
from bunting.benches import harness, model
from bunting.ngspice import figure, read_table, run, signoff_env

WINDOW = (100e-6, 300e-6)
AMPLITUDES_MVPP = (10, 25, 50, 100, 150, 200, 300, 400)


def main():
    header, netlist, folder = signoff_env()
    harness.place(folder, header, netlist, logic=True)
    params = model.block_parameters(folder)
    model.write_model(folder, params)
    _, _, code, half = model.model_calibration(folder)
    print(f"model calibrated to code {code} with half {half}", flush=True)

    # one process a tone, each with its own amplitude
    harness.write_code(folder, code, half)
    for amplitude in AMPLITUDES_MVPP:
        deck = harness.variant("model_thd.sp", ".param amp=25m", f".param amp={amplitude / 2:g}m")
        run(deck, folder, f"model_thd_{amplitude}")
        tone = read_table(folder / "model_tone.txt", 2)
        time = tone[:, 0]
        figure(f"thd_{amplitude}mvpp_pct", measure.thd(time, tone[:, 1], 10e3, *WINDOW))


if __name__ == "__main__":
    harness.run(main, "model_thd")
