"""Device area of the blocks, for the datasheet's area estimate."""

import argparse
import re
import sys
from pathlib import Path

from bunting.measure import MeasurementError

KINDS = {"nfet": "transistor", "pfet": "transistor", "res_": "resistor", "cap_mim": "mim"}
_DEVICE = re.compile(r"^x\S*\s.*?\bsky130_fd_pr__(\w+)\s+(.*)$", re.I)
_SIZE = re.compile(r"\b([wl])\s*=\s*'?([0-9.]+)'?", re.I)
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
_FIXED_WIDTH = re.compile(r"^res_\w+_po_(\d)p(\d\d)$", re.I)


def join_lines(text):
    """Join SPICE continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_areas(text):
    """Sum W times L in um2 by subcircuit and kind (transistor, resistor, mim).

    A transistor's W is its total width. Devices outside any subcircuit count
    under the name 'top'. A kit device without both W and L fails.
    """
    areas = {}
    cell = "top"
    for line in join_lines(text):
        match = _SUBCKT.match(line)
        if match:
            cell = match.group(1)
            continue
        if line.lower().startswith(".ends"):
            cell = "top"
            continue
        match = _DEVICE.match(line)
        if not match:
            continue
        model, rest = match.group(1).lower(), match.group(2)
        kind = next((name for prefix, name in KINDS.items() if model.startswith(prefix)), None)
        if kind is None:
            continue
        sizes = {key.lower(): float(value) for key, value in _SIZE.findall(rest)}
        width = _FIXED_WIDTH.match(model)
        if width:
            sizes.setdefault("w", float(f"{width.group(1)}.{width.group(2)}"))
        if "w" not in sizes or "l" not in sizes:
            raise MeasurementError(f"no W and L on {line!r}")
        table = areas.setdefault(cell, {"transistor": 0.0, "resistor": 0.0, "mim": 0.0})
        table[kind] += sizes["w"] * sizes["l"]
    if not areas:
        raise MeasurementError("no kit devices found")
    return areas


def instances(text, top):
    """Count the instances of each subcircuit inside the subcircuit top."""
    counts = {}
    inside = False
    for line in join_lines(text):
        match = _SUBCKT.match(line)
        if match:
            inside = match.group(1) == top
            continue
        if line.lower().startswith(".ends"):
            inside = False
            continue
        if inside and line[0] in "xX" and "sky130_fd_pr__" not in line:
            name = line.split()[-1]
            counts[name] = counts.get(name, 0) + 1
    if not counts:
        raise MeasurementError(f"{top} holds no subcircuit instances")
    return counts


def estimate(areas, drawn_cell, drawn_area):
    """Scale every block's transistor and resistor area by the drawn cell's ratio.

    Returns the ratio (drawn area over the drawn cell's device area) and
    {cell: estimated area}. MIM capacitors count at their plate area.
    """
    if drawn_cell not in areas:
        raise MeasurementError(f"{drawn_cell} has no devices")
    devices = areas[drawn_cell]["transistor"] + areas[drawn_cell]["resistor"]
    if devices <= 0 or drawn_area <= 0:
        raise MeasurementError("the drawn cell's area or device area is not positive")
    ratio = drawn_area / (devices + areas[drawn_cell]["mim"])
    result = {}
    for cell, table in areas.items():
        if cell == drawn_cell:
            result[cell] = drawn_area
        else:
            result[cell] = ratio * (table["transistor"] + table["resistor"]) + table["mim"]
    return ratio, result


def main():
    parser = argparse.ArgumentParser(description="device area of the blocks and an estimate of each block's area")
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--drawn", nargs=2, metavar=("CELL", "UM2"), required=True)
    parser.add_argument("--top", default="bunting_biquad")
    args = parser.parse_args()
    text = ""
    for path in args.netlists:
        if not path.is_file():
            sys.exit(f"missing netlist {path}")
        text += path.read_text() + "\n"
    areas = device_areas(text)
    ratio, result = estimate(areas, args.drawn[0], float(args.drawn[1]))
    print(f"drawn {args.drawn[0]}: {float(args.drawn[1]):.0f} um2, {ratio:.2f} times its device area")
    counts = instances(text, args.top)
    counts[args.top] = 1
    missing = [cell for cell in counts if cell not in areas]
    if missing:
        raise MeasurementError(f"no netlist given for {', '.join(missing)}")
    print(f"{'cell':15s} {'count':>5s} {'transistor':>11s} {'resistor':>9s} {'mim':>8s} {'each':>8s}  (um2)")
    total = 0.0
    for cell in sorted(counts):
        table = areas[cell]
        total += counts[cell] * result[cell]
        print(f"{cell:15s} {counts[cell]:5d} {table['transistor']:11.0f} {table['resistor']:9.0f} "
              f"{table['mim']:8.0f} {result[cell]:8.0f}")
    print(f"total {total:.0f} um2, the drawn core as drawn and the rest estimated")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"area failed: {error}")
