"""core_trim: replica trim of bq_core, then its pole pair."""

import numpy as np

from bunting import measure
from bunting.benches import harness
from bunting.ngspice import SimulationError, corner_temp, figure, read_table, signoff_env

DECK = "core_trim.sp"

# replica search in the deck, both ends and 12 halvings
TARGET = 1.257
TRIALS = 14
GAIN_TOLERANCE = 0.005

FIT_BAND = (10e3, 1e6)


def ptat(temp):
    """IB's scale against its value at 27 C, as the deck's source sets it."""
    return (temp + 273.15) / 300.15


def trimmed(values):
    """Return the trimmed current in uA and the ramp gain that it reached.

    Fails when the ends of the range do not bracket the target, when the search
    stopped early, or when the gain reached is not the target.
    """
    low, high = harness.need(values, "gain_low", "gain_high")
    if not low < TARGET < high:
        raise SimulationError(
            f"ramp gain {low:.4g} to {high:.4g} over the current range does not bracket {TARGET}")
    bracketed, trials, current, gain = harness.need(values, "bracketed", "trials", "ib_ua", "ramp_gain")
    if bracketed != 1 or trials != TRIALS:
        raise SimulationError(f"the search stopped after {trials:g} of {TRIALS} trials")
    if current <= 0:
        raise SimulationError(f"trimmed current {current:g} uA is not positive")
    if abs(gain / TARGET - 1) > GAIN_TOLERANCE:
        raise SimulationError(f"the search ended at ramp gain {gain:.4g}, not {TARGET}")
    return current, gain


def pole_pair(table):
    """Fit f0 and Q to BP's response from a wrdata table of its real and imaginary parts."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 4:
        raise measure.MeasurementError(f"AC table has shape {table.shape}, expected 4 columns")
    freq = table[:, 0]
    if not np.array_equal(freq, table[:, 2]):
        raise measure.MeasurementError("the real and imaginary parts differ in frequency")
    return measure.fit_pole_pair(freq, table[:, 1] + 1j * table[:, 3], *FIT_BAND)


def main():
    header, netlist, folder = signoff_env()
    harness.place(folder, header, netlist)
    (folder / "ac.txt").unlink(missing_ok=True)

    # trim and take the AC in one process, so one mismatch draw
    values = harness.results(harness.simulate(DECK, folder, "core_trim"))
    setting, gain = trimmed(values)
    current = setting * ptat(corner_temp())
    print(f"trimmed at {setting:.4g} uA at 27 C, {current:.4g} uA here, ramp gain {gain:.5g}", flush=True)

    # fit the pole pair at BP
    f0, q = pole_pair(read_table(folder / "ac.txt", 2))
    figure("f0_khz", f0 / 1e3)
    figure("q", q)
    figure("ib_ua", current)
    figure("ramp_gain", gain)


if __name__ == "__main__":
    harness.run(main, "core_trim")
