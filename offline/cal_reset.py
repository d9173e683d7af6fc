"""Reset in mid-calibration on transistors"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bunting import measure  # noqa: E402
from bunting.benches import harness  # noqa: E402
from bunting.measure import MeasurementError  # noqa: E402
from bunting.ngspice import SimulationError, figure, read_table, run, signoff_env  # noqa: E402

DECK = "biquad_cal_reset.sp"
PARAMETER = ".param reset_at=200u"

# reset instants: the third trial's window of each polarity
RUNS = {"clean": None, "reset_a": 14.3e-6, "reset_b": 34.3e-6}
POLARITY = {"reset_a": 0, "reset_b": 1}
CYCLE_LIMIT = 64


def interrupted_polarity(time, reset_n, done, pol, level):
    """Polarity that the SAR was searching in when RST_N fell after the first release.

    Fails unless RST_N falls once after its first release, with DONE still low
    and the replica enabled, and rises again.
    """
    time, reset_n, done, pol = (np.asarray(column, dtype=float) for column in (time, reset_n, done, pol))
    releases = measure.rising_crossings(time, reset_n, level)
    falls = measure.rising_crossings(time, -reset_n, -level)
    falls = falls[falls > releases[0]] if releases.size else falls
    if releases.size != 2 or falls.size != 1:
        raise MeasurementError(f"RST_N was released {releases.size} times and fell {falls.size} times "
                               "after the first release, not twice and once")
    fall = falls[0]
    if not releases[0] < fall < releases[1]:
        raise MeasurementError("RST_N did not fall between its two releases")
    before = time < fall - 10e-9
    if not np.any(before):
        raise MeasurementError("no samples before RST_N fell")
    index = np.nonzero(before)[0][-1]
    if done[index] > level:
        raise MeasurementError("the calibration had already finished when RST_N fell")
    return int(pol[index] > level)


def code_change(reference, other):
    """Largest difference between two runs' results (polarity A's code, B's, the final code, the half bit)."""
    if len(reference) != len(other) or not reference:
        raise MeasurementError(f"codes {reference} and {other} cannot be compared")
    return max(abs(a - b) for a, b in zip(reference, other))


def calibrate(folder, header, netlist, at):
    """Run the deck with RST_N low again from at (None: never), and return its codes and cycles."""
    folder.mkdir(parents=True, exist_ok=True)
    harness.place(folder, header, netlist, logic=True)
    text = (harness.DECKS / DECK).read_text()
    if at is not None:
        text = harness.variant(DECK, PARAMETER, f".param reset_at={at:.4g}")
    values = harness.results(run(text, folder, "cal"))
    code_a, code_b = harness.search_codes(values)
    code, half = harness.calibrated_code(values)
    tran = read_table(folder / "tran.txt", 5)
    (supply,) = harness.need(values, "supply")
    time, clock, reset_n, done, pol = tran[:, 0], tran[:, 1], tran[:, 3], tran[:, 5], tran[:, 7]
    cycles = measure.count_cycles(time, clock, reset_n, done, supply / 2)
    polarity = None if at is None else interrupted_polarity(time, reset_n, done, pol, supply / 2)
    return [code_a, code_b, code, half], cycles, polarity


def main():
    header, netlist, folder = signoff_env()
    results = {}
    for name, at in RUNS.items():
        print(f"calibrating, {name}", flush=True)
        codes, cycles, polarity = calibrate(Path(folder) / name, header, netlist, at)
        if name in POLARITY and polarity != POLARITY[name]:
            raise MeasurementError(f"{name}: RST_N fell in polarity {'AB'[polarity]}'s search")
        results[name] = codes
        print(f"{name}: codes {codes[0]} and {codes[1]}, final code {codes[2]} with half {codes[3]}, "
              f"{cycles} cycles after the last release", flush=True)
        figure(f"code_a_{name}", codes[0])
        figure(f"code_b_{name}", codes[1])
        figure(f"code_{name}", codes[2])
        figure(f"half_{name}", codes[3])
        figure(f"cycles_{name}", cycles)

    # compare with the run without a reset
    for name in POLARITY:
        figure(f"code_change_{name}", code_change(results["clean"], results[name]))


if __name__ == "__main__":
    harness.run(main, "cal_reset")
