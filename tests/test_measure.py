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
