"""Run ngspice decks for the command benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


def signoff_env():
    """Return the header, netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SimulationError("SIGNOFF_VDD unset")
    return float(value)


def corner_temp():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise SimulationError("SIGNOFF_TEMP unset")
    return float(value)


_ERROR = re.compile(r"^(error\b|.*timestep too small|.*simulation\(s\) aborted|.*could not find|.*unable to open)", re.I)


def run(deck_text, folder, name):
    """Write a deck into the run folder, run it and return its log text."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(deck_text)
    return run_deck(deck, folder, name)


def run_deck(deck, folder, name):
    """Run ngspice in batch mode on a deck from the run folder and return its log text.

    Relative includes resolve from the run folder first, then from the project
    root through the sourcepath that signoff's .spiceinit sets.
    """
    deck, folder = Path(deck).resolve(), Path(folder)
    if not deck.is_file():
        raise SimulationError(f"missing deck {deck}")
    log = folder / f"{name}.log"
    print(f"running ngspice on {deck.name} in {folder}", flush=True)

    # Log to a file, not a pipe: a helper process that outlives ngspice can
    # hold a pipe open, and reading it to the end then never returns.
    try:
        with open(log, "w") as handle:
            result = subprocess.run(
                ["ngspice", "-b", str(deck)],
                cwd=folder, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
            )
    except FileNotFoundError as exc:
        raise SimulationError("ngspice not found") from exc
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck.name}; see {log}")
    bad = [line for line in text.splitlines() if _ERROR.match(line.strip())]
    if bad:
        raise SimulationError(f"ngspice reported errors on {deck.name}: {bad[0]}")
    return text


def read_table(path, columns):
    """Read a wrdata file of columns (x, y) pairs into an array of shape (rows, 2 * columns)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path} has shape {data.shape}, expected {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds non-finite values")
    return data


def figure(name, value):
    """Print one figure in the form signoff reads."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} was not measured")
    print(f"{name} = {value:.6g}", flush=True)
