"""model: the Verilog-A model against the transistors at one corner."""

import sys
from pathlib import Path

import numpy as np

from bunting import measure, model_fit
from bunting.benches import cal_ac, harness
from bunting.ngspice import SimulationError, corner_vdd, figure, read_table, run, signoff_env

MODEL = "bunting_model"
FREQ = 100e3
WINDOW = 2e-6
VCM = 0.9
REPLICA_CODES = (8, 24)


def block_parameters(folder):
    """Run model_blocks.sp and fit the model's parameters to it."""
    harness.simulate("model_blocks.sp", folder, "blocks")
    table = Path(folder) / "blocks.txt"
    if not table.is_file():
        raise SimulationError(f"missing {table}")
    states, nodes, gains, caps, resistors = model_fit.parse_blocks(table.read_text())
    code, half, idac, gm1, gm2, gm2m = states.T

    base, bits, half_cell, dac_misfit = model_fit.fit_dac(code, half, idac)
    params = {"i_base": base, "i_half": half_cell}
    params.update({f"i_bit{bit}": weight for bit, weight in enumerate(bits)})
    misfits = {"dac": dac_misfit}
    for name, values in (("gm1", gm1), ("gm2", gm2), ("gm2m", gm2m)):
        coefficients, misfits[name] = model_fit.fit_gm(idac, values)
        params.update({f"{name}_{power}": value for power, value in enumerate(coefficients)})

    # large-signal limits at mid-scale, code 16 with the half cell
    mid = int(np.flatnonzero((code == 16) & (half == 1))[0])
    for stage, gm in (("1", gm1[mid]), ("2", gm2[mid])):
        swing = read_table(folder / f"swing{stage}.txt", 1)
        limit = model_fit.fit_limit(swing[:, 0] - VCM, swing[:, 1], gm)
        params[f"sat{stage}"] = limit / idac[mid]

    for node in model_fit.NODES:
        conductance, capacitance = nodes[node]
        params[f"cp_{node}"] = capacitance
        if node != "ramp":
            params[f"go_{node}"] = conductance
    params.update({name: caps[name] for name in ("c1", "c2", "c3", "crep")})
    params.update(resistors)
    for name, suffix in (("gm1", "1"), ("gm2", "2"), ("gm2m", "2m")):
        params[f"tau{suffix}"] = model_fit.lag(gains[name], FREQ)

    # replica's ramp and the sampled reference at two codes with the half
    # cell off, as in a trial, and the ramp loss as a line in the DAC current
    losses = {"a": [], "b": []}
    errors = {"a": [], "b": []}
    currents = []
    ramp_capacitance = params["crep"] + params["cp_ramp"]
    for code in REPLICA_CODES:
        deck = harness.variant("model_replica.sp", ".param code=16 half=0", f".param code={code} half=0")
        values = harness.results(run(deck, folder, f"replica_{code}"))
        step, gain_a, gain_b, error_a, error_b = harness.need(
            values, "replica_step", "replica_gain_a", "replica_gain_b", "ref_err_a", "ref_err_b")
        current = params["i_base"] + sum(params[f"i_bit{bit}"] for bit in range(5) if code >> bit & 1)
        gm = params["gm1_0"] + params["gm1_1"] * current + params["gm1_2"] * current ** 2
        limit = params["sat1"] * current
        output = limit * np.tanh(gm * step / limit)
        currents.append(current)
        for side, gain, error in (("a", gain_a, error_a), ("b", gain_b, error_b)):
            losses[side].append(model_fit.ramp_loss(gain, step, WINDOW, ramp_capacitance, output))
            errors[side].append(error)
        print(f"replica at code {code}: ramp gain {gain_a:.4f} (A) and {gain_b:.4f} (B) on a "
              f"{1e3 * step:.2f} mV step, reference {1e3 * error_a:+.3f} mV (A) and "
              f"{1e3 * error_b:+.3f} mV (B) off its tap", flush=True)
    for side in "ab":
        slope = (losses[side][1] - losses[side][0]) / (currents[1] - currents[0])
        params[f"ramp_loss_{side}0"] = losses[side][0] - slope * currents[0]
        params[f"ramp_loss_{side}1"] = slope
        params[f"ref_err_{side}"] = float(np.mean(errors[side]))

    for name, value in misfits.items():
        print(f"fit of {name}: largest misfit {100 * value:.3f}%", flush=True)
    return params


def write_model(folder, params):
    """Write the model card that model_cal.sp and model_ac.sp include."""
    vdd = corner_vdd()
    lines = [f"* {MODEL} parameters fitted to this corner's block runs",
             f".model {MODEL}_params {MODEL} vdd={vdd:.6g}"]
    lines += [f"+ {name}={value:.8g}" for name, value in params.items()]
    (Path(folder) / "model_params.spice").write_text("\n".join(lines) + "\n")


def model_calibration(folder):
    """Calibrate the model with the SAR in d_cosim; return both searches' codes, the code and half."""
    values = harness.results(harness.simulate("model_cal.sp", folder, "model_cal"))
    code_a, code_b = harness.search_codes(values)
    code, half = harness.calibrated_code(values)
    return code_a, code_b, code, half


def model_pole_pair(folder, code, half):
    """AC of the model at a held code; returns f0 and Q."""
    harness.write_code(folder, code, half)
    values = harness.results(harness.simulate("model_ac.sp", folder, "model_ac"))
    harness.need(values, "hp_offset")
    pair = cal_ac.pole_pair(folder / "model_ac.txt")
    return pair.f0, pair.q


def transistor_pole_pair(folder):
    """Calibrate the whole circuit on transistors, then fit its pole pair at the frozen code."""
    values, _, _ = cal_ac.calibrate(folder)
    code_a, code_b = harness.search_codes(values)
    code, half = harness.calibrated_code(values)
    harness.frozen("biquad_ac.sp", folder, "ac", code, half)
    pair = cal_ac.pole_pair(folder / "ac.txt")
    return code_a, code_b, code, half, pair.f0, pair.q


def main():
    header, netlist, folder = signoff_env()
    harness.place(folder, header, netlist, logic=True)

    # block runs, then the model card
    params = block_parameters(folder)
    write_model(folder, params)

    # model calibrated with the SAR, then AC at its code in a second process
    model_a, model_b, model_code, model_half = model_calibration(folder)
    model_f0, model_q = model_pole_pair(folder, model_code, model_half)
    print(f"model: codes {model_a} and {model_b}, code {model_code} with half {model_half}", flush=True)
    figure("model_code", model_code + 0.5 * model_half)
    figure("model_trim_margin_lsb", measure.trim_margin([model_a, model_b]))
    figure("model_f0_khz", model_f0 / 1e3)
    figure("model_q", model_q)
    if "--model-only" in sys.argv[1:]:
        return

    # the whole circuit on transistors at the same corner
    code_a, code_b, code, half, f0, q = transistor_pole_pair(folder)
    print(f"transistors: codes {code_a} and {code_b}, code {code} with half {half}", flush=True)
    figure("code", code + 0.5 * half)
    figure("f0_khz", f0 / 1e3)
    figure("q", q)
    figure("f0_err_pct", 100 * abs(model_f0 / f0 - 1))


if __name__ == "__main__":
    harness.run(main, "model")
