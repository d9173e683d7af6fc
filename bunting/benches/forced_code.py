"""forced_code: OP and AC with the SAR pins held at a code from SIGNOFF_CODE, no calibration."""

import os

from bunting.benches import cal_ac, harness
from bunting.ngspice import SimulationError, figure, signoff_env


def forced():
    """Return the code (SIGNOFF_CODE, 0 to 31) and half bit (SIGNOFF_HALF, 0 by default) to hold."""
    names = {"SIGNOFF_CODE": None, "SIGNOFF_HALF": "0"}
    levels = []
    for name, default in names.items():
        text = os.environ.get(name, default)
        if text is None:
            raise SimulationError(f"{name} unset: give the code, for example --at code=16")
        try:
            value = float(text)
        except ValueError as exc:
            raise SimulationError(f"{name} is {text!r}, not a number") from exc
        if value != int(value):
            raise SimulationError(f"{name} is {text}, not a whole number")
        levels.append(int(value))
    return levels


def main():
    code, half = forced()
    header, netlist, folder = signoff_env()
    harness.place(folder, header, netlist)
    print(f"holding code {code} with half {half}", flush=True)
    figure("code", code)
    figure("half", half)
    offset, scale = cal_ac.frozen_ac(folder, code, half)
    figure("ibias_scale", scale)
    figure("offset_op_mv", 1e3 * offset)


if __name__ == "__main__":
    harness.run(main, "forced_code")
