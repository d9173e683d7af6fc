"""Whole-circuit testbench runs."""

import os
import re
import sys
from pathlib import Path

from bunting.measure import MeasurementError
from bunting.ngspice import SimulationError, run_deck

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches"
SAR_VVP = ROOT / "build" / "sar" / "bunting_sar.vvp"

# Pins that the hold drives, and their level once a calibration has finished
FINISHED = {"sar_done": 1, "sar_rep_en": 0, "sar_pol": 0, "sar_step": 0, "sar_ramp_rst": 0,
            "sar_swap": 0, "sar_chop": 0, "sar_cmp_clk": 0}
CODE_PINS = [f"sar_code{bit}" for bit in range(5)]


def place(folder, header, netlist, logic=False):
    """Put the header, the netlist and, for a calibrating run, the SAR's image in the run folder."""
    folder = Path(folder)
    links = {"header.spice": Path(header), "cells.spice": Path(netlist)}
    if logic:
        if not SAR_VVP.is_file():
            raise SimulationError(f"missing {SAR_VVP}: run make cosim")
        links["bunting_sar.vvp"] = SAR_VVP
    for name, target in links.items():
        path = folder / name
        if path.resolve() == target.resolve():
            continue
        if path.is_symlink() or path.exists():
            path.unlink()
        path.symlink_to(target.resolve())


def write_code(folder, code, half):
    """Write the code that biquad_hold.spice applies."""
    if code not in range(32) or half not in (0, 1):
        raise SimulationError(f"no such code: {code} with half {half}")
    (Path(folder) / "code.spice").write_text(
        f"* code held on the SAR pins\n.param sar_code={code} sar_half={half}\n")


def simulate(deck, folder, name):
    """Run one of the decks in benches/ in the run folder."""
    return run_deck(DECKS / deck, folder, name)


def variant(deck, line, replacement):
    """Return the text of a deck in benches/ with one line replaced, failing unless it holds that line once."""
    text = (DECKS / deck).read_text()
    if text.count(line + "\n") != 1:
        raise SimulationError(f"{deck} does not hold the line {line!r} once")
    return text.replace(line + "\n", replacement + "\n")


def frozen(deck, folder, name, code, half):
    """Run a frozen-code deck at a code and return the HP offset at its operating point and its IBIAS scale."""
    write_code(folder, code, half)
    values = results(simulate(deck, folder, name))
    (offset,) = need(values, "hp_offset")
    return offset, ibias_scale(values)


_RESULT = re.compile(r"^RESULT\s+(\w+)\s+(\S+)\s*$")


def results(log_text):
    """Collect the RESULT lines that a control block echoed."""
    values = {}
    for line in log_text.splitlines():
        match = _RESULT.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as exc:
                raise SimulationError(f"unparsed result line: {line!r}") from exc
    return values


def need(values, *names):
    """Return the named results, failing on any that the run did not echo."""
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"the run echoed no value for {', '.join(missing)}")
    return [values[name] for name in names]


def _bits(values, names):
    (supply,) = need(values, "supply")
    return [int(level > supply / 2) for level in need(values, *names)]


def search_codes(values):
    """Decode both polarities' search results from the final levels of the SAR's result bits."""
    return [sum(bit << index for index, bit in enumerate(_bits(values, [f"l_{side}{index}" for index in range(5)])))
            for side in "ab"]


def calibrated_code(values):
    """Return the code and half bit at the end of the calibration, after checking the other pins' levels."""
    wrong = [name for name, bit in zip(FINISHED, _bits(values, list(FINISHED))) if bit != FINISHED[name]]
    if wrong:
        raise SimulationError(f"the calibration did not finish: {', '.join(wrong)} not at the hold's level")
    code = sum(bit << index for index, bit in enumerate(_bits(values, CODE_PINS)))
    (half,) = _bits(values, ["sar_half"])
    return code, half


def ibias_scale(values):
    """The IBIAS scale that the deck used, checked against the corner's."""
    (scale,) = need(values, "ibias_scale")
    asked = float(os.environ.get("SIGNOFF_IBIAS", "1"))
    if abs(scale - asked) > 1e-9:
        raise SimulationError(f"the deck ran IBIAS at {scale:g} of nominal, not {asked:g}")
    return scale


def run(main, name):
    """Run a bench's main, and end with status 1 on a failed simulation or measurement."""
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
