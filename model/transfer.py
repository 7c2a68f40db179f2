import math

import numpy as np

LATENCY_CYCLES = 3
WORD_FRACTION_BITS = 8
INTEGRATOR_FRACTION_BITS = 16


def loop_gain(f_hz, alpha, rho, f_ref_hz, latency=LATENCY_CYCLES, integral_delay=0):
    """L(z) = (alpha + rho z^-d z/(z-1)) z^-latency/(z-1) on the unit circle.

    latency is the number of reference edges from a measurement to the fine
    lines, and d the further edges that the integral path takes.
    """
    z = np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) / f_ref_hz)
    return (alpha + rho * z**-integral_delay * z / (z - 1)) * z**-latency / (z - 1)


def closed_loop(f_hz, alpha, rho, f_ref_hz, latency=LATENCY_CYCLES, integral_delay=0):
    """Reference to output phase, L/(1 + L)."""
    gain = loop_gain(f_hz, alpha, rho, f_ref_hz, latency, integral_delay)
    return gain / (1 + gain)


def error_transfer(f_hz, alpha, rho, f_ref_hz, latency=LATENCY_CYCLES, integral_delay=0):
    """DCO to output phase, 1/(1 + L)."""
    return 1 / (1 + loop_gain(f_hz, alpha, rho, f_ref_hz, latency, integral_delay))


def bandwidth_and_peaking(alpha, rho, f_ref_hz, latency=LATENCY_CYCLES, integral_delay=0, points=20000):
    """-3 dB frequency of the closed loop and its peak in dB.

    Raises when the loop is unstable or never falls 3 dB below Nyquist.
    """
    if not (alpha > 0 and rho >= 0 and math.isfinite(alpha + rho)):
        raise ValueError(f"gains {alpha}, {rho} do not make a loop")
    f = np.geomspace(f_ref_hz * 1e-5, f_ref_hz / 2, points)
    magnitude = np.abs(closed_loop(f, alpha, rho, f_ref_hz, latency, integral_delay))
    if not stable(alpha, rho, latency, integral_delay):
        raise ValueError(f"the loop with gains {alpha}, {rho} and {latency} cycles of latency is unstable")
    below = np.nonzero(magnitude < 10 ** (-3 / 20))[0]
    if below.size == 0:
        raise ValueError("the closed loop never falls 3 dB")
    i = below[0]
    # interpolate the crossing in log frequency
    level = -3.0
    db = 20 * np.log10(magnitude[i - 1:i + 1])
    fraction = (level - db[0]) / (db[1] - db[0])
    bandwidth = math.exp(math.log(f[i - 1]) + fraction * (math.log(f[i]) - math.log(f[i - 1])))
    return bandwidth, float(20 * np.log10(magnitude.max()))


def stable(alpha, rho, latency=LATENCY_CYCLES, integral_delay=0):
    """Every closed-loop pole inside the unit circle.

    1 + L = 0 multiplied by z^(latency+d) (z-1)^2 is
    z^(latency+d) (z-1)^2 + alpha z^d (z-1) + rho z = 0.
    """
    order = latency + integral_delay
    poly = np.polymul(np.r_[1.0, np.zeros(order)], np.polymul([1.0, -1.0], [1.0, -1.0]))
    proportional = np.polymul(np.r_[alpha, np.zeros(integral_delay)], [1.0, -1.0])
    poly = np.polyadd(poly, proportional)
    poly = np.polyadd(poly, [rho, 0.0])
    return bool(np.all(np.abs(np.roots(poly)) < 1))


def gains(norm, kp, ki, fine_step_hz, tdc_step_s, f0_hz, f_ref_hz):
    """alpha and rho, in fraction of the phase error a reference cycle, from register gains.

    kp and ki are (mantissa, shift). One code of error moves the fine word by
    norm kp / 2^shift word LSBs (8 fractional bits) and the integrator by
    norm ki / 2^shift integrator LSBs (16 fractional bits).
    """
    units_proportional = norm * kp[0] / 2 ** kp[1] / 2**WORD_FRACTION_BITS
    units_integral = norm * ki[0] / 2 ** ki[1] / 2**INTEGRATOR_FRACTION_BITS
    seconds_per_unit = fine_step_hz / f0_hz / f_ref_hz
    return units_proportional * seconds_per_unit / tdc_step_s, units_integral * seconds_per_unit / tdc_step_s


def continuous_type2(f_hz, natural_hz, damping):
    """Closed loop of a continuous type-II loop, for checking the discrete one."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    wn = 2 * np.pi * natural_hz
    return (2 * damping * wn * s + wn**2) / (s**2 + 2 * damping * wn * s + wn**2)
