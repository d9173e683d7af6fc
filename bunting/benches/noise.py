"""noise: calibrate, then .noise of LPO at the frozen code (a .noise estimate)."""

import re
import sys

import numpy as np

from bunting import measure
from bunting.benches import harness
from bunting.ngspice import SimulationError, figure, read_table, run, signoff_env

CONTROL = harness.calibrate_control("55u") + harness.FREEZE + """
noise v(lpo) vin_source dec 20 100 1meg 1
setplot noise1
wrdata density.txt onoise_spectrum
setplot noise2
print all > contributors.txt
"""

_LINE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")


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
    text = harness.deck(header, netlist, "vin_source vin_source 0 dc 0.9 ac 1", CONTROL)
    run(text, folder, "noise")

    density = read_table(folder / "density.txt", 1)
    noise = measure.integrate_noise(density[:, 0], density[:, 1], 100, 1e6)

    print("largest contributors to LPO noise, 100 Hz to 1 MHz (.noise estimate, uV rms):")
    for name, value in contributors(folder / "contributors.txt"):
        print(f"  {name}  {value * 1e6:.1f}")
    print("vn_uvrms is a .noise estimate at the frozen code: devices are silent in transient")
    figure("vn_uvrms", noise * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        sys.exit(1)
