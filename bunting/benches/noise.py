"""noise: calibrate in one ngspice process, then .noise of LPO at the frozen code in a second."""

import re

import numpy as np

from bunting import measure
from bunting.benches import cal_ac, harness
from bunting.measure import MeasurementError
from bunting.ngspice import SimulationError, figure, read_table, signoff_env

_LINE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")

# The specification's noise limit at tt, 100 Hz to 1 MHz
LIMIT_UVRMS = 250


def margin_pct(noise_uvrms, limit=LIMIT_UVRMS):
    """Room below the limit, in percent of the noise: limit/noise - 1."""
    if not np.isfinite(noise_uvrms) or noise_uvrms <= 0:
        raise MeasurementError(f"noise of {noise_uvrms} uVrms has no margin")
    return 100 * (limit / noise_uvrms - 1)


def contributors(path, count=12):
    """Largest integrated output-noise terms that ngspice listed, in V rms."""
    terms = {}
    for line in path.read_text().splitlines():
        match = _LINE.match(line.strip())
        if match and match.group(1).startswith("onoise_total") and match.group(1) != "onoise_total":
            terms[match.group(1)[len("onoise_total") + 1:]] = float(match.group(2))
    if not terms:
        raise SimulationError(f"no noise contributors in {path}")
    return sorted(terms.items(), key=lambda item: -item[1])[:count]


def main():
    header, netlist, folder = signoff_env()
    harness.place(folder, header, netlist, logic=True)

    # calibrating transient, the logic's process
    values, _, offset_tran = cal_ac.calibrate(folder)
    code, half = harness.calibrated_code(values)
    figure("ibias_scale", harness.ibias_scale(values))
    print(f"calibrated to code {code} with half {half}", flush=True)

    # frozen code, a second process with the same header and netlist
    offset_op, _ = harness.frozen("biquad_noise.sp", folder, "noise", code, half)
    density = read_table(folder / "density.txt", 1)
    noise = measure.integrate_noise(density[:, 0], density[:, 1], 100, 1e6)

    print("largest contributors to LPO noise, 100 Hz to 1 MHz (.noise estimate, uV rms):")
    for name, value in contributors(folder / "contributors.txt"):
        print(f"  {name}  {value * 1e6:.1f}")
    print("vn_uvrms is a .noise estimate at the frozen code: devices are silent in transient")
    figure("vn_uvrms", noise * 1e6)
    figure("vn_margin_pct", margin_pct(noise * 1e6))
    figure("draw_diff_mv", 1e3 * (offset_tran - offset_op))


if __name__ == "__main__":
    harness.run(main, "noise")
