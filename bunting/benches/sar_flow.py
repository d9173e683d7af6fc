"""SAR logic through the stock OpenROAD flow."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from bunting.benches import harness
from bunting.ngspice import SimulationError, figure

ROOT = Path(__file__).resolve().parents[2]
FLOW = ROOT / "flow" / "sar"
CONFIG = FLOW / "config.mk"
CONSTRAINTS = FLOW / "constraint.sdc"
FINAL_TIMING = FLOW / "final_timing.tcl"
DEFAULT_WORK = ROOT / "build" / "sar_flow"

CORNERS = ("slow", "fast")
CORES = 3
TOOLS = ("make", "yosys", "openroad", "klayout")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

_CORNER = re.compile(r"^corner (\S+)$", re.M)
_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)
_PRINTED = re.compile(r"^(\w+): (.*)$")

# Counts of the detailed router, in its metrics after the last repair
DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"


class FlowError(SimulationError):
    pass


def corner_slacks(text, corner):
    """Return the worst setup and hold slack (ns) from one corner's final timing log."""
    named = _CORNER.findall(text)
    if named != [corner]:
        raise FlowError(f"timing log names corners {named}, expected [{corner!r}]")
    found = {}
    for kind, value in _SLACK.findall(text):
        if kind in found:
            raise FlowError(f"two worst {kind} slacks at the {corner} corner")
        try:
            found[kind] = float(value)
        except ValueError as exc:
            raise FlowError(f"unparsed {kind} slack {value!r} at the {corner} corner") from exc
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no worst {kind} slack at the {corner} corner")

        # An unconstrained design reports a slack of 1e30 or INF
        if not math.isfinite(found[kind]) or abs(found[kind]) > 1e6:
            raise FlowError(f"no constrained path for {kind} slack at the {corner} corner")
    return found["max"], found["min"]


def worst_slacks(logs):
    """Return the worst setup and hold slack over a mapping of corner to timing log text."""
    if not logs:
        raise FlowError("no corner was timed")
    pairs = [corner_slacks(text, corner) for corner, text in logs.items()]
    return min(setup for setup, _ in pairs), min(hold for _, hold in pairs)


def route_violations(metrics_text):
    """Sum the router's DRC count and antenna count from the detailed route's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as exc:
        raise FlowError(f"unreadable route metrics: {exc}") from exc
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a table")
    total = 0
    for name in (DRC_METRIC, ANTENNA_METRIC):
        value = metrics.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metrics give {name} as {value!r}")
        total += value
    return total


def printed_variables(text):
    """Collect the NAME: VALUE lines of the flow's print- targets."""
    values = {}
    for line in text.splitlines():
        match = _PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = match.group(2).strip()
    return values


def work_folder(argv):
    """Pick the folder for the flow's outputs: the argument, signoff's run folder or the build folder."""
    if len(argv) > 1:
        raise FlowError("usage: python3 -m bunting.benches.sar_flow [WORK_FOLDER]")
    if argv:
        return Path(argv[0]).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return DEFAULT_WORK


def flow_env():
    """Check the tools and return the flow's Makefile and environment."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not found on PATH: {', '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} unset")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"missing {makefile}")
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES))
    return makefile, env


def run_logged(command, log, env, cwd):
    """Run a command with its output in a log file, failing on a non-zero exit."""
    print(f"running {command[0]}, log in {log}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited {result.returncode}; see {log}")
    return log.read_text(errors="replace")


def main():
    work = work_folder(sys.argv[1:])
    makefile, env = flow_env()
    make = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    # Start from an empty work folder, so that no earlier result is reused
    work.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    # Run the stock flow to the final database
    run_logged(make, work / "flow.log", env, work)
    printed = printed_variables(run_logged(
        make + ["print-RESULTS_DIR", "print-LOG_DIR"]
        + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS],
        work / "variables.log", env, work))
    needed = ["RESULTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    missing = [name for name in needed if not printed.get(name)]
    if missing:
        raise FlowError(f"the flow printed no {', '.join(missing)}")
    results = Path(printed["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    # Time 6_final.odb again with one corner's Liberty loaded at a time, as
    # sign-off does, under the derate of the design's own constraints. The
    # flow's own last slack mixes both corners in one session.
    logs = {}
    for corner in CORNERS:
        corner_env = dict(env, SAR_CORNER=corner, SAR_ODB=str(results / "6_final.odb"),
                          SAR_SPEF=str(results / "6_final.spef"), SAR_SDC=str(CONSTRAINTS),
                          SAR_LIBS=printed[f"{corner.upper()}_LIB_FILES"])
        logs[corner] = run_logged(["openroad", "-no_init", "-exit", str(FINAL_TIMING)],
                                  work / f"timing_{corner}.log", corner_env, work)
        setup, hold = corner_slacks(logs[corner], corner)
        print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", flush=True)
    setup, hold = worst_slacks(logs)

    # Count what the router left
    metrics = Path(printed["LOG_DIR"]) / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"missing route metrics {metrics}")
    violations = route_violations(metrics.read_text())

    figure("setup_slack_ns", setup)
    figure("hold_slack_ns", hold)
    figure("violations", violations)


if __name__ == "__main__":
    harness.run(main, "sar_flow")
