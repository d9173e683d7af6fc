"""core_trim: replica trim of bq_core, then its pole pair."""

import numpy as np

from bunting import measure
from bunting.benches import harness
from bunting.ngspice import SimulationError, corner_temp, figure, read_table, signoff_env

DECK = "core_trim.sp"

# search in the deck, both ends and 12 halvings
TRIALS = 14
MISS_TOLERANCE = 0.1e-3
STEP_RANGE = (0.015, 0.030)

FIT_BAND = (10e3, 1e6)


def ptat(temp):
    """IB's scale against its value at 27 C, as the deck's source sets it."""
    return (temp + 273.15) / 300.15


def trimmed(values):
    """Return the trimmed current in uA and the ramp's misses at the strobe in V (mean, A, B).

    Fails when the ends of the range do not bracket the crossing, when the
    search stopped early, when the step is not the ladder's, or when the ramp
    still misses REF at the end.
    """
    low, high = harness.need(values, "miss_low", "miss_high")
    if not low < 0 < high:
        raise SimulationError(
            f"ramp miss {1e3 * low:.4g} to {1e3 * high:.4g} mV over the current range does not bracket 0")
    bracketed, trials, current = harness.need(values, "bracketed", "trials", "ib_ua")
    if bracketed != 1 or trials != TRIALS:
        raise SimulationError(f"the search stopped after {trials:g} of {TRIALS} trials")
    if current <= 0:
        raise SimulationError(f"trimmed current {current:g} uA is not positive")
    (step,) = harness.need(values, "step")
    if not STEP_RANGE[0] <= step <= STEP_RANGE[1]:
        raise SimulationError(f"step {1e3 * step:.4g} mV is outside the ladder's "
                              f"{1e3 * STEP_RANGE[0]:g} to {1e3 * STEP_RANGE[1]:g} mV")
    miss, miss_a, miss_b = harness.need(values, "miss", "miss_a", "miss_b")
    if abs(miss) > MISS_TOLERANCE:
        raise SimulationError(f"the search ended {1e3 * miss:.4g} mV off REF")
    return current, (miss, miss_a, miss_b)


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
    setting, (miss, miss_a, miss_b) = trimmed(values)
    current = setting * ptat(corner_temp())
    print(f"trimmed at {setting:.4g} uA at 27 C, {current:.4g} uA here", flush=True)
    print(f"ramp against REF at the strobe: {1e3 * miss_a:+.4f} mV in polarity A, "
          f"{1e3 * miss_b:+.4f} mV in B", flush=True)

    # fit the pole pair at BP
    f0, q = pole_pair(read_table(folder / "ac.txt", 2))
    figure("f0_khz", f0 / 1e3)
    figure("q", q)
    figure("ib_ua", current)
    figure("ramp_gain", harness.need(values, "ramp_gain")[0])
    figure("miss_a_mv", 1e3 * miss_a)
    figure("miss_b_mv", 1e3 * miss_b)


if __name__ == "__main__":
    harness.run(main, "core_trim")
