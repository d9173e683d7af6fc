"""Netlist copies with forced comparator and replica offsets."""

import argparse
import shutil
import sys
from pathlib import Path

CELLS = ["bq_core", "bq_dac", "bq_ladder", "bq_cmp", "bq_fsf", "bq_drv"]

# (cell, parameter, gate node, instances whose gate is moved onto the source)
# The replica's P side is forced on PR, behind the swap switches, so the swap and
# the chopper see it as the devices' own offset.
FORCED = [
    ("bq_cmp", "vos_cmp", "INP", ["XM1"]),
    ("bq_core", "vos_rep", "PR", ["XMIRA1", "XMIRB2"]),
]


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    """Group physical lines into SPICE lines, each a list of its physical lines."""
    groups = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def force_gate(text, cell, parameter, gate, instances):
    """Return text with a source of value {parameter} between node gate and the gates
    of the named instances of subcircuit cell, which must all sit on that gate."""
    groups = logical_lines(text)
    start = end = None
    for index, group in enumerate(groups):
        tokens = group[0].split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if start is None and keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            start = index
        elif start is not None and keyword == ".ends":
            end = index
            break
    if start is None:
        raise NetlistError(f"subcircuit {cell} not found")
    if end is None:
        raise NetlistError(f"subcircuit {cell} has no .ends")

    moved = f"{gate}_VOS"
    body = [" ".join(group).split() for group in groups[start + 1:end]]
    nodes = {token.lower() for tokens in body for token in tokens[1:] if "=" not in token}
    if moved.lower() in nodes:
        raise NetlistError(f"{cell} already has a node {moved}")

    found = {}
    for index in range(start + 1, end):
        tokens = groups[index][0].split()
        if tokens and tokens[0].upper() in {name.upper() for name in instances}:
            found[tokens[0].upper()] = index
    missing = [name for name in instances if name.upper() not in found]
    if missing:
        raise NetlistError(f"{cell}: instance {', '.join(missing)} not found")

    for name in instances:
        index = found[name.upper()]
        tokens = groups[index][0].split()
        if len(tokens) < 5:
            raise NetlistError(f"{cell}: {name} has no gate on its first line")
        if tokens[2].lower() != gate.lower():
            raise NetlistError(f"{cell}: {name} has its gate on {tokens[2]}, not {gate}")
        tokens[2] = moved
        groups[index][0] = " ".join(tokens)

    source = f"Vvos_{parameter} {moved} {gate} {{{parameter}}}"
    groups.insert(end, [f"* forced offset: the gates of {', '.join(instances)} sit {{{parameter}}} above {gate}", source])
    return "\n".join(line for group in groups for line in group) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/netlist", type=Path)
    parser.add_argument("--out", default="build/offset", type=Path)
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    forced = {cell: (parameter, gate, instances) for cell, parameter, gate, instances in FORCED}
    for cell in CELLS:
        source = args.netlist / f"{cell}.spice"
        if not source.is_file():
            raise NetlistError(f"missing {source}: run make netlist")
        target = args.out / f"{cell}.spice"
        if cell in forced:
            parameter, gate, instances = forced[cell]
            target.write_text(force_gate(source.read_text(), cell, parameter, gate, instances))
            print(f"{target}: {{{parameter}}} at the gates of {', '.join(instances)} on {gate}")
        else:
            shutil.copyfile(source, target)
            print(f"{target}: copied")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"force_offset failed: {error}", file=sys.stderr)
        sys.exit(1)
