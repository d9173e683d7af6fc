"""Measurements on simulated waveforms and responses."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _arrays(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    size = arrays[0].size
    if size < 2:
        raise MeasurementError("fewer than two samples")
    for array in arrays:
        if array.ndim != 1 or array.size != size:
            raise MeasurementError("columns differ in length")
        if not np.all(np.isfinite(array)):
            raise MeasurementError("non-finite sample")
    if np.any(np.diff(arrays[0]) <= 0):
        raise MeasurementError("abscissa not strictly increasing")
    return arrays


def rising_crossings(time, signal, level):
    """Times at which the signal crosses the level upwards, linearly interpolated."""
    time, signal = _arrays(time, signal)
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def count_cycles(time, clock, reset_n, done, level):
    """Clock rising edges after reset is released, up to and including the edge that raises done."""
    release = rising_crossings(time, reset_n, level)
    finish = rising_crossings(time, done, level)
    if release.size == 0:
        raise MeasurementError("reset is never released")
    finish = finish[finish > release[-1]]
    if finish.size == 0:
        raise MeasurementError("done never rises after reset")
    edges = rising_crossings(time, clock, level)
    return int(np.count_nonzero((edges > release[-1]) & (edges <= finish[0])))


def average(time, signal, start, stop):
    """Time-weighted mean of a signal between two times."""
    time, signal = _arrays(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start}..{stop} outside the record {time[0]}..{time[-1]}")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def trim_margin(codes, full_scale=31):
    """Least distance of any code from either end of the range."""
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0 or not np.all(np.isfinite(codes)):
        raise MeasurementError("no codes")
    if np.any((codes < 0) | (codes > full_scale)):
        raise MeasurementError(f"code outside 0..{full_scale}: {codes}")
    return float(np.min(np.minimum(codes, full_scale - codes)))


def fit_pole_pair(freq, response, fmin, fmax, iterations=20):
    """Fit (b2 s^2 + b1 s + b0) / (s^2 + a1 s + a0) to a response and return f0 and Q.

    Sanathanan-Koerner iteration on the band fmin..fmax, with s scaled to the
    band's geometric centre for conditioning.
    """
    response = np.asarray(response, dtype=complex)
    freq, _ = _arrays(freq, np.abs(response))
    band = (freq >= fmin) & (freq <= fmax)
    if np.count_nonzero(band) < 8:
        raise MeasurementError("fewer than eight points in the fit band")
    scale = 2 * np.pi * np.sqrt(fmin * fmax)
    s = 2j * np.pi * freq[band] / scale
    h = response[band]
    if np.any(np.abs(h) == 0):
        raise MeasurementError("zero response in the fit band")

    weight = np.ones_like(h, dtype=float)
    a1 = a0 = None
    for _ in range(iterations):
        # columns: a1, a0, b2, b1, b0 in h (s^2 + a1 s + a0) = b2 s^2 + b1 s + b0
        columns = np.stack([h * s, h, -s ** 2, -s, -np.ones_like(s)], axis=1) / weight[:, None]
        target = -h * s ** 2 / weight
        matrix = np.concatenate([columns.real, columns.imag])
        vector = np.concatenate([target.real, target.imag])
        solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
        a1, a0 = solution[0], solution[1]
        weight = np.abs(s ** 2 + a1 * s + a0)
        if not np.all(weight > 0):
            raise MeasurementError("fit denominator vanished")

    if a0 <= 0 or a1 <= 0:
        raise MeasurementError(f"fit gives no stable pole pair (a1 {a1:.3g}, a0 {a0:.3g})")
    w0 = np.sqrt(a0) * scale
    return float(w0 / (2 * np.pi)), float(np.sqrt(a0) / a1)


def fit_common_poles(freq, responses, fmin, fmax, order, iterations=30):
    """Fit responses that share one denominator of the given order.

    Returns its poles, each response's zeros (both in rad/s) and the largest
    relative error of the fit.

    Sanathanan-Koerner iteration on the band fmin..fmax, each response
    weighted by its own magnitude so that every one counts alike, with s
    scaled to the band's geometric centre for conditioning.
    """
    if not responses:
        raise MeasurementError("no responses to fit")
    responses = [np.asarray(response, dtype=complex) for response in responses]
    freq, *_ = _arrays(freq, *[np.abs(response) for response in responses])
    if order < 2:
        raise MeasurementError(f"order {order} cannot hold a pole pair")
    band = (freq >= fmin) & (freq <= fmax)
    if np.count_nonzero(band) < 2 * order + 2:
        raise MeasurementError("too few points in the fit band for the order")
    scale = 2 * np.pi * np.sqrt(fmin * fmax)
    s = 2j * np.pi * freq[band] / scale
    powers = s[:, None] ** np.arange(order + 1)
    shares = [response[band] for response in responses]
    if any(np.any(np.abs(h) == 0) for h in shares):
        raise MeasurementError("zero response in the fit band")

    count = len(shares)
    unknowns = order + count * (order + 1)
    denominator = np.ones_like(s)
    for _ in range(iterations):
        # unknowns: a0..a(n-1) of the monic denominator, then each numerator's b0..bn
        rows, targets = [], []
        for k, h in enumerate(shares):
            weight = 1 / (np.abs(denominator) * np.abs(h))
            block = np.zeros((s.size, unknowns), dtype=complex)
            block[:, :order] = h[:, None] * powers[:, :order]
            start = order + k * (order + 1)
            block[:, start:start + order + 1] = -powers
            rows.append(block * weight[:, None])
            targets.append(-h * powers[:, order] * weight)
        matrix = np.concatenate(rows)
        vector = np.concatenate(targets)
        solution, *_ = np.linalg.lstsq(np.concatenate([matrix.real, matrix.imag]),
                                       np.concatenate([vector.real, vector.imag]), rcond=None)
        coefficients = np.append(solution[:order], 1.0)
        denominator = powers @ coefficients
        if not np.all(np.abs(denominator) > 0):
            raise MeasurementError("fit denominator vanished")

    error = 0.0
    zeros = []
    for k, h in enumerate(shares):
        numerator = solution[order + k * (order + 1):order + (k + 1) * (order + 1)]
        error = max(error, float(np.max(np.abs((powers @ numerator) / denominator / h - 1))))
        zeros.append(np.roots(np.trim_zeros(numerator[::-1], "f")) * scale)
    return np.roots(coefficients[::-1]) * scale, zeros, error


def fit_pole_pair_common(freq, responses, fmin, fmax, near_hz, tolerance=1e-3, orders=range(2, 7)):
    """f0 and Q of the pole pair nearest near_hz that responses sharing one denominator hold.

    The order rises until the fit meets the tolerance, because an order above
    that which the responses need leaves free poles that cancel zeros and can
    fall near the pair. Returns f0, Q and the order.
    """
    errors = []
    for order in orders:
        poles, zeros, error = fit_common_poles(freq, responses, fmin, fmax, order)
        errors.append(f"{error:.2g} at order {order}")
        if error <= tolerance:
            f0, q = dominant_pair(poles, near_hz, zeros)
            return f0, q, order
    raise MeasurementError(f"no fit within {tolerance:g}: {', '.join(errors)}")


def dominant_pair(poles, near_hz, zeros=(), apart=3.0, doublet=0.05):
    """f0 and Q of the two poles nearest near_hz, which must be stable and lie apart from the others.

    A pole that has a zero of every response within `doublet` of it (a
    pole-zero doublet) is passed over. A real pair (Q under 0.5) counts as a
    pair. Every other pole must lie at least `apart` times faster than the
    pair's faster pole or slower than its slower one.
    """
    poles = np.asarray(poles, dtype=complex)
    if poles.size < 2 or not np.all(np.isfinite(poles)) or not near_hz > 0:
        raise MeasurementError("no pole pair in the fit")
    zeros = [np.asarray(response_zeros, dtype=complex) for response_zeros in zeros]

    def cancelled(pole):
        return bool(zeros) and all(
            zs.size and np.min(np.abs(zs - pole)) < doublet * abs(pole) for zs in zeros)

    poles = np.array([pole for pole in poles if not cancelled(pole)])
    if poles.size < 2:
        raise MeasurementError("every pole but one is cancelled by zeros")
    distance = np.abs(np.log(np.abs(poles) / (2 * np.pi * near_hz)))
    poles = poles[np.argsort(distance, kind="stable")]
    pair, others = poles[:2], poles[2:]
    if abs(pair.sum().imag) > 1e-6 * np.abs(pair).max():
        raise MeasurementError(f"the two poles nearest {near_hz:.4g} Hz, {pair}, are not a conjugate or real pair")
    if np.any(pair.real >= 0):
        raise MeasurementError(f"fit gives no stable pole pair ({pair})")
    low, high = np.abs(pair).min(), np.abs(pair).max()
    near = others[(np.abs(others) < apart * high) & (np.abs(others) * apart > low)]
    if near.size:
        raise MeasurementError(f"pole {near[0]:.4g} lies within {apart:g} times the pair {pair}")
    w0 = np.sqrt(abs(pair[0] * pair[1]))
    return float(w0 / (2 * np.pi)), float(w0 / -pair.sum().real)


def gain_at(freq, response, target):
    """Complex response at a frequency, interpolated in log frequency on magnitude and phase."""
    freq, _ = _arrays(freq, np.abs(response))
    response = np.asarray(response, dtype=complex)
    if not freq[0] <= target <= freq[-1]:
        raise MeasurementError(f"{target} Hz outside {freq[0]}..{freq[-1]} Hz")
    log_freq = np.log(freq)
    magnitude = np.interp(np.log(target), log_freq, np.log(np.abs(response)))
    phase = np.interp(np.log(target), log_freq, np.unwrap(np.angle(response)))
    return complex(np.exp(magnitude) * np.exp(1j * phase))


def tone(time, signal, frequency, start, stop, points=4096):
    """Complex amplitude of one tone over a window of whole periods, resampled uniformly."""
    time, signal = _arrays(time, signal)
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError(f"window holds {periods:.4f} periods, not a whole number")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("window outside the record")
    grid = start + (stop - start) * np.arange(points) / points
    values = np.interp(grid, time, signal)
    return complex(2 * np.mean(values * np.exp(-2j * np.pi * frequency * (grid - start))))


def thd(time, signal, frequency, start, stop, harmonics=9, points=8192):
    """Total harmonic distortion in percent over a window of whole periods."""
    time, signal = _arrays(time, signal)
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError(f"window holds {periods:.4f} periods, not a whole number")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("window outside the record")
    cycles = int(round(periods))
    if harmonics * cycles >= points // 2:
        raise MeasurementError("too few points for the harmonics asked")
    grid = start + (stop - start) * np.arange(points) / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal)))
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasurementError("no fundamental")
    distortion = np.sqrt(np.sum(spectrum[[cycles * k for k in range(2, harmonics + 1)]] ** 2))
    return float(100 * distortion / fundamental)


def integrate_noise(freq, density, fmin, fmax):
    """RMS of a noise density in V/sqrt(Hz) between two frequencies."""
    freq, density = _arrays(freq, density)
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    if fmin < freq[0] * (1 - 1e-9) or fmax > freq[-1] * (1 + 1e-9):
        raise MeasurementError(f"band {fmin}..{fmax} Hz outside {freq[0]}..{freq[-1]} Hz")
    keep = (freq >= fmin * (1 - 1e-9)) & (freq <= fmax * (1 + 1e-9))
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("fewer than two points in the band")
    return float(np.sqrt(np.trapezoid(density[keep] ** 2, freq[keep])))
