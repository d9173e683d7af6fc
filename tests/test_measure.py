"""Tests of the waveform and response measurements."""

import numpy as np
import pytest

from bunting import measure
from bunting.filter_model import Biquad


def clocked_record(edges_after_reset=44, period=1e-6, step=5e-9):
    """Clock, reset and done waveforms with done rising on a known clock edge."""
    time = np.arange(0, (edges_after_reset + 6) * period, step)
    clock = np.where((time % period) < period / 2, 0.0, 1.8)
    release = 2.25 * period
    reset_n = np.where(time > release, 1.8, 0.0)
    edges = np.arange(0.5, 60) * period
    edges = edges[edges > release]
    done = np.where(time > edges[edges_after_reset - 1] + 3e-9, 1.8, 0.0)
    return time, clock, reset_n, done


class TestCycles:
    def test_known_count(self):
        time, clock, reset_n, done = clocked_record(44)
        assert measure.count_cycles(time, clock, reset_n, done, 0.9) == 44

    def test_other_count(self):
        time, clock, reset_n, done = clocked_record(30)
        assert measure.count_cycles(time, clock, reset_n, done, 0.9) == 30

    def test_falling_edges_are_not_counted(self):
        time, clock, reset_n, done = clocked_record(44)
        inverted = 1.8 - clock
        assert measure.count_cycles(time, inverted, reset_n, done, 0.9) != 44

    def test_reset_never_released(self):
        time, clock, reset_n, done = clocked_record()
        with pytest.raises(measure.MeasurementError, match="reset"):
            measure.count_cycles(time, clock, np.zeros_like(time), done, 0.9)

    def test_done_never_rises(self):
        time, clock, reset_n, done = clocked_record()
        with pytest.raises(measure.MeasurementError, match="done"):
            measure.count_cycles(time, clock, reset_n, np.zeros_like(time), 0.9)

    def test_garbled_record(self):
        time, clock, reset_n, done = clocked_record()
        clock[10] = np.nan
        with pytest.raises(measure.MeasurementError):
            measure.count_cycles(time, clock, reset_n, done, 0.9)


class TestAverage:
    def test_known_mean(self):
        time = np.linspace(0, 10e-6, 1001)
        current = np.where(time < 5e-6, 1e-6, 3e-6)
        assert measure.average(time, current, 6e-6, 10e-6) == pytest.approx(3e-6)
        assert measure.average(time, current, 4e-6, 6e-6) == pytest.approx(2e-6, rel=1e-2)

    def test_window_outside(self):
        time = np.linspace(0, 10e-6, 11)
        with pytest.raises(measure.MeasurementError, match="window"):
            measure.average(time, time, 5e-6, 20e-6)


class TestTrimMargin:
    def test_worst_of_both_orders(self):
        assert measure.trim_margin([3, 29]) == 2
        assert measure.trim_margin([29, 3]) == 2
        assert measure.trim_margin([10, 4]) == 4
        assert measure.trim_margin([4, 10]) == 4

    def test_rails(self):
        assert measure.trim_margin([0, 16]) == 0
        assert measure.trim_margin([16, 31]) == 0

    def test_bad_codes(self):
        with pytest.raises(measure.MeasurementError):
            measure.trim_margin([])
        with pytest.raises(measure.MeasurementError):
            measure.trim_margin([12, 40])


FREQ = np.logspace(2, np.log10(2e6), 241)


def model(q, r2c2, **changes):
    """Ideal core with a given Q and LP DC-path time constant, and a 0.6 MHz buffer pair."""
    c = 5e-12
    gm = 2 * np.pi * 100e3 * c
    values = dict(gm1=gm, gm2=gm, c1=c, c2=c, c3=c, r1=q / gm, r2=r2c2 / c, buffer_hz=0.6e6)
    values.update(changes)
    return Biquad(**values)


class TestPolePairFit:
    @pytest.mark.parametrize("q", [0.515, 0.695, 0.91])
    @pytest.mark.parametrize("r2c2", [7e-6, 10e-6, 26e-6])
    def test_bp_fit_recovers_pole_pair(self, q, r2c2):
        biquad = model(q, r2c2)
        _, bp, _, _ = biquad.responses(FREQ)
        f0, fitted_q = measure.fit_pole_pair(FREQ, bp, 10e3, 1e6)
        assert f0 == pytest.approx(biquad.f0, rel=0.002)
        assert fitted_q == pytest.approx(q, rel=0.005)

    def test_lpo_fit_misses_where_r2_acts(self):
        # The same fit at LPO, where R2 and the buffer act, falls outside the tolerance.
        for r2c2 in (10e-6, 20e-6):
            biquad = model(0.515, r2c2)
            _, _, _, lpo = biquad.responses(FREQ)
            f0, q = measure.fit_pole_pair(FREQ, lpo, 10e3, 1e6)
            assert abs(f0 / biquad.f0 - 1) > 0.002 or abs(q / 0.515 - 1) > 0.005

    def test_doubled_gm_reads_double_f0(self):
        biquad = model(0.695, 10e-6)
        doubled = model(0.695, 10e-6, gm1=2 * biquad.gm1, gm2=2 * biquad.gm2, r1=biquad.r1 / 2)
        _, bp, _, _ = doubled.responses(FREQ)
        f0, _ = measure.fit_pole_pair(FREQ, bp, 10e3, 1e6)
        assert f0 == pytest.approx(2 * biquad.f0, rel=0.002)

    def test_swapped_sign_fails(self):
        _, bp, _, _ = model(0.695, 10e-6).responses(FREQ)
        with pytest.raises(measure.MeasurementError, match="stable"):
            measure.fit_pole_pair(FREQ, np.conj(bp), 10e3, 1e6)

    def test_too_few_points(self):
        _, bp, _, _ = model(0.695, 10e-6).responses(FREQ)
        with pytest.raises(measure.MeasurementError, match="points"):
            measure.fit_pole_pair(FREQ, bp, 100e3, 101e3)

    def test_garbled_response(self):
        _, bp, _, _ = model(0.695, 10e-6).responses(FREQ)
        bp[100] = np.nan
        with pytest.raises(measure.MeasurementError):
            measure.fit_pole_pair(FREQ, bp, 10e3, 1e6)


def lagged(q, lag_hz, **changes):
    """Core of a given design Q whose stages each lag by one pole at lag_hz."""
    return model(q, 10e-6, lag_hz=lag_hz, **changes)


def slow_pair(biquad):
    """f0 and Q of the two slowest poles of the model's own loop polynomial."""
    poles = biquad.poles()
    pair = poles[np.argsort(np.abs(poles))[:2]]
    w0 = np.sqrt(abs(pair[0] * pair[1]))
    return w0 / (2 * np.pi), w0 / -pair.sum().real


class TestCommonPolePair:
    @pytest.mark.parametrize("q", [0.4886, 0.70, 0.91])
    @pytest.mark.parametrize("lag_hz", [1.5e6, 3e6])
    def test_recovers_the_slow_pair(self, q, lag_hz):
        biquad = lagged(q, lag_hz)
        hp, bp, _, _ = biquad.responses(FREQ)
        f0, fitted_q, order = measure.fit_pole_pair_common(FREQ, [bp, hp], 10e3, 2e6, 100e3)
        true_f0, true_q = slow_pair(biquad)
        assert f0 == pytest.approx(true_f0, rel=0.001)
        assert fitted_q == pytest.approx(true_q, rel=0.002)
        assert order in (3, 4)

    def test_second_order_fit_reads_q_high(self):
        # The lag lifts the pair's Q; a second-order fit at BP reads it higher still.
        biquad = lagged(0.4886, 1.5e6)
        hp, bp, _, _ = biquad.responses(FREQ)
        _, true_q = slow_pair(biquad)
        _, second_order_q = measure.fit_pole_pair(FREQ, bp, 10e3, 1e6)
        _, common_q, _ = measure.fit_pole_pair_common(FREQ, [bp, hp], 10e3, 2e6, 100e3)
        assert second_order_q > 1.02 * true_q
        assert common_q == pytest.approx(true_q, rel=0.002)

    def test_real_pair_below_half(self):
        biquad = lagged(0.45, 0)
        hp, bp, _, _ = biquad.responses(FREQ)
        f0, q, order = measure.fit_pole_pair_common(FREQ, [bp, hp], 10e3, 2e6, 100e3)
        assert (f0, q, order) == (pytest.approx(100e3, rel=1e-6), pytest.approx(0.45, rel=1e-6), 2)

    def test_doubled_gm_reads_double_f0(self):
        biquad = lagged(0.70, 3e6)
        doubled = lagged(0.70, 6e6, gm1=2 * biquad.gm1, gm2=2 * biquad.gm2, r1=biquad.r1 / 2)
        hp, bp, _, _ = doubled.responses(FREQ)
        f0, q, _ = measure.fit_pole_pair_common(FREQ, [bp, hp], 10e3, 2e6, 100e3)
        assert f0 == pytest.approx(2 * slow_pair(biquad)[0], rel=0.001)
        assert q == pytest.approx(slow_pair(biquad)[1], rel=0.002)

    def test_passes_over_a_doublet(self):
        # A pole at 50 kHz with a zero 2% from it, as an open output mirror leaves, is not the pair.
        biquad = lagged(0.70, 3e6)
        hp, bp, _, _ = biquad.responses(FREQ)
        s = 2j * np.pi * FREQ
        doublet = (1 + s / (2 * np.pi * 51e3)) / (1 + s / (2 * np.pi * 50e3))
        f0, q, _ = measure.fit_pole_pair_common(FREQ, [bp * doublet, hp * doublet], 10e3, 2e6, 100e3)
        true_f0, true_q = slow_pair(biquad)
        assert f0 == pytest.approx(true_f0, rel=0.001)
        assert q == pytest.approx(true_q, rel=0.002)

    def test_third_pole_near_the_pair_fails(self):
        # The same pole at 50 kHz with its zero far away is a third pole, not a doublet.
        hp, bp, _, _ = lagged(0.70, 3e6).responses(FREQ)
        s = 2j * np.pi * FREQ
        third = 1 / (1 + s / (2 * np.pi * 50e3))
        with pytest.raises(measure.MeasurementError, match="within"):
            measure.fit_pole_pair_common(FREQ, [bp * third, hp * third], 10e3, 2e6, 100e3)

    def test_swapped_sign_fails(self):
        hp, bp, _, _ = lagged(0.70, 3e6).responses(FREQ)
        with pytest.raises(measure.MeasurementError, match="stable|within"):
            measure.fit_pole_pair_common(FREQ, [np.conj(bp), np.conj(hp)], 10e3, 2e6, 100e3)

    def test_garbled_response(self):
        hp, bp, _, _ = lagged(0.70, 3e6).responses(FREQ)
        hp[120] = np.nan
        with pytest.raises(measure.MeasurementError):
            measure.fit_pole_pair_common(FREQ, [bp, hp], 10e3, 2e6, 100e3)

    def test_missing_response(self):
        with pytest.raises(measure.MeasurementError, match="no responses"):
            measure.fit_pole_pair_common(FREQ, [], 10e3, 2e6, 100e3)

    def test_too_few_points(self):
        hp, bp, _, _ = lagged(0.70, 3e6).responses(FREQ)
        with pytest.raises(measure.MeasurementError, match="points"):
            measure.fit_pole_pair_common(FREQ, [bp, hp], 100e3, 110e3, 100e3)

    def test_no_fit_within_tolerance(self):
        hp, bp, _, _ = lagged(0.70, 3e6).responses(FREQ)
        with pytest.raises(measure.MeasurementError, match="no fit within"):
            measure.fit_pole_pair_common(FREQ, [bp, hp], 10e3, 2e6, 100e3, orders=[2])


class TestDominantPair:
    W0 = 2 * np.pi * 100e3

    def test_complex_pair_in_either_order(self):
        pair = self.W0 * np.array([-0.5 + 0.866j, -0.5 - 0.866j])
        fast = -10 * self.W0
        for poles in ([pair[0], pair[1], fast], [fast, pair[1], pair[0]]):
            f0, q = measure.dominant_pair(poles, 100e3)
            assert f0 == pytest.approx(100e3, rel=1e-3)
            assert q == pytest.approx(1.0, rel=1e-3)

    def test_real_pair(self):
        # Poles at 0.5 w0 and 2 w0: w0, and Q = 1 / 2.5
        for poles in ([-0.5 * self.W0, -2 * self.W0, -20 * self.W0], [-20 * self.W0, -2 * self.W0, -0.5 * self.W0]):
            f0, q = measure.dominant_pair(poles, 100e3)
            assert f0 == pytest.approx(100e3, rel=1e-9)
            assert q == pytest.approx(0.4, rel=1e-9)

    def test_unstable_pair(self):
        with pytest.raises(measure.MeasurementError, match="stable"):
            measure.dominant_pair(self.W0 * np.array([0.1 + 1j, 0.1 - 1j, -10]), 100e3)

    def test_pole_near_the_pair(self):
        with pytest.raises(measure.MeasurementError, match="within"):
            measure.dominant_pair(self.W0 * np.array([-0.5 + 0.866j, -0.5 - 0.866j, -2]), 100e3)
        with pytest.raises(measure.MeasurementError, match="within"):
            measure.dominant_pair(self.W0 * np.array([-0.5, -0.5 + 0.866j, -0.5 - 0.866j]), 100e3)

    def test_pair_nearest_the_given_frequency(self):
        # A slow real pole and a fast one on either side; the pair at 100 kHz is read either way round.
        slow, fast = -0.25 * self.W0, -10 * self.W0
        pair = self.W0 * np.array([-0.7 + 0.714j, -0.7 - 0.714j])
        for poles in ([slow, pair[0], pair[1], fast], [fast, pair[1], pair[0], slow]):
            f0, q = measure.dominant_pair(poles, 100e3)
            assert f0 == pytest.approx(100e3, rel=1e-3)
            assert q == pytest.approx(1 / 1.4, rel=1e-3)
        # Asked near the slow pole, the nearest two are no pair.
        with pytest.raises(measure.MeasurementError, match="pair"):
            measure.dominant_pair([slow, pair[0], pair[1], fast], 25e3)

    def test_real_and_complex_mixed(self):
        with pytest.raises(measure.MeasurementError, match="conjugate"):
            measure.dominant_pair(self.W0 * np.array([-0.9, -0.6 + 1j, -0.6 - 1j]), 100e3)

    def test_doublet_needs_a_zero_in_every_response(self):
        pair = self.W0 * np.array([-0.7 + 0.714j, -0.7 - 0.714j])
        poles = [pair[0], pair[1], -0.5 * self.W0]
        near_zero = [np.array([0.0, -0.51 * self.W0]), np.array([0.0, 0.0, -0.49 * self.W0])]
        f0, q = measure.dominant_pair(poles, 100e3, near_zero)
        assert (f0, q) == (pytest.approx(100e3, rel=1e-3), pytest.approx(1 / 1.4, rel=1e-3))
        one_response_only = [near_zero[0], np.array([0.0, 0.0])]
        with pytest.raises(measure.MeasurementError, match="within"):
            measure.dominant_pair(poles, 100e3, one_response_only)
        far_zero = [np.array([-0.6 * self.W0]), np.array([-0.4 * self.W0])]
        with pytest.raises(measure.MeasurementError, match="within"):
            measure.dominant_pair(poles, 100e3, far_zero)

    def test_garbled_poles(self):
        with pytest.raises(measure.MeasurementError):
            measure.dominant_pair([np.nan, -1.0], 100e3)
        with pytest.raises(measure.MeasurementError):
            measure.dominant_pair([-1.0], 100e3)


class TestTones:
    def setup_method(self):
        self.time = np.linspace(0, 300e-6, 30001)

    def test_thd_known(self):
        signal = 0.9 + 25e-3 * np.sin(2 * np.pi * 10e3 * self.time)
        signal += 0.25e-3 * np.sin(2 * np.pi * 30e3 * self.time + 0.3)
        signal += 0.1e-3 * np.sin(2 * np.pi * 20e3 * self.time)
        expected = 100 * np.hypot(0.25e-3, 0.1e-3) / 25e-3
        assert measure.thd(self.time, signal, 10e3, 100e-6, 300e-6) == pytest.approx(expected, rel=0.01)

    def test_pure_tone(self):
        signal = np.sin(2 * np.pi * 10e3 * self.time)
        assert measure.thd(self.time, signal, 10e3, 100e-6, 300e-6) < 1e-3

    def test_partial_period(self):
        signal = np.sin(2 * np.pi * 10e3 * self.time)
        with pytest.raises(measure.MeasurementError, match="periods"):
            measure.thd(self.time, signal, 10e3, 100e-6, 250e-6)

    def test_tone_amplitude_and_phase(self):
        signal = 0.3 + 0.01 * np.sin(2 * np.pi * 10e3 * self.time) + 0.002 * np.cos(2 * np.pi * 1e6 * self.time)
        low = measure.tone(self.time, signal, 10e3, 100e-6, 200e-6, points=20000)
        high = measure.tone(self.time, signal, 1e6, 100e-6, 200e-6, points=20000)
        assert abs(low) == pytest.approx(0.01, rel=1e-3)
        assert abs(high) == pytest.approx(0.002, rel=1e-2)
        assert np.angle(low) == pytest.approx(-np.pi / 2, abs=0.01)

    def test_gain_at(self):
        freq = np.logspace(2, 6, 81)
        response = 1 / (1 + 1j * freq / 1e4)
        value = measure.gain_at(freq, response, 1e4)
        assert abs(value) == pytest.approx(1 / np.sqrt(2), rel=1e-3)
        assert np.degrees(np.angle(value)) == pytest.approx(-45, abs=0.1)
        with pytest.raises(measure.MeasurementError):
            measure.gain_at(freq, response, 1e7)


class TestNoise:
    def test_white_density(self):
        freq = np.logspace(2, 6, 81)
        density = np.full_like(freq, 100e-9)
        expected = 100e-9 * np.sqrt(1e6 - 100)
        assert measure.integrate_noise(freq, density, 100, 1e6) == pytest.approx(expected, rel=1e-6)

    def test_one_over_f(self):
        freq = np.logspace(2, 6, 401)
        density = 1e-6 / np.sqrt(freq)
        expected = 1e-6 * np.sqrt(np.log(1e4))
        assert measure.integrate_noise(freq, density, 100, 1e6) == pytest.approx(expected, rel=1e-3)

    def test_band_outside(self):
        freq = np.logspace(3, 6, 31)
        with pytest.raises(measure.MeasurementError, match="band"):
            measure.integrate_noise(freq, np.ones_like(freq), 100, 1e6)

    def test_negative_density(self):
        freq = np.logspace(2, 6, 41)
        density = np.ones_like(freq)
        density[3] = -1
        with pytest.raises(measure.MeasurementError, match="negative"):
            measure.integrate_noise(freq, density, 100, 1e6)
