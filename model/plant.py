import math

import numpy as np

FINE_UNITS = 63
COARSE_CODES = 64
TDC_STAGES = 40
# The retimer's first stage keeps its value through reset, so it passes one edge
# about two DCO cycles after a release (the divider note).
FALSE_EDGE_CYCLES = 2
# The first true ckr edge rises 40.0 DCO cycles after the release at tt (39.9 at ff,
# 41.0 at ss), and divider.latency_ps runs from the falling tank crossing that
# launches an edge, about one cycle. The launching crossing is therefore taken
# 38.5 cycles after the DCO's first rising edge after the release.
LAUNCH_CYCLES = 38.5


class ParameterError(ValueError):
    pass


def require(table, *keys):
    """The value under a chain of keys, raising on a missing key or a non-finite number."""
    value = table
    path = []
    for key in keys:
        path.append(str(key))
        if not isinstance(value, dict) or key not in value:
            raise ParameterError(f"parameter {'.'.join(path)} is missing")
        value = value[key]
    for number in np.ravel(np.asarray(value, dtype=object)):
        if isinstance(number, (int, float)) and not math.isfinite(number):
            raise ParameterError(f"parameter {'.'.join(path)} is not finite")
    return value


def number_list(table, *keys, length=None):
    values = np.asarray(require(table, *keys), dtype=float)
    name = ".".join(keys)
    if values.ndim != 1 or values.size == 0:
        raise ParameterError(f"parameter {name} must be a non-empty list")
    if length is not None and values.size != length:
        raise ParameterError(f"parameter {name} has {values.size} entries, expected {length}")
    if not np.all(np.isfinite(values)):
        raise ParameterError(f"parameter {name} holds a value that is not finite")
    return values


# DCO CODE TABLE

def lock_phase_ps(parameters, target=8):
    """The skew that the integral path holds, the transition between the target code and
    the next (its error is taken in half codes), and one TDC step (the mean bin), in ps."""
    edges = number_list(parameters, "tdc", "edges_ps", length=TDC_STAGES)
    if np.any(np.diff(edges) <= 0):
        raise ParameterError("tdc.edges_ps must be ascending")
    if not 1 <= target < TDC_STAGES - 1:
        raise ParameterError(f"target code {target} leaves no transition above it")
    return float(edges[target]), float(np.mean(np.diff(edges)))


class CodeTable:
    """DCO frequency for every coarse and fine code.

    Between the measured coarse codes 1/f^2 is interpolated linearly, because the
    tank capacitance is close to linear in the coarse code. Inside a band the
    frequency is linear from fine 0 to fine 63, except in the lock band, where it
    runs through the measured fine codes and continues beyond them with their
    mean slope.
    """

    def __init__(self, dco):
        coarse = number_list(dco, "coarse")
        f_fine0 = number_list(dco, "f_fine0_hz", length=coarse.size)
        f_fine63 = number_list(dco, "f_fine63_hz", length=coarse.size)
        if np.any(np.diff(coarse) <= 0):
            raise ParameterError("dco.coarse must be ascending")
        if coarse[0] < 0 or coarse[-1] > COARSE_CODES - 1:
            raise ParameterError("dco.coarse must lie within 0 to 63")
        if np.any(f_fine0 <= 0) or np.any(f_fine63 <= 0):
            raise ParameterError("a DCO frequency is not positive")

        # bands outside the measured codes are left unknown, and using one raises
        codes = np.arange(COARSE_CODES)
        low_end = np.interp(codes, coarse, f_fine0**-2.0) ** -0.5
        high_end = np.interp(codes, coarse, f_fine63**-2.0) ** -0.5
        outside = (codes < coarse[0]) | (codes > coarse[-1])
        low_end[outside] = high_end[outside] = np.nan
        units = np.arange(FINE_UNITS + 1)
        self.table = low_end[:, None] + (high_end - low_end)[:, None] * units[None, :] / FINE_UNITS

        lock = int(require(dco, "lock_coarse"))
        if not 0 <= lock < COARSE_CODES:
            raise ParameterError(f"dco.lock_coarse {lock} is outside the bank")
        fine = number_list(dco, "fine")
        f_lock = number_list(dco, "f_lock_band_hz", length=fine.size)
        self.fine_step_hz = float(require(dco, "fine_step_hz"))
        if np.any(np.diff(fine) <= 0):
            raise ParameterError("dco.fine must be ascending")
        if fine.size == 1:
            slope = -abs(self.fine_step_hz)
        else:
            slope = (f_lock[-1] - f_lock[0]) / (fine[-1] - fine[0])
        band = np.interp(units, fine, f_lock)
        band = np.where(units < fine[0], f_lock[0] + slope * (units - fine[0]), band)
        band = np.where(units > fine[-1], f_lock[-1] + slope * (units - fine[-1]), band)
        self.table[lock] = band
        self.lock_coarse = lock

    def frequency(self, coarse, fine_units):
        frequency = self.table[coarse, fine_units]
        if not math.isfinite(frequency):
            raise ValueError(f"coarse band {coarse} was not measured")
        return frequency

    def local_step_hz(self, coarse, fine_units, span=1):
        """Mean frequency drop for one more fine unit over the 2 span - 1 units around a
        code (span 1 is the one unit above it)."""
        width = 2 * span - 1
        if span < 1 or width > FINE_UNITS:
            raise ValueError(f"a span of {span} does not fit the fine range")
        low = max(0, min(fine_units - span + 1, FINE_UNITS - width))
        return (self.table[coarse, low] - self.table[coarse, low + width]) / width


# SUPPLY RIPPLE

class Ripple:
    """Sinusoidal ripple on vdd, in volts."""

    def __init__(self, amplitude_v, frequency_hz, phase_rad=0.0):
        if not (math.isfinite(amplitude_v) and math.isfinite(frequency_hz) and frequency_hz > 0):
            raise ValueError("ripple needs a finite amplitude and a positive frequency")
        self.amplitude = amplitude_v
        self.frequency = frequency_hz
        self.omega = 2 * math.pi * frequency_hz
        self.phase = phase_rad

    def volts(self, t):
        return self.amplitude * math.sin(self.omega * t + self.phase)

    def integral(self, t0, t1):
        """Integral of the ripple from t0 to t1, in volt seconds."""
        return self.amplitude / self.omega * (math.cos(self.omega * t0 + self.phase)
                                              - math.cos(self.omega * t1 + self.phase))


def rail_transfer(supply, frequency_hz):
    """vdd_dco over vdd at one ripple frequency, as a complex gain.

    The table comes from an AC run of the bandgap and regulator with the DCO as their
    load. Gain in dB and phase are interpolated in log frequency, and the table must
    span the ripple.
    """
    f = number_list(supply, "rail_transfer", "f_hz")
    gain = number_list(supply, "rail_transfer", "gain", length=f.size)
    phase = number_list(supply, "rail_transfer", "phase_deg", length=f.size)
    if np.any(np.diff(f) <= 0) or f[0] <= 0 or np.any(gain <= 0):
        raise ParameterError("supply.rail_transfer needs ascending positive frequencies and positive gains")
    if not f[0] <= frequency_hz <= f[-1]:
        raise ParameterError(f"supply.rail_transfer does not reach {frequency_hz:.4g} Hz")
    at = math.log(frequency_hz)
    decibels = np.interp(at, np.log(f), 20 * np.log10(gain))
    degrees = np.interp(at, np.log(f), np.unwrap(np.radians(phase)))
    return 10 ** (decibels / 20) * complex(math.cos(degrees), math.sin(degrees))


def direct_pushing(supply, frequency_hz):
    """DCO frequency over vdd ripple by every path but vdd_dco, in Hz/V as a complex gain.

    One pole: the fast share at high frequency, the settled share at low frequency,

        K(f) = K_settled + (K_fast - K_settled) j 2 pi f tau / (1 + j 2 pi f tau)
    """
    settled = float(require(supply, "dco_pushing_direct_hz_per_v"))
    fast = float(require(supply, "dco_pushing_direct_fast_hz_per_v"))
    tau = float(require(supply, "dco_pushing_direct_tau_s"))
    if tau <= 0:
        raise ParameterError("supply.dco_pushing_direct_tau_s must be positive")
    s = 2j * math.pi * frequency_hz * tau
    return settled + (fast - settled) * s / (1 + s)


def pushing_on_vdd(supply, frequency_hz):
    """DCO frequency over vdd ripple at one frequency, in Hz/V as a complex gain:

        K(f) = K_direct(f) + K_rail H_rail(f)

    with K_rail the tank's pushing on vdd_dco and H_rail the rail's transfer from vdd."""
    rail = float(require(supply, "dco_pushing_rail_hz_per_v"))
    return direct_pushing(supply, frequency_hz) + rail * rail_transfer(supply, frequency_hz)


# PLANT

class Plant:
    """DCO, divider, retimer and TDC around the logic, one call per reference period.

    Times are in seconds from the first reference edge. The DCO phase is counted in
    cycles, its rising edges fall where the phase crosses a whole number and its
    falling ones half a cycle later.
    """

    def __init__(self, parameters, start_phase_s=0.0, band_offset_hz=0.0, seed=1, *,
                 ripple=None, tdc_noise_s=0.0, dco_noise_cycles=0.0, samples_per_period=0,
                 toggle_delay_s=0.3e-9, tdc_dither=False):
        self.f_ref = float(require(parameters, "f_ref_hz"))
        self.divide = int(require(parameters, "divide"))
        if self.f_ref <= 0 or self.divide < 1:
            raise ParameterError("f_ref_hz and divide must be positive")
        self.table = CodeTable(require(parameters, "dco"))

        self.edges_s = number_list(parameters, "tdc", "edges_ps", length=TDC_STAGES) * 1e-12
        if np.any(np.diff(self.edges_s) <= 0):
            raise ParameterError("tdc.edges_ps must be ascending")
        self.latency = float(require(parameters, "divider", "latency_ps")) * 1e-12

        # the supply sensitivities are read only when a ripple needs them
        self.buffer_s_per_v = self.tdc_s_per_v = self.ref_buffer_s_per_v = 0.0
        self.ripple = self.frequency_ripple = None
        if ripple is not None:
            self.set_ripple(parameters, ripple)

        self.band_offset = band_offset_hz
        self.tdc_noise = tdc_noise_s
        # uniform over one mean bin, added to the reference path and not taken off again
        self.tdc_dither = tdc_dither
        self.mean_bin = (self.edges_s[-1] - self.edges_s[0]) / (TDC_STAGES - 1)
        self.dco_noise = dco_noise_cycles
        self.random = np.random.default_rng(seed)
        self.samples_per_period = samples_per_period
        # In lock ckr rises within picoseconds of clk_ref. The logic's flops on clk_ref
        # change a clock-to-output delay after the edge, so the count handed to the
        # logic takes ckr edges up to then with the period before.
        self.toggle_delay = toggle_delay_s
        self.counted = 0

        self.f_target = self.divide * self.f_ref
        self.period = 1.0 / self.f_ref
        self.edge = 0.0
        self.frequency = self.f_target
        self.phase = -start_phase_s * self.f_target

        self.divider_start = None        # DCO edge that began the count, None while held
        self.next_count = None           # DCO phase of the crossing that launches the next ckr edge
        self.pending = []                # ckr edges not yet passed to the logic
        self.last_ckr = None
        self.code = TDC_STAGES
        self.skew = None                 # ckr less reference at the last measurement
        self.samples = []                # (time, clk_out time error) when samples_per_period > 0

    def set_ripple(self, parameters, ripple):
        """Ripple on vdd from now on, with the corner's supply sensitivities."""
        supply = require(parameters, "supply")
        pushing = pushing_on_vdd(supply, ripple.frequency)
        # the DCO's frequency deviation, in Hz
        self.frequency_ripple = Ripple(ripple.amplitude * abs(pushing), ripple.frequency,
                                       ripple.phase + math.atan2(pushing.imag, pushing.real))
        self.buffer_s_per_v = float(require(supply, "buffer_ps_per_mv")) * 1e-9
        self.tdc_s_per_v = float(require(supply, "tdc_ps_per_mv")) * 1e-9
        self.ref_buffer_s_per_v = float(require(supply, "ref_buffer_ps_per_mv")) * 1e-9
        self.ripple = ripple

    # DCO phase

    def _phase_at(self, t, t0, phase0, frequency):
        phase = phase0 + frequency * (t - t0)
        if self.frequency_ripple is not None:
            phase += self.frequency_ripple.integral(t0, t)
        return phase

    def _time_of(self, cycle, t0, phase0, frequency):
        t = t0 + (cycle - phase0) / frequency
        if self.ripple is None:
            return t
        for _ in range(4):
            slope = frequency + self.frequency_ripple.volts(t)
            t -= (self._phase_at(t, t0, phase0, frequency) - cycle) / slope
        return t

    def _vdd(self, t):
        return 0.0 if self.ripple is None else self.ripple.volts(t)

    def time_error(self, t, phase):
        """clk_out's edge time less the ideal one, dco_buffer's delay included.

        Positive is late. The ideal clock runs at divide times the reference
        frequency from the first reference edge.
        """
        return (self.f_target * t - phase) / self.f_target + self.buffer_s_per_v * self._vdd(t)

    # Divider and retimer

    def _run(self, t0, t1, frequency, div_rst):
        """Advance the DCO from t0 to t1 and return the ckr edges in (t0, t1]."""
        phase0 = self.phase
        if div_rst:
            self.divider_start = None
            self.next_count = None
            self.pending = [edge for edge in self.pending if edge <= t0]
        elif self.divider_start is None:
            start = math.floor(phase0) + 1
            self.divider_start = start
            self.next_count = start + LAUNCH_CYCLES
            false_edge = self._time_of(start + FALSE_EDGE_CYCLES, t0, phase0, frequency)
            self.pending.append(false_edge)

        if self.divider_start is not None:
            # launched a little beyond t1 too, so that the count handed to the logic is whole
            phase1 = self._phase_at(t1 + self.toggle_delay, t0, phase0, frequency)
            while self.next_count <= phase1:
                self.pending.append(self._time_of(self.next_count, t0, phase0, frequency) + self.latency)
                self.next_count += self.divide

        if self.samples_per_period:
            for index in range(self.samples_per_period):
                t = t0 + (t1 - t0) * index / self.samples_per_period
                self.samples.append((t, self.time_error(t, self._phase_at(t, t0, phase0, frequency))))

        self.phase = self._phase_at(t1, t0, phase0, frequency)
        self.pending.sort()
        passed = [edge for edge in self.pending if edge <= t1]
        self.pending = [edge for edge in self.pending if edge > t1]
        return passed

    # TDC

    def _phase_code(self, t_ref, ckr_before, ckr_after):
        """Code of the ckr edge nearest the reference edge, with the measured bins."""
        reference = t_ref + self.ref_buffer_s_per_v * self._vdd(t_ref)
        candidates = [edge for edge in (ckr_before, ckr_after) if edge is not None]
        if not candidates:
            self.skew = None
            return TDC_STAGES
        ckr = min(candidates, key=lambda edge: abs(edge - reference))
        if abs(ckr - reference) > self.period / 2:
            self.skew = None
            return TDC_STAGES
        skew = ckr - reference
        self.skew = skew
        if self.tdc_noise:
            skew += self.tdc_noise * self.random.standard_normal()
        if self.tdc_dither:
            skew += self.mean_bin * (self.random.random() - 0.5)
        shift = self.tdc_s_per_v * self._vdd(t_ref)
        return int(np.searchsorted(self.edges_s + shift, skew, side="right"))

    def _period_code(self, frequency):
        return int(np.searchsorted(self.edges_s, 1.0 / frequency, side="right"))

    # Reference period

    def dco_frequency(self, coarse, fine_units):
        if not (0 <= coarse < COARSE_CODES and 0 <= fine_units <= FINE_UNITS):
            raise ValueError(f"codes {coarse}, {fine_units} are outside the banks")
        frequency = self.table.frequency(coarse, fine_units) + self.band_offset
        if self.dco_noise:
            frequency += self.dco_noise * self.random.standard_normal() / self.period
        return frequency

    def step(self, outputs):
        """Apply the logic's outputs for one reference period.

        Returns the code that the TDC register holds at the next reference edge
        (measured at this one) and the ckr rising edges inside the period.
        """
        t0 = self.edge
        t1 = t0 + self.period
        frequency = self.dco_frequency(int(outputs.coarse), int(outputs.fine_units))
        # the pushing term of the ripple is added inside _phase_at
        self.frequency = frequency
        ckr_before = self.last_ckr
        edges = self._run(t0, t1, frequency, bool(outputs.div_rst))

        if outputs.tdc_mode:
            if edges:
                self.code = self._period_code(frequency)
            self.skew = None
        else:
            upcoming = edges + self.pending
            ckr_after = upcoming[0] if upcoming else None
            self.code = self._phase_code(t0, ckr_before, ckr_after)

        if edges:
            self.last_ckr = edges[-1]
        self.edge = t1
        self._count(t0, t1, edges)
        return self.code, edges

    def _count(self, t0, t1, edges):
        """ckr edges from t0 to t1, each end moved by the logic's clock-to-output delay."""
        self.counted = (sum(1 for edge in edges if edge > t0 + self.toggle_delay)
                        + sum(1 for edge in self.pending if edge <= t1 + self.toggle_delay))

    def stop_reference(self, duration_s, phase_s=0.0, f_ref_hz=None):
        """No reference edge for duration_s from the coming edge, which moves by phase_s.

        The DCO keeps its last codes and the divider keeps counting. The TDC register
        is not clocked, so it keeps its code. Returns that code and the ckr edges up
        to the edge where the reference resumes, at f_ref_hz if given.
        """
        if duration_s < 0 or not math.isfinite(duration_s + phase_s):
            raise ValueError("the reference stop needs a finite, non-negative duration")
        t0 = self.edge
        t1 = t0 + duration_s + phase_s
        held = self.divider_start is None
        edges = self._run(t0, t1, self.frequency, held)
        if edges:
            self.last_ckr = edges[-1]
        self._count(t0, t1, edges)
        if f_ref_hz is not None:
            self.f_ref = f_ref_hz
            self.period = 1.0 / f_ref_hz
        self.edge = t1
        return self.code, edges
