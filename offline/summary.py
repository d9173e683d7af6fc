"""Tables from the values that signoff sim leaves in spec/values.csv."""

import argparse
import csv
import math
import sys
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit")


class SummaryError(RuntimeError):
    pass


def read_values(path):
    """Rows of a values.csv as (row, where, value, unit), in file order."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"missing {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise SummaryError(f"{path} has no column {', '.join(missing)}")
        entries = []
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise SummaryError(f"{path}: unreadable value {line['value']!r} in row {line['row']}") from error
            if not math.isfinite(value):
                raise SummaryError(f"{path}: non-finite value in row {line['row']}")
            entries.append((line["row"], line["where"], value, line["unit"] or ""))
    if not entries:
        raise SummaryError(f"{path} holds no values")
    return entries


def pivot(entries):
    """Markdown table with a line per row and a column per place, in order of appearance."""
    rows, places, units, cells = [], [], {}, {}
    for row, where, value, unit in entries:
        if row not in rows:
            rows.append(row)
        if where not in places:
            places.append(where)
        units[row] = unit
        cells[row, where] = value
    lines = ["| row | " + " | ".join(places) + " |", "|---|" + "---|" * len(places)]
    for row in rows:
        label = f"{row} ({units[row]})" if units[row] else row
        values = [f"{cells[row, where]:.4g}" if (row, where) in cells else "" for where in places]
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    return "\n".join(lines)


def samples(entries, row):
    values = [value for name, _, value, _ in entries if name == row]
    if not values:
        raise SummaryError(f"no values of row {row}")
    return values


def mismatch(entries, f0_row="f0_mismatch", code_rows=("code_a_mismatch", "code_b_mismatch"),
             draw_row="mismatch_draw"):
    """f0 statistics, the spread of both codes and the largest draw difference over the samples."""
    f0 = samples(entries, f0_row)
    if len(f0) < 2:
        raise SummaryError(f"{len(f0)} samples of {f0_row}, at least 2 needed")
    mean = sum(f0) / len(f0)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in f0) / (len(f0) - 1))
    codes = [samples(entries, row) for row in code_rows]
    draw = samples(entries, draw_row)
    return {
        "samples": len(f0),
        "f0_min_khz": min(f0),
        "f0_max_khz": max(f0),
        "f0_mean_khz": mean,
        "f0_sigma_pct": 100 * sigma / mean,
        "code_a_min": min(codes[0]),
        "code_a_max": max(codes[0]),
        "code_b_min": min(codes[1]),
        "code_b_max": max(codes[1]),
        "draw_diff_max_mv": max(abs(value) for value in draw),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["table", "mismatch"])
    parser.add_argument("values", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    entries = read_values(args.values)
    print(f"read {len(entries)} entries from {args.values}", file=sys.stderr)
    if args.title:
        print(f"\n{args.title}\n")
    if args.kind == "table":
        print(pivot(entries))
    else:
        figures = mismatch(entries)
        print("| figure | value |\n|---|---|")
        for name, value in figures.items():
            print(f"| {name} | {value:.4g} |")


if __name__ == "__main__":
    try:
        main()
    except SummaryError as error:
        print(f"summary failed: {error}", file=sys.stderr)
        sys.exit(1)
