import math

import numpy as np

JITTER_BAND_HZ = (10e3, 60e6)


def finite_array(values, name, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{name} needs at least {least} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


# SPURS

def _tone(t, v, frequency):
    """Complex amplitude of one tone in a uniformly sampled record, Blackman window."""
    window = np.blackman(t.size)
    return 2 * np.sum(window * v * np.exp(-2j * np.pi * frequency * t)) / np.sum(window)


def spur_dbc(t, v, carrier_hz, spur_hz):
    """Level of a spur against the carrier, in dBc, from a sampled waveform.

    The record is resampled onto a uniform grid, so it may come from a simulator
    with a variable step. It must hold many cycles of both the carrier and the
    spur's offset from it.
    """
    t = finite_array(t, "time", 16)
    v = finite_array(v, "waveform", 16)
    if t.size != v.size:
        raise ValueError("time and waveform differ in length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    if not (carrier_hz > 0 and spur_hz > 0 and math.isfinite(carrier_hz + spur_hz)):
        raise ValueError("carrier and spur frequencies must be positive")
    span = t[-1] - t[0]
    if span * abs(carrier_hz - spur_hz) < 8:
        raise ValueError("the record is too short to part the spur from the carrier")
    grid = np.linspace(t[0], t[-1], t.size)
    uniform = np.interp(grid, t, v)
    uniform = uniform - uniform.mean()
    carrier = abs(_tone(grid, uniform, carrier_hz))
    spur = abs(_tone(grid, uniform, spur_hz))
    if carrier == 0:
        raise ValueError("no carrier in the record")
    return 20 * math.log10(max(spur, 1e-300) / carrier)


def spur_dbc_from_edges(edges_s, offset_hz):
    """Level of the phase-modulation spur at one offset, in dBc, from rising-edge times.

    A phase deviation of beta radians peak at the offset gives two spurs of
    20 log10(beta/2) dBc each.
    """
    edges = finite_array(edges_s, "edge times", 16)
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must increase")
    if not (offset_hz > 0 and math.isfinite(offset_hz)):
        raise ValueError("the offset must be positive")
    count = np.arange(edges.size)
    slope, intercept = np.polyfit(count, edges, 1)
    error = edges - (intercept + slope * count)
    if (edges[-1] - edges[0]) * offset_hz < 4:
        raise ValueError("the record holds fewer than four periods of the offset")
    beta = 2 * np.pi / slope * abs(_tone(edges, error, offset_hz))
    return 20 * math.log10(max(beta / 2, 1e-300))


# JITTER

def integrate_jitter(offsets_hz, l_dbc, carrier_hz, band=JITTER_BAND_HZ):
    """RMS jitter in seconds of a single-sideband phase-noise profile over a band.

    The profile is taken as straight between points on a log-log scale, and held
    at its end values outside them.
    """
    f = finite_array(offsets_hz, "offsets", 2)
    level = finite_array(l_dbc, "phase noise", 2)
    if f.size != level.size:
        raise ValueError("offsets and phase noise differ in length")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("offsets must be positive and increasing")
    low, high = band
    if not (0 < low < high and carrier_hz > 0):
        raise ValueError("the band and the carrier must be positive")

    log_f = np.log10(f)
    points = np.unique(np.concatenate([[low, high], f[(f > low) & (f < high)]]))
    dbc = np.interp(np.log10(points), log_f, level)
    density = 10 ** (dbc / 10)
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], density[:-1], density[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(2 * total) / (2 * math.pi * carrier_hz)


def time_error_psd(samples_s, rate_hz, segment=2**15):
    """One-sided PSD (s^2/Hz) of a time-error record, Welch's method with Hann windows
    overlapping by half."""
    x = finite_array(samples_s, "time error", 2)
    if not rate_hz > 0:
        raise ValueError("the sample rate must be positive")
    if x.size < segment:
        raise ValueError(f"{x.size} samples, a segment needs {segment}")
    window = np.hanning(segment)
    scale = 1.0 / (rate_hz * np.sum(window**2))
    hop = segment // 2
    spectra = []
    for start in range(0, x.size - segment + 1, hop):
        piece = x[start:start + segment]
        piece = piece - piece.mean()
        spectra.append(np.abs(np.fft.rfft(piece * window)) ** 2 * scale)
    psd = np.mean(spectra, axis=0)
    psd[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1.0 / rate_hz), psd


def integrate_psd(f_hz, psd, band=JITTER_BAND_HZ):
    """RMS of a one-sided PSD over a band, by the sum of its bins."""
    f = finite_array(f_hz, "frequencies", 2)
    density = finite_array(psd, "PSD", 2)
    if f.size != density.size:
        raise ValueError("frequencies and PSD differ in length")
    low, high = band
    inside = (f >= low) & (f <= high)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two bins fall inside the band")
    return math.sqrt(np.sum(density[inside]) * (f[1] - f[0]))


# SUPPLY

def pushing_hz_per_v(vdd_v, frequency_hz):
    """Least-squares slope of DCO frequency against supply."""
    vdd = finite_array(vdd_v, "supply values", 2)
    frequency = finite_array(frequency_hz, "frequencies", 2)
    if vdd.size != frequency.size:
        raise ValueError("supply values and frequencies differ in length")
    if np.ptp(vdd) == 0:
        raise ValueError("the supply values are all equal")
    return float(np.polyfit(vdd, frequency, 1)[0])


def peak_to_peak(values):
    array = finite_array(values, "values", 1)
    return float(array.max() - array.min())


def worst_over(frequencies_hz, values):
    """Largest value and the frequency where it occurs."""
    frequency = finite_array(frequencies_hz, "frequencies", 1)
    value = finite_array(values, "values", 1)
    if frequency.size != value.size:
        raise ValueError("frequencies and values differ in length")
    index = int(np.argmax(value))
    return float(value[index]), float(frequency[index])


def folded_peak_to_peak(t_s, values, period_s, bins=64):
    """Peak-to-peak of a record averaged over the phase of a periodic disturbance.

    Whatever is not locked to the period averages out, so the result is the
    deterministic part. Every bin must hold a sample.
    """
    t = finite_array(t_s, "times", bins)
    value = finite_array(values, "values", bins)
    if t.size != value.size:
        raise ValueError("times and values differ in length")
    if not (period_s > 0 and math.isfinite(period_s)):
        raise ValueError("the period must be positive")
    index = np.floor((t / period_s % 1.0) * bins).astype(int) % bins
    counts = np.bincount(index, minlength=bins)
    if np.any(counts == 0):
        raise ValueError("a phase bin holds no sample")
    means = np.bincount(index, weights=value, minlength=bins) / counts
    return float(means.max() - means.min())
