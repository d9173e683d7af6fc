"""Drift of f0 and Q after calibration"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bunting.benches import cal_ac, harness  # noqa: E402
from bunting.measure import MeasurementError  # noqa: E402
from bunting.ngspice import SimulationError, figure, signoff_env  # noqa: E402

# the ends of the specification's ranges
TEMPS = {"cold": 0, "hot": 85}
SUPPLIES = {"low": 1.62, "high": 1.98}

_TEMP = re.compile(r"(?m)^\.temp\s+\S+\s*$")
_VDD = re.compile(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$")


def retarget(header, temp, vdd):
    """Return the corner's header at another temperature and supply, the models and seed kept."""
    for pattern, what in ((_TEMP, ".temp"), (_VDD, ".param vdd")):
        count = len(pattern.findall(header))
        if count != 1:
            raise SimulationError(f"the header holds {count} {what} lines, not one")
    header = _TEMP.sub(f".temp {temp:g}", header)
    return _VDD.sub(f".param vdd={vdd:g}", header)


def drift_pct(value, reference):
    """Change from the reference in percent."""
    if reference <= 0 or value <= 0:
        raise MeasurementError(f"cannot compare {value} with {reference}")
    return 100 * (value / reference - 1)


def held_ac(folder, header_text, netlist, code, half):
    """Run biquad_ac.sp at a held code under a header of its own, and return f0 in Hz and Q."""
    folder.mkdir(parents=True, exist_ok=True)
    corner_header = folder / "corner.spice"
    corner_header.write_text(header_text)
    harness.place(folder, corner_header, netlist)
    harness.frozen("biquad_ac.sp", folder, "ac", code, half)
    pair = cal_ac.pole_pair(folder / "ac.txt")
    return pair.f0, pair.q


def main():
    header, netlist, folder = signoff_env()
    harness.place(folder, header, netlist, logic=True)

    # calibrate at the corner, the logic's process
    values, _, _ = cal_ac.calibrate(folder)
    code, half = harness.calibrated_code(values)
    print(f"calibrated to code {code} with half {half}", flush=True)

    # the held code where it was calibrated
    text = Path(header).read_text()
    f0_cal, q_cal = held_ac(folder / "at_corner", text, netlist, code, half)
    figure("f0_cal_khz", f0_cal / 1e3)
    figure("q_cal", q_cal)

    # the held code at the ends of temperature and supply
    drifts, qs = [], []
    for temp_name, temp in TEMPS.items():
        for supply_name, vdd in SUPPLIES.items():
            name = f"{temp_name}_{supply_name}"
            f0, q = held_ac(folder / name, retarget(text, temp, vdd), netlist, code, half)
            drift = drift_pct(f0, f0_cal)
            print(f"{temp} C, {vdd} V: f0 {f0 / 1e3:.2f} kHz ({drift:+.2f}%), Q {q:.3f}", flush=True)
            figure(f"f0_{name}_khz", f0 / 1e3)
            figure(f"f0_drift_{name}_pct", drift)
            figure(f"q_{name}", q)
            drifts.append(drift)
            qs.append(q)

    # worst over the four ends
    figure("f0_drift_worst_pct", max(drifts, key=abs))
    figure("q_lowest", min(qs))
    figure("q_highest", max(qs))


if __name__ == "__main__":
    harness.run(main, "cal_drift")
