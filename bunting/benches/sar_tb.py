"""sar_tb: the SAR's self-checking bench in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from bunting.benches import harness
from bunting.ngspice import SimulationError, figure

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "bunting_sar.sv"
BENCH = [ROOT / "benches" / "sar_loop.sv", ROOT / "benches" / "sar_tb.sv"]

SUMMARY = re.compile(r"^sar_tb: (\d+) checks, (\d+) failures, (\d+) unknowns$")
REPORTS = ("FAIL", "UNKNOWN")


def run_folder(argv):
    """Return the folder named on the command line, or else $SIGNOFF_DIR."""
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise SimulationError("no run folder: give one or set SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(name):
    path = shutil.which(name)
    if not path:
        raise SimulationError(f"{name} not found")
    return path


def compile_bench(rtl, folder, parameters=()):
    """Compile the RTL with the bench and loop model, and return the vvp image."""
    sources = [Path(rtl), *BENCH]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise SimulationError(f"missing source {missing[0]}")
    image = (Path(folder) / "sar_tb.vvp").resolve()
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(image)]
    command += [f"-Psar_tb.{parameter}" for parameter in parameters]
    command += [str(path) for path in sources]
    print(f"compiling {Path(rtl).name} with the bench in {folder}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (Path(folder) / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise SimulationError(f"iverilog exited {result.returncode}: {result.stderr.strip()[:2000]}")
    return image


def simulate(image, folder):
    """Run the compiled bench in vvp and return its log text."""
    log = Path(folder) / "sar_tb.log"
    print(f"running vvp on {Path(image).name}", flush=True)
    # The bench stops itself through its watchdog on simulated time.
    with open(log, "w") as handle:
        result = subprocess.run([tool("vvp"), "-n", str(Path(image).resolve())], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"vvp exited {result.returncode}; see {log}")
    return text


def summary(text):
    """Return the checks, failures and unknowns of the bench's one summary line."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("sar_tb:")]
    if not lines:
        raise SimulationError("the bench printed no summary")
    if len(lines) > 1:
        raise SimulationError(f"the bench printed {len(lines)} summary lines: {lines[0]!r}, {lines[1]!r}")
    match = SUMMARY.match(lines[0])
    if not match:
        raise SimulationError(f"unparsed summary line: {lines[0]!r}")
    checks, failures, unknowns = (int(group) for group in match.groups())
    if checks == 0 or failures + unknowns > checks:
        raise SimulationError(f"implausible summary: {lines[0]!r}")
    return checks, failures, unknowns


def run_bench(rtl, folder, parameters=()):
    """Compile and run the bench on the given RTL and return its summary and log."""
    text = simulate(compile_bench(rtl, folder, parameters), folder)
    return (*summary(text), text)


def main():
    folder = run_folder(sys.argv)
    checks, failures, unknowns, text = run_bench(RTL, folder)

    # Echo the bench's own reports, which carry no figures
    reports = [line for line in text.splitlines() if line.startswith(REPORTS)]
    for line in reports[:40]:
        print(line)
    if len(reports) > 40:
        print(f"{len(reports) - 40} more reports in {folder / 'sar_tb.log'}")

    print(f"{checks} checks", flush=True)
    figure("failures", failures)
    figure("unknowns", unknowns)


if __name__ == "__main__":
    harness.run(main, "sar_tb")
