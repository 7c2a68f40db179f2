import math

import numpy as np

from deltank.spectrum import JITTER_BAND_HZ
from model import transfer
from model.plant import ParameterError, require

# DCO PHASE NOISE

def _density(noise, key):
    value = np.asarray(require(noise, key), dtype=float)
    if value.size == 0 or not np.all(np.isfinite(value)) or np.any(value < 0):
        raise ParameterError(f"noise.{key} must hold finite, non-negative densities")
    return float(np.mean(value))


def dco_sources(noise):
    """Device noise at the tank, as (name, density at 1 MHz, white density, common) in A^2/Hz.

    Each core device feeds its own side of the tank with its own noise. The bias
    noise reaches both devices through the mirror ratio, in common mode.
    """
    ratio = float(require(noise, "bias_mirror_ratio"))
    if not (math.isfinite(ratio) and ratio > 0):
        raise ParameterError("noise.bias_mirror_ratio must be positive")
    return [
        ("pair", _density(noise, "pair_a2_per_hz_1mhz"), _density(noise, "pair_white_a2_per_hz"), False),
        ("bias", _density(noise, "bias_a2_per_hz_1mhz") * ratio**2, _density(noise, "bias_white_a2_per_hz") * ratio**2, True),
    ]


def dco_phase_noise_dbc(noise, offset_hz=1e6):
    """Single-sideband phase noise of the DCO at 1 MHz from the ISF and the device noise.

    Hajimiri's L = Gamma^2 (i^2/df) / (2 q_max^2 (2 pi df)^2) for each source, with
    the ISF measured on one side of the tank and given as Gamma/q_max in rad/C.
    A core device's white noise meets the ISF's rms and its flicker part at the
    offset (the 1 MHz density less the white floor) the ISF's dc value, once for
    each device. The bias noise drives both sides at once, so it meets only the
    even part of the two sides' ISF, of which the dc value (twice one side's) is
    measured and the second harmonic is not. Returns the sum in dBc/Hz and each
    source's share.
    """
    if offset_hz != 1e6:
        raise ValueError("the device densities are given at 1 MHz only")
    isf_rms = float(require(noise, "isf_rms_rad_per_c"))
    isf_dc = float(require(noise, "isf_dc_rad_per_c"))
    if not (isf_rms > 0 and math.isfinite(isf_dc)):
        raise ParameterError("noise.isf_rms_rad_per_c must be positive and isf_dc_rad_per_c finite")
    omega = 2 * math.pi * offset_hz
    shares = {}
    for name, at_offset, white, common in dco_sources(noise):
        white = min(white, at_offset)
        if common:
            shares[name] = (2 * isf_dc) ** 2 * at_offset / (2 * omega**2)
        else:
            shares[name] = 2 * (isf_rms**2 * white + isf_dc**2 * (at_offset - white)) / (2 * omega**2)
    total = sum(shares.values())
    if total <= 0:
        raise ParameterError("the DCO noise sources add up to nothing")
    return 10 * math.log10(total), {name: 10 * math.log10(share) if share > 0 else -math.inf
                                    for name, share in shares.items()}


def white_fm_cycles(l_dbc, offset_hz, f_ref_hz):
    """RMS DCO phase step over one reference period, in cycles, for a 1/f^2 profile
    that reads l_dbc at offset_hz."""
    return math.sqrt(10 ** (l_dbc / 10) * offset_hz**2 / f_ref_hz)


def timing_noise_s(noise):
    """RSS of the time jitter that every TDC measurement carries (TDC and reference
    buffer), from the *_jitter_rms_s entries."""
    names = sorted(key for key in noise if key.endswith("_jitter_rms_s"))
    if not names:
        raise ParameterError("noise holds no *_jitter_rms_s timing source")
    values = [float(noise[key]) for key in names]
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise ParameterError("a timing noise entry is not a finite, non-negative number")
    return math.sqrt(sum(value**2 for value in values)), names


# LINEAR ESTIMATES

def _band_grid(f_ref_hz, band=JITTER_BAND_HZ, points=4000):
    low, high = band
    return np.geomspace(low, min(high, f_ref_hz / 2), points)


def _integrate(f, density):
    return float(np.sqrt(np.trapezoid(density, f)))


def sigma_delta_jitter_s(alpha, rho, fine_step_hz, f0_hz, f_ref_hz, band=JITTER_BAND_HZ, **shape):
    """Jitter from the first-order modulator's quantisation, through the loop.

    Its error (1/12 of a unit squared, white with the dither bit) is shaped by
    (1 - z^-1) in frequency, and the DCO integrates it back to a white time error
    of fine_step T_ref / (f0 sqrt 12), which the loop then sees as DCO noise.
    """
    sigma = fine_step_hz / f0_hz / f_ref_hz / math.sqrt(12)
    f = _band_grid(f_ref_hz, band)
    error = np.abs(transfer.error_transfer(f, alpha, rho, f_ref_hz, **shape)) ** 2
    return _integrate(f, 2 * sigma**2 / f_ref_hz * error)


def timing_jitter_s(sigma_s, alpha, rho, f_ref_hz, band=JITTER_BAND_HZ, **shape):
    """Jitter from white time noise on every TDC measurement, through the closed loop."""
    f = _band_grid(f_ref_hz, band)
    closed = np.abs(transfer.closed_loop(f, alpha, rho, f_ref_hz, **shape)) ** 2
    return _integrate(f, 2 * sigma_s**2 / f_ref_hz * closed)


def dco_jitter_s(l_dbc, offset_hz, f0_hz, alpha, rho, f_ref_hz, band=JITTER_BAND_HZ, **shape):
    """Jitter from a 1/f^2 DCO profile, through the loop's error transfer.

    shape, here and above, passes the latency and integral delay to the loop.
    """
    f = _band_grid(f_ref_hz, band)
    profile = 10 ** (l_dbc / 10) * (offset_hz / f) ** 2
    error = np.abs(transfer.error_transfer(f, alpha, rho, f_ref_hz, **shape)) ** 2
    return _integrate(f, 2 * profile * error) / (2 * math.pi * f0_hz)
