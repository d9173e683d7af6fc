"""Comparator noise from the decision S-curve."""

import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.special import ndtr

from bunting.measure import MeasurementError, rising_crossings
from bunting.ngspice import SimulationError, figure, read_table

MIN_LEVELS = 5
MIN_STROBES = 20
DECISION_DELAY = 0.4e-6
CHECK_RANGE = (0.8, 1.25)


def sample_strobes(time, clock, difference, out, level, check):
    """Per rising clock edge: the input difference on the last sample before it, the
    decision DECISION_DELAY after it, the level index, and the check node on the first
    sample after it, which the bench places at the end of the noise window."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    supply = float(np.max(clock))
    if supply <= 0:
        raise MeasurementError("the clock never rises")
    edges = rising_crossings(time, clock, supply / 2)
    edges = edges[edges + DECISION_DELAY <= time[-1]]
    if edges.size == 0:
        raise MeasurementError("no strobe with a decision in the record")
    before = np.searchsorted(time, edges, side="left") - 1
    after = before + 1
    decided = np.interp(edges + DECISION_DELAY, time, np.asarray(out, dtype=float))
    return {
        "difference": np.asarray(difference, dtype=float)[before],
        "ones": decided > supply / 2,
        "level": np.rint(np.asarray(level, dtype=float)[before]).astype(int),
        "check": np.asarray(check, dtype=float)[after],
    }


def group_levels(difference, ones, level):
    """Mean difference, strobe count and count of ones at each level; every level
    must hold the same count of strobes."""
    difference = np.asarray(difference, dtype=float)
    ones = np.asarray(ones, dtype=bool)
    level = np.asarray(level, dtype=int)
    if not difference.size == ones.size == level.size:
        raise MeasurementError("strobe columns differ in length")
    indices = np.unique(level)
    counts = np.array([np.count_nonzero(level == index) for index in indices])
    if indices.size < MIN_LEVELS:
        raise MeasurementError(f"{indices.size} input levels, at least {MIN_LEVELS} needed")
    if np.any(counts != counts[0]):
        raise MeasurementError(f"levels hold unequal strobe counts {counts.tolist()}")
    if counts[0] < MIN_STROBES:
        raise MeasurementError(f"{counts[0]} strobes a level, at least {MIN_STROBES} needed")
    means = np.array([difference[level == index].mean() for index in indices])
    hits = np.array([np.count_nonzero(ones[level == index]) for index in indices])
    order = np.argsort(means)
    return means[order], counts[order], hits[order]


def fit_scurve(difference, counts, hits):
    """Offset and sigma of a probit fit, by maximum likelihood, of the fraction of ones
    against the input difference. Ones must rise with the difference."""
    difference = np.asarray(difference, dtype=float)
    counts = np.asarray(counts, dtype=float)
    hits = np.asarray(hits, dtype=float)
    if difference.size < MIN_LEVELS:
        raise MeasurementError(f"{difference.size} points on the S-curve, at least {MIN_LEVELS} needed")
    if not np.all(np.isfinite(difference)) or np.any(counts <= 0) or np.any(hits < 0) or np.any(hits > counts):
        raise MeasurementError("garbled S-curve counts")
    order = np.argsort(difference)
    difference, counts, hits = difference[order], counts[order], hits[order]
    fraction = hits / counts

    # check the curve's direction and span
    if fraction[0] >= 0.8 and fraction[-1] <= 0.2:
        raise MeasurementError("ones fall as the input difference rises: inverted sign")
    if fraction[0] > 0.2 or fraction[-1] < 0.8:
        raise MeasurementError(
            f"the levels do not span the S-curve (ones {fraction[0]:.2f} to {fraction[-1]:.2f})")
    partial = np.count_nonzero((hits > 0) & (hits < counts))
    if partial < 2:
        raise MeasurementError(f"{partial} levels between all zeros and all ones: steps too coarse")

    # fit on a unit scale for conditioning
    scale = float(np.ptp(difference))
    centre = float(np.mean(difference))
    x = (difference - centre) / scale

    def cost(params):
        probability = np.clip(ndtr(params[0] + params[1] * x), 1e-12, 1 - 1e-12)
        return -np.sum(hits * np.log(probability) + (counts - hits) * np.log(1 - probability))

    result = minimize(cost, [0.0, 4.0], method="Nelder-Mead",
                      options={"xatol": 1e-9, "fatol": 1e-9, "maxiter": 4000})
    if not result.success:
        raise MeasurementError(f"the S-curve fit did not converge: {result.message}")
    intercept, slope = result.x
    if slope <= 0:
        raise MeasurementError("ones fall as the input difference rises: inverted sign")
    sigma = scale / slope
    offset = centre - intercept * scale / slope

    # standard error of sigma from the curvature of the likelihood
    probability = np.clip(ndtr(intercept + slope * x), 1e-12, 1 - 1e-12)
    density = np.exp(-0.5 * (intercept + slope * x) ** 2) / np.sqrt(2 * np.pi)
    weight = counts * density ** 2 / (probability * (1 - probability))
    information = np.array([[np.sum(weight), np.sum(weight * x)],
                            [np.sum(weight * x), np.sum(weight * x * x)]])
    covariance = np.linalg.inv(information)
    sigma_error = sigma * np.sqrt(covariance[1, 1]) / slope
    return offset, sigma, sigma_error


def injection_ratio(check, ktc):
    """Variance of the check node over the expected kT/C."""
    check = np.asarray(check, dtype=float)
    expected = float(np.mean(ktc))
    if check.size < MIN_STROBES or expected <= 0:
        raise MeasurementError("no check samples")
    return float(np.var(check) / expected)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR unset: not run by signoff")
    table = read_table(Path(folder) / "strobes.txt", 6)
    time = table[:, 0]
    record = sample_strobes(time, table[:, 1], table[:, 3], table[:, 5], table[:, 7], table[:, 9])
    print(f"read {record['ones'].size} strobes", flush=True)

    # check the injected density
    ratio = injection_ratio(record["check"], table[:, 11])
    print(f"check: burst sized from 4kT/R on 1 kOhm and 1 pF reads {ratio:.3f} of kT/C")
    if not CHECK_RANGE[0] <= ratio <= CHECK_RANGE[1]:
        raise MeasurementError(f"the injected density misses kT/C by a factor {ratio:.3f}")

    # fit the S-curve
    means, counts, hits = group_levels(record["difference"], record["ones"], record["level"])
    print("input difference (mV)  strobes  ones")
    for mean, count, hit in zip(means, counts, hits):
        print(f"  {mean * 1e3:9.4f}  {count:6d}  {hit:5d}")
    offset, sigma, sigma_error = fit_scurve(means, counts, hits)
    print(f"sigma {sigma * 1e3:.4f} mV, standard error {sigma_error * 1e3:.4f} mV")

    figure("cmp_strobes", int(counts.sum()))
    figure("cmp_noise_mv_rms", sigma * 1e3)
    figure("cmp_noise_error_mv", sigma_error * 1e3)
    figure("cmp_offset_mv", offset * 1e3)
    figure("injection_ktc_ratio", ratio)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"cmp_noise failed: {error}", file=sys.stderr)
        sys.exit(1)
