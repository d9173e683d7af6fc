"""Tests of the comparator S-curve measurement."""

import numpy as np
import pytest
from scipy.special import ndtr

from bunting import cmp_noise
from bunting.measure import MeasurementError
from bunting.ngspice import SimulationError

LEVELS = np.arange(-4, 5) * 0.15e-3


def scurve(sigma, offset=0.02e-3, strobes=150, seed=7):
    """Binomial counts of ones at each level for a comparator of known noise."""
    rng = np.random.default_rng(seed)
    counts = np.full(LEVELS.size, strobes)
    hits = rng.binomial(counts, ndtr((LEVELS - offset) / sigma))
    return LEVELS.copy(), counts, hits


class TestFit:
    def test_known_sigma(self):
        offset, sigma, error = cmp_noise.fit_scurve(*scurve(0.25e-3))
        print(f"sigma {sigma * 1e3:.4f} mV, error {error * 1e3:.4f} mV, offset {offset * 1e3:.4f} mV")
        assert sigma == pytest.approx(0.25e-3, rel=0.1)
        assert offset == pytest.approx(0.02e-3, abs=0.05e-3)
        assert 0 < error < 0.1 * sigma

    @pytest.mark.parametrize("factor", [0.5, 2.0])
    def test_halved_or_doubled_sigma(self, factor):
        _, sigma, _ = cmp_noise.fit_scurve(*scurve(0.25e-3 * factor))
        print(f"generated {0.25 * factor:.3f} mV, fitted {sigma * 1e3:.4f} mV")
        assert sigma == pytest.approx(0.25e-3 * factor, rel=0.1)
        assert sigma != pytest.approx(0.25e-3, rel=0.3)

    def test_offset_sign(self):
        low, _, _ = cmp_noise.fit_scurve(*scurve(0.25e-3, offset=-0.1e-3))
        high, _, _ = cmp_noise.fit_scurve(*scurve(0.25e-3, offset=0.1e-3))
        assert low < -0.05e-3 and high > 0.05e-3

    def test_order_of_points_is_free(self):
        levels, counts, hits = scurve(0.25e-3)
        reverse = slice(None, None, -1)
        forward = cmp_noise.fit_scurve(levels, counts, hits)
        backward = cmp_noise.fit_scurve(levels[reverse], counts[reverse], hits[reverse])
        assert backward == pytest.approx(forward)

    def test_inverted_sign(self):
        levels, counts, hits = scurve(0.25e-3)
        with pytest.raises(MeasurementError, match="inverted"):
            cmp_noise.fit_scurve(levels, counts, counts - hits)

    def test_too_few_points(self):
        levels, counts, hits = scurve(0.25e-3)
        with pytest.raises(MeasurementError, match="at least"):
            cmp_noise.fit_scurve(levels[3:6], counts[3:6], hits[3:6])

    def test_steps_too_coarse(self):
        with pytest.raises(MeasurementError, match="coarse"):
            cmp_noise.fit_scurve(*scurve(0.01e-3))

    def test_levels_miss_the_curve(self):
        levels, counts, hits = scurve(0.25e-3, offset=0.5e-3)
        with pytest.raises(MeasurementError, match="span"):
            cmp_noise.fit_scurve(levels, counts, hits)

    def test_garbled_counts(self):
        levels, counts, hits = scurve(0.25e-3)
        hits[4] = counts[4] + 1
        with pytest.raises(MeasurementError, match="garbled"):
            cmp_noise.fit_scurve(levels, counts, hits)


def strobe_record(decisions, differences, period=1e-6, step=50e-9, edge=0.893e-6, supply=1.8):
    """A 50 ns record with a clock edge late in each period. OUT latches each decision
    10 ns after its edge, and the input difference moves to the next strobe's value
    5 ns after each edge, as kickback would, so reading either on the wrong side of an
    edge fails."""
    time = np.arange(0, (len(decisions) + 0.5) * period, step)
    phase = time % period
    clock = np.where((phase > edge) & (phase < edge + period / 2), supply, 0.0)
    clock[time < edge] = 0.0
    latched = np.floor((time - edge - 10e-9) / period).astype(int)
    out = np.where(latched >= 0, supply * np.asarray(decisions)[np.clip(latched, 0, None)], 0.0)
    pending = np.floor((time - edge - 5e-9) / period).astype(int) + 1
    difference = np.asarray(differences)[np.clip(pending, 0, len(differences) - 1)]
    return time, clock, difference, out, np.zeros_like(time), np.arange(time.size, dtype=float)


class TestSampling:
    def test_decisions_follow_their_edges(self):
        decisions = [1, 0, 0, 1, 1, 0]
        differences = [1e-4, -1e-4, -2e-4, 2e-4, 3e-4, -3e-4]
        time, clock, difference, out, level, check = strobe_record(decisions, differences)
        record = cmp_noise.sample_strobes(time, clock, difference, out, level, check)
        assert record["ones"].tolist() == [bool(value) for value in decisions]
        assert record["difference"] == pytest.approx(differences)

        # read the check node on the first sample after each edge
        edges = np.array([0.893e-6 + k * 1e-6 for k in range(6)])
        expected = np.searchsorted(time, edges)
        assert record["check"].tolist() == expected.astype(float).tolist()

    def test_dead_clock(self):
        time, clock, difference, out, level, check = strobe_record([1, 0], [0.0, 0.0])
        with pytest.raises(MeasurementError):
            cmp_noise.sample_strobes(time, np.zeros_like(clock), difference, out, level, check)


class TestLevels:
    def test_grouping(self):
        level = np.repeat(np.arange(5), 20)
        difference = (level - 2) * 1e-4
        ones = level >= 3
        means, counts, hits = cmp_noise.group_levels(difference, ones, level)
        assert means == pytest.approx(np.arange(-2, 3) * 1e-4)
        assert counts.tolist() == [20] * 5
        assert hits.tolist() == [0, 0, 0, 20, 20]

    def test_unequal_counts(self):
        level = np.concatenate([np.repeat(np.arange(5), 20), [4]])
        with pytest.raises(MeasurementError, match="unequal"):
            cmp_noise.group_levels(np.zeros(level.size), np.zeros(level.size), level)

    def test_too_few_levels(self):
        level = np.repeat(np.arange(4), 20)
        with pytest.raises(MeasurementError, match="levels"):
            cmp_noise.group_levels(np.zeros(level.size), np.zeros(level.size), level)


class TestInjectionCheck:
    def test_known_variance(self):
        rng = np.random.default_rng(3)
        ktc = 4.14e-9
        assert cmp_noise.injection_ratio(rng.normal(0, np.sqrt(ktc), 2000), [ktc]) == pytest.approx(1, abs=0.1)
        assert cmp_noise.injection_ratio(rng.normal(0, np.sqrt(2 * ktc), 2000), [ktc]) == pytest.approx(2, abs=0.2)

    def test_no_samples(self):
        with pytest.raises(MeasurementError):
            cmp_noise.injection_ratio([], [4.14e-9])

    def test_zoh_source_gives_ktc(self):
        # A held gaussian of rms sigma and step ts into R and C, sized from 4kT/R with
        # 2 sigma^2 ts = 4kT/R, settles to kT/C when ts is well below RC.
        boltzmann, temperature = 1.380649e-23, 300.15
        resistance, capacitance, step = 1e3, 1e-12, 0.2e-9
        sigma = np.sqrt(4 * boltzmann * temperature / resistance / (2 * step))
        decay = np.exp(-step / (resistance * capacitance))
        rng = np.random.default_rng(11)
        current = rng.normal(0, sigma, 200000)
        voltage = np.zeros(current.size)
        for index in range(1, current.size):
            voltage[index] = voltage[index - 1] * decay + current[index] * resistance * (1 - decay)
        ratio = np.var(voltage[1000:]) / (boltzmann * temperature / capacitance)
        print(f"held source into RC: {ratio:.3f} of kT/C")
        assert ratio == pytest.approx(1, abs=0.05)


def test_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError, match="missing"):
        cmp_noise.main()


def test_not_run_by_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_DIR"):
        cmp_noise.main()
