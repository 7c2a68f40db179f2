import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))

import dco  # noqa: E402
import dco_loads  # noqa: E402
import loop_lock  # noqa: E402
from deltank import measure  # noqa: E402

F_TARGET = 3.84e9
T_DCO = 1.0 / F_TARGET
F_REF = 120e6
DIVIDE = 32
STEPS = {"fine": T_DCO / 200, "loop": T_DCO / 25}
FINE_UNITS = 63
COARSE_BITS = 6
TDC_STAGES = 40
TDC_TARGET = 8
BAND_CODES = [0, 16, 32, 48, 63]
# The DCO deck runs at 50 steps a cycle with the trapezoidal warping taken out of
# every frequency. FIT_DCO_STEPS=200 repeats it at the step of the DCO bench.
DCO_STEPS = int(os.environ.get("FIT_DCO_STEPS", 50))

# DCO schedule (ns)
# The amplitude loop brings the swing down from its start in about 25 ns.
START_NS = 30.0
LOOP_WARM_UP_NS = 30.0
END_NS = 0.84
CARRY_NS = 1.0
JUMP_NS = 2.0
FINE_NS = 1.04              # four periods, the last two measured
HOLD_NS = 2.0
# A coarse bit that turns off refills its plates through the bias resistors with an
# RC near 5 ns, and the tank reads slow until they settle. Band ends after a bit
# turns off wait 15 ns. The lock band sets the loop gain and waits 35 ns, when the
# tank still rises by 0.09 MHz/ns at tt and 0.4 at ss, which the sweep's order and
# drift fit take out.
PLATE_NS = 15.0
LOCK_PLATE_NS = 35.0
JUMP_WINDOW_PERIODS = 4
SWEEP_LINES = 8             # codes base .. base + 8 in the lock band
# The tank still drifts up by some 0.05 MHz/ns when the sweep starts, so the codes run
# in an order orthogonal to a linear and a quadratic drift, which then leaves the
# fine step's slope and is taken out of each code's frequency.
SWEEP_ORDER = (2, 3, 8, 7, 4, 1, 0, 5, 6)
SWEEP_BELOW = 4             # codes from 4 below the estimate to 4 above, hold at the estimate
HOLD_OFFSET = 4
LOOP_SWEEP = (-3, 5)        # fine codes around the preset, from floor(preset)
HOLD_PERIODS = 6

# impulse sensitivity
KICKS = 20
KICK_CHARGE = 5e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 3.0          # whole periods between kicks, plus 1/KICKS for the phase spread
KICK_SETTLE = 1.0           # periods after a kick left out of the phase fit
KICK_GUARD_NS = 2.0
# The kicks' mean (isf dc) is a few hundredths of their rms, and at 50 steps a cycle
# it read -6.1e10 rad/C against -1.2e9 at 200, so the kicks run in a deck of their
# own at T_DCO/200, from the operating point at the lock band and the hold code.
KICK_STEPS = 200
# The kick deck presets the amplitude loop at the level that the DCO deck read at the
# hold code, and the swing then settles within 8 ns of its start. The rail still
# falls by some 10 mV over the kicks, which the drift terms of the phase fit absorb.
KICK_START_NS = 10.0

# supply
# The vdd step comes first and the rail pulse after it, because the pulse upsets the
# amplitude loop for tens of ns. The pulse is a bench current drawn from vdd_dco
# while vdd holds, so the bandgap, bias_gen and the regulator's reference stay put
# and only the rail moves. Each window spans four periods, an even count because the
# divider loads odd and even cycles differently.
PUSH_V = 0.05
# the model's ripple runs from 100 kHz to 50 MHz
RAIL_F_LOW = 1e4
RAIL_F_HIGH = 1e9
RAIL_POINTS_PER_DECADE = 10
PUSH_BEFORE_NS = 3.0
PUSH_RAMP_NS = 0.1
# The share on vdd itself settles over some 40 ns at tt, through the amplitude loop,
# whose reference moves with vref. The windows run for 60 ns, because a 40 ns run left
# a third of it to extrapolate. The first nanosecond after the step holds the supply
# edge's coupling into the tank, far above the ripple band, and is left out.
PUSH_MEASURE_NS = 60.0
PUSH_SKIP_NS = 1.0
PUSH_WINDOW_PERIODS = 4
PUSH_TAU_NS = (0.5, 200.0)
PUSH_TAUS = 60
PUSH_FLAT_SHARE = 0.98      # residual of the pole against a plain step, above which the step serves
RAIL_PULSE_A = 1e-3         # about 15 mV of droop on the rail at tt
RAIL_BEFORE_NS = 3.0
RAIL_PULSE_NS = 15.0
RAIL_MEASURE_NS = 30.0
RAIL_LEAST_SPREAD_V = 0.5e-3
RAIL_OP_TOLERANCE = 0.05
TDC_STEP_MV = 10.0
BUFFER_STEP_MV = 10.0

# noise
NOISE_PHASES = 12
# The bias path rolls off below its white floor above a few GHz, so the sweep ends
# at the tank's frequency, where the pair's white noise is upconverted.
NOISE_TOP_HZ = 4e9

FINE_TDC_STEP = 7e-12       # the TDC bench's own step, within 0.2 ps of a 1 ps step on every bin
# The reference buffer's mean starts settled, so the sixth edge serves as well as
# the eighteenth of its bench, in a third of the run.
REF_EDGE = 6
REF_STOP_NS = 60


class FitError(RuntimeError):
    pass


# ENVIRONMENT

def corner_environment():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "vdd": "SIGNOFF_VDD",
             "corner": "SIGNOFF_CORNER", "temp": "SIGNOFF_TEMP"}
    found = {}
    for key, name in names.items():
        value = os.environ.get(name)
        if not value:
            raise FitError(f"{name} is not set")
        found[key] = value
    found["vdd"] = float(found["vdd"])
    found["temp"] = float(found["temp"])
    return found


def levels():
    files = [loop_lock.KIT_CELLS] + [ROOT / "circuits" / name for name in ("dco.sp", "divider.sp")]
    return "\n".join(f".include {path}" for path in files)


def run_batch(work, name, deck):
    cpu = loop_lock.run_ngspice(work, name, deck)
    print(f"{name}: {cpu:.1f} CPU s", file=sys.stderr, flush=True)
    return cpu


def log_value(work, name, key):
    text = (work / f"{name}.log").read_text(errors="replace")
    match = re.search(rf"^\s*{key}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise FitError(f"{name}.log has no {key}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise FitError(f"{key} in {name}.log is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{key} in {name}.log is not finite")
    return value


def subckt_line(netlist, cell, instance):
    """Parameters of one instance line of a cell in the corner's netlist."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif inside and words[0].lower() == instance:
            return line.split(";")[0].split()
    raise FitError(f"no {instance} in {cell}")


def device_parameters(words):
    return " ".join(word for word in words if "=" in word)


def device_width(words):
    for word in words:
        if word.startswith("w="):
            return float(word[2:])
    raise FitError(f"no width in {' '.join(words)}")


# DCO DECK

def line_pwl(levels_, times_ns, vdd):
    points = [(0.0, levels_[0])]
    for index in range(1, len(levels_)):
        if levels_[index] != levels_[index - 1]:
            t = times_ns[index] * 1e-9
            points.append((t, levels_[index - 1]))
            points.append((t + dco.EDGE_PS * 1e-12, levels_[index]))
    if len(points) == 1:
        return f"dc {vdd * levels_[0]:.4f}"
    return "pwl(" + " ".join(f"{t:.6g} {vdd * level:.4f}" for t, level in points) + ")"


def supply_pwl(vdd, step_at_ns):
    if step_at_ns is None:
        return f"dc {vdd:.4f}"
    t = step_at_ns * 1e-9
    return f"pwl(0 {vdd:.4f} {t:.6g} {vdd:.4f} {t + PUSH_RAMP_NS * 1e-9:.6g} {vdd + PUSH_V:.4f})"


def rail_pulse_pwl(pulse_at_ns):
    t, end = pulse_at_ns * 1e-9, (pulse_at_ns + RAIL_PULSE_NS) * 1e-9
    ramp = PUSH_RAMP_NS * 1e-9
    return f"pwl(0 0 {t:.6g} 0 {t + ramp:.6g} {RAIL_PULSE_A:.4g} {end:.6g} {RAIL_PULSE_A:.4g} {end + ramp:.6g} 0)"


def kick_signs(count):
    return [1 if k % 2 == 0 else -1 for k in range(count)]


def kick_pwl(times):
    peak = 2.0 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for t, sign in zip(times, kick_signs(len(times))):
        points.append(f"{t:.6g} 0 {t + KICK_WIDTH / 2:.6g} {sign * peak:.6g} {t + KICK_WIDTH:.6g} 0")
    return "pwl(" + " ".join(points) + ")"


def dco_drive(vdd, supply, release):
    """Supply, enable and divider reset, then the DCO with the top level's loads."""
    return [
        "* SUPPLY",
        f"vsupply supply 0 {supply}",
        f"ven en_drive 0 {vdd}",
        "xben en_drive 0 0 supply supply en sky130_fd_sc_hd__buf_1",
        f"vrst rst_drive 0 {release}",
        "xbrst rst_drive 0 0 supply supply div_rst sky130_fd_sc_hd__buf_1",
        "",
        "* DCO WITH THE TOP LEVEL'S LOADS",
        dco_loads.dco_with_loads(" ".join(f"c{b}" for b in range(COARSE_BITS)) + " "
                                 + " ".join(f"f{u}" for u in range(FINE_UNITS))),
    ]


def dco_deck(env, schedule, push_at_ns=None, kicks=(), amplitude=None, pulse_at_ns=None):
    """schedule: list of (start_ns, coarse_code, fine_line_levels) as driven by the sources.

    Each coarse and fine line has a dc source in series, which alter can set between
    parts of the run once the codes that follow are known. amplitude: the amplitude
    loop's output (V) to start from, else the mid-band preset. pulse_at_ns: start of
    the current pulse drawn from vdd_dco, if any.
    """
    vdd = env["vdd"]
    times = [start for start, _, _ in schedule]
    lines = [
        "fit dco codes",
        f".include {env['header']}",
        f".include {env['netlist']}",
        levels(),
        "",
        *dco_drive(vdd, supply_pwl(vdd, push_at_ns), f"pwl(0 {vdd} 1n {vdd} 1.05n 0)"),
        "xckr_logic ckr 0 0 supply supply ckr_logic sky130_fd_sc_hd__clkbuf_1",
        "",
        "* BANK CODES",
    ]
    # Coarse lines pass a kit buffer as in the top level. Fine lines drive the
    # bank's own inverters, as the logic does.
    for bit in range(COARSE_BITS):
        levels_ = [(coarse >> bit) & 1 for _, coarse, _ in schedule]
        lines.append(f"vc{bit} c{bit}_sweep 0 {line_pwl(levels_, times, vdd)}")
        lines.append(f"vlock{bit} c{bit}_drive c{bit}_sweep dc 0")
        lines.append(f"xbc{bit} c{bit}_drive 0 0 vdd_dco vdd_dco c{bit} sky130_fd_sc_hd__buf_1")
    for unit in range(FINE_UNITS):
        levels_ = [fine[unit] for _, _, fine in schedule]
        lines.append(f"vf{unit} f{unit}_sweep 0 {line_pwl(levels_, times, vdd)}")
        lines.append(f"vbase{unit} f{unit} f{unit}_sweep dc 0")
    if kicks:
        lines += ["", "* CHARGE KICKS", f"ikick 0 tank_p {kick_pwl(kicks)}"]
    if pulse_at_ns is not None:
        lines += ["", "* RAIL PULSE", f"irail vdd_dco 0 {rail_pulse_pwl(pulse_at_ns)}"]
    saved = ["v(tank_p)", "v(tank_n)", "v(ckr)", "v(xdiv.xretimer.xdco_flops.early_p)", "v(xdiv.xretimer.xdco_flops.early_n)",
             "v(xdco.xcore.gate_p)", "v(xdco.src_p)", "v(ibias_dco)", "v(vdd_dco)",
             f"v({dco_loads.AMPLITUDE_NODE})"]
    lines += [
        "",
        # A small split only, because a larger one drives tens of mA through the coil
        # series resistance and makes a long, stiff start.
        f".ic v(tank_p)={loop_lock.RAIL + 0.05:.4f} v(tank_n)={loop_lock.RAIL - 0.05:.4f}",
        dco_loads.amplitude_ic(level=amplitude),
        ".options method=trap klu",
        ".save " + " ".join(saved),
        ".end",
    ]
    return "\n".join(lines) + "\n", saved


DCO_VECTORS = ["tank_p", "tank_n", "ckr", "early_p", "early_n", "gate_p", "src_p", "ibias", "vdd_dco", "amp_out"]


class Pipe(dco.Simulator):
    """dco.Simulator that also stops on an ngspice error inside a command."""

    def command(self, *commands):
        start = self.log.tell()
        super().command(*commands)
        self.log.flush()
        text = (self.folder / "ngspice.log").read_text(errors="replace")[start:]
        # A stop condition ends the run with the same words as a failure, so those
        # words count only where no stop was met.
        paused = "condition met" in text
        for pattern in ("Error", "error:", "aborted", "interrupted", "too small"):
            if pattern in text and not (paused and pattern in ("interrupted", "Error")):
                raise FitError(f"ngspice reported '{pattern}' in {self.folder / 'ngspice.log'}")

    def waves(self, name, saved):
        path = self.folder / name
        path.unlink(missing_ok=True)
        self.command(f"wrdata {name} " + " ".join(saved))
        if not path.exists():
            raise FitError(f"no data written in {self.folder}")
        return measure.read_wrdata(path, DCO_VECTORS)


def thermometer(code):
    return [1 if line < code else 0 for line in range(FINE_UNITS)]


def relative_lines(offset, sweep_lines):
    """Fine levels that the sources give while alter holds the base lines."""
    return [1 if line < min(offset, sweep_lines) else 0 for line in range(FINE_UNITS)]


def code_changed(previous, code):
    return bool((previous[0] ^ code[0]) >> 3) or abs(previous[1] - code[1]) > 1


def frequency_windows(tank_times, tank_values, rail, start_s, stop_s, periods):
    """(start, stop, frequency, mean rail) over back-to-back windows of `periods` periods."""
    crossings = [t for t in dco.zero_crossings(tank_times, tank_values) if start_s < t <= stop_s]
    times = np.asarray(tank_times, dtype=float)
    windows = []
    for first in range(0, len(crossings) - 2 * periods, 2 * periods):
        a, b = crossings[first], crossings[first + 2 * periods]
        inside = (times >= a) & (times <= b)
        if np.count_nonzero(inside) < 2:
            raise FitError(f"no rail samples between {a * 1e9:.3f} and {b * 1e9:.3f} ns")
        mean_rail = np.trapezoid(np.asarray(rail)[inside], times[inside]) / (times[inside][-1] - times[inside][0])
        windows.append((a, b, periods / (b - a), float(mean_rail)))
    return windows


def rail_pushing(windows, pulse_at_s):
    """Pushing on vdd_dco from the windows around a current pulse on the rail, vdd held.

    f = f0 + drift * (t - pulse_at_s) + rail * (v_rail - v_rail0), by least squares,
    with v_rail0 the mean rail before the pulse. The pulse moves the rail down and back
    within the windows, so the drift term takes up the slow settling of the tank
    without taking the rail's share.
    """
    before = [w for w in windows if w[1] < pulse_at_s]
    if len(before) < 2 or len(windows) - len(before) < 6:
        raise FitError("too few frequency windows around the rail pulse")
    rails = [w[3] for w in windows]
    if np.ptp(rails) < RAIL_LEAST_SPREAD_V:
        raise FitError(f"the rail moved {1e3 * np.ptp(rails):.3f} mV in the pulse, "
                       f"too little to read pushing on the rail")
    rail0 = float(np.mean([w[3] for w in before]))
    rows = np.array([[1.0, 0.5 * (w[0] + w[1]) - pulse_at_s, w[3] - rail0] for w in windows])
    frequencies = np.array([w[2] for w in windows])
    solution, *_ = np.linalg.lstsq(rows, frequencies, rcond=None)
    return {"rail_hz_per_v": float(solution[2]), "drift_hz_per_s": float(solution[1]),
            "residual_hz": float(np.sqrt(np.mean(np.square(rows @ solution - frequencies)))),
            "rail_spread_v": float(np.ptp(rails)), "windows": len(windows)}


def direct_step(times_after, tau):
    """Step response of the direct share, as the columns of its fast and settled parts."""
    decay = np.exp(-np.asarray(times_after, dtype=float) / tau)
    return decay, 1.0 - decay


def supply_pushing(windows, step_at_s, step_v, rail_hz_per_v):
    """Pushing on vdd itself from the windows around a vdd step, with the rail's share known.

    The rail's share, rail_hz_per_v times the move of the rail from its mean before
    the step, is taken out of every window. What is left follows one pole:
    f = f0 before the step and f0 + step_v * (settled + (fast - settled) exp(-t / tau))
    t after it, by least squares at each tau of a log grid. A window that starts within
    PUSH_SKIP_NS of the step is left out. The best tau must lie inside the grid, else
    the share has not settled within the windows.
    """
    skip_end = step_at_s + PUSH_SKIP_NS * 1e-9
    before = [w for w in windows if w[1] < step_at_s]
    after = [w for w in windows if w[0] > skip_end]
    if len(before) < 2 or len(after) < 6:
        raise FitError("too few frequency windows around the supply step")
    rail0 = float(np.mean([w[3] for w in before]))
    used = before + after
    frequencies = np.array([w[2] - rail_hz_per_v * (w[3] - rail0) for w in used])
    since = np.array([max(0.5 * (w[0] + w[1]) - step_at_s, 0.0) for w in used])
    stepped = np.array([step_v if w[0] > skip_end else 0.0 for w in used])

    def solve(rows):
        solution, *_ = np.linalg.lstsq(rows, frequencies, rcond=None)
        return float(np.sqrt(np.mean(np.square(rows @ solution - frequencies)))), solution

    flat_residual, (_, flat) = solve(np.column_stack([np.ones(len(used)), stepped]))
    best = None
    for tau in np.geomspace(PUSH_TAU_NS[0] * 1e-9, PUSH_TAU_NS[1] * 1e-9, PUSH_TAUS):
        fast, settled = direct_step(since, tau)
        residual, solution = solve(np.column_stack([np.ones(len(used)), stepped * fast, stepped * settled]))
        if best is None or residual < best[0]:
            best = (residual, tau, solution)
    residual, tau, (_, fast, settled) = best
    # A share without dynamics leaves tau free, and a plain step then serves.
    if residual > PUSH_FLAT_SHARE * flat_residual:
        residual, tau, fast, settled = flat_residual, PUSH_TAU_NS[0] * 1e-9, flat, flat
    elif tau >= PUSH_TAU_NS[1] * 1e-9 or tau <= PUSH_TAU_NS[0] * 1e-9:
        raise FitError(f"the share on vdd fits no time constant between {PUSH_TAU_NS[0]} and "
                       f"{PUSH_TAU_NS[1]} ns after the step")
    last = max(since)
    return {"direct_hz_per_v": float(settled), "direct_fast_hz_per_v": float(fast), "direct_tau_s": float(tau),
            "unsettled_share": float(math.exp(-last / tau)), "residual_hz": residual,
            "rail_moved_v": float(np.ptp([w[3] for w in after])), "windows": len(used)}


def window_frequency(tank_times, tank_values, start_s, stop_s, periods):
    """Frequency over the last `periods` whole periods before stop_s."""
    crossings = [t for t in dco.zero_crossings(tank_times, tank_values) if start_s < t <= stop_s]
    count = 2 * periods + 1
    if len(crossings) < count:
        raise FitError(f"under {periods} periods between {start_s * 1e9:.2f} and {stop_s * 1e9:.2f} ns")
    window = crossings[-count:]
    return periods / (window[-1] - window[0])


# DCO REDUCTIONS

def interpolate_bands(codes, f_low, f_high):
    """f at fine 0 and 63 for every coarse code, linear in 1/f^2 between measured codes."""
    codes = np.asarray(codes, dtype=float)
    for values in (f_low, f_high):
        if len(values) != len(codes) or not np.all(np.isfinite(values)) or np.any(np.asarray(values) <= 0):
            raise FitError("band table is incomplete or not finite")
    if np.any(np.diff(codes) <= 0):
        raise FitError("coarse codes must ascend")
    every = np.arange(int(codes[0]), int(codes[-1]) + 1)
    fine0 = 1.0 / np.sqrt(np.interp(every, codes, 1.0 / np.square(f_low)))
    fine63 = 1.0 / np.sqrt(np.interp(every, codes, 1.0 / np.square(f_high)))
    return every, fine0, fine63


def choose_band(every, fine0, fine63, target=F_TARGET):
    """Band whose range centre lies nearest the target among those that hold it,
    else the band with the nearest end. Returns (band, holds)."""
    holding = [i for i in range(len(every)) if fine63[i] <= target <= fine0[i]]
    if holding:
        best = min(holding, key=lambda i: abs(0.5 * (fine0[i] + fine63[i]) - target))
        return int(every[best]), True
    distance = [min(abs(fine0[i] - target), abs(fine63[i] - target)) for i in range(len(every))]
    return int(every[int(np.argmin(distance))]), False


def fine_estimate(f_fine0, f_fine63, target=F_TARGET):
    """Fine code that holds the target, linear in 1/f^2 across the band."""
    if not (math.isfinite(f_fine0) and math.isfinite(f_fine63)) or f_fine0 <= f_fine63:
        raise FitError("the fine bank does not lower the frequency")
    span = 1.0 / f_fine63**2 - 1.0 / f_fine0**2
    return FINE_UNITS * (1.0 / target**2 - 1.0 / f_fine0**2) / span


def mean_fine_step(codes, frequencies):
    """Mean frequency decrease per fine unit, from a least-squares line."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size < 2 or codes.size != frequencies.size:
        raise FitError("need two or more fine codes with one frequency each")
    if not np.all(np.isfinite(frequencies)):
        raise FitError("a fine-code frequency is not finite")
    slope = np.polyfit(codes, frequencies, 1)[0]
    if slope >= 0:
        raise FitError("the fine code does not lower the frequency")
    return float(-slope)


def line_residual(codes, frequencies):
    """rms distance of the frequencies from their least-squares line."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    fit_line = np.polyval(np.polyfit(codes, frequencies, 1), codes)
    return float(np.sqrt(np.mean(np.square(frequencies - fit_line))))


def cycle_spread(times, values, start_s, stop_s):
    """Peak-to-peak spread of the period and of the cycle peak inside a window."""
    rises = measure.crossings(times, values, 0.0, "rise")
    rises = rises[(rises > start_s) & (rises < stop_s)]
    if rises.size < 4:
        raise FitError("under three cycles in the window")
    peaks = [values[(times >= a) & (times < b)].max() for a, b in zip(rises[:-1], rises[1:])]
    return float(np.ptp(np.diff(rises))), float(np.ptp(peaks))


def nearest_code(codes, frequencies, target=F_TARGET):
    index = int(np.argmin(np.abs(np.asarray(frequencies) - target)))
    return int(codes[index])


# IMPULSE SENSITIVITY

def phase_steps(crossings, kicks, period, signs=None, settle=KICK_SETTLE):
    """Shift of the later zero crossings that a positive kick would cause at the
    phase of each kick (s, positive is later).

    crossings: zero crossings of the differential tank (both directions), with at
    least a few periods before the first kick and after the last. signs: the sign
    of each kick's charge. The fit has an offset, a period and a steady drift of the
    period for the whole record and one step per kick, and leaves out the crossings
    within `settle` periods after a kick. Kicks of alternating sign keep the steps
    from adding up to a ramp that the period and its drift could absorb.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    signs = np.ones(kicks.size) if signs is None else np.asarray(signs, dtype=float)
    if crossings.size < 8 or kicks.size == 0:
        raise FitError("too few crossings or no kicks")
    if signs.size != kicks.size or not np.all(np.abs(signs) == 1):
        raise FitError("every kick needs a sign of +1 or -1")
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(kicks)) and math.isfinite(period)):
        raise FitError("a crossing, kick or period is not finite")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kicks) <= 0):
        raise FitError("crossings and kicks must ascend")
    if kicks[0] - crossings[0] < 3 * period or crossings[-1] - kicks[-1] < 3 * period:
        raise FitError("need three periods without kicks at both ends")

    index = np.rint((crossings - crossings[0]) / (period / 2))
    if np.any(np.diff(index) != 1):
        raise FitError("a zero crossing is missing or doubled")
    keep = np.ones(crossings.size, dtype=bool)
    for kick in kicks:
        keep &= ~((crossings > kick) & (crossings < kick + settle * period))
    span = index[-1]
    columns = [np.ones(crossings.size), index / span, (index / span) ** 2]
    for kick, sign in zip(kicks, signs):
        columns.append(sign * (crossings > kick).astype(float))
    matrix = np.column_stack(columns)[keep]
    solution, *_ = np.linalg.lstsq(matrix, crossings[keep] - crossings[0], rcond=None)
    return solution[3:]


def kick_phases(crossings, kicks, period):
    """Phase of each kick in cycles after the last rising crossing of tank_p - tank_n."""
    crossings = np.asarray(crossings, dtype=float)
    phases = []
    for kick in kicks:
        before = crossings[crossings <= kick]
        if before.size == 0:
            raise FitError("a kick comes before the first crossing")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


def isf_summary(delays, period, charge, phases=None):
    """Phase shift per charge (rad/C) from the crossing delays of each kick:
    its rms and its mean (the dc part).

    With the kicks' phases (cycles) both are averages over the cycle by the
    trapezoidal rule on the sorted phases, wrapped at one cycle. A train whose phase
    steps do not divide the cycle evenly then does not weight its overlap twice.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)):
        raise FitError("need two or more finite kick delays")
    if not (period > 0 and charge > 0):
        raise FitError("period and charge must be positive")
    advance = -2.0 * math.pi * delays / period / charge
    if phases is None:
        return float(np.sqrt(np.mean(advance**2))), float(np.mean(advance))
    phases = np.asarray(phases, dtype=float)
    if phases.size != delays.size or not np.all(np.isfinite(phases)) or np.any((phases < 0) | (phases >= 1)):
        raise FitError("every kick needs a finite phase in [0, 1)")
    order = np.argsort(phases)
    wrapped = np.append(phases[order], phases[order][0] + 1.0)
    values = np.append(advance[order], advance[order][0])
    widths = np.diff(wrapped)
    mean = np.sum(0.5 * (values[:-1] + values[1:]) * widths)
    square = np.sum(0.5 * (values[:-1] ** 2 + values[1:] ** 2) * widths)
    return float(np.sqrt(square)), float(mean)


# DIVIDER LATENCY

def ckr_latencies(times, tank, early, ckr, vdd, start_s, stop_s, period):
    """Time from the falling tank crossing that launches each ckr edge to that edge."""
    tank_falls = measure.crossings(times, tank, 0.0, "fall")
    early_rises = measure.crossings(times, early, 0.0, "rise")
    ckr_rises = measure.crossings(times, ckr, vdd / 2, "rise")
    latencies = []
    for edge in ckr_rises[(ckr_rises > start_s) & (ckr_rises < stop_s)]:
        earlier = early_rises[early_rises < edge]
        if earlier.size == 0:
            continue
        launch = tank_falls[tank_falls > earlier[-1] - period]
        if launch.size == 0 or launch[0] > edge:
            continue
        latencies.append(edge - launch[0])
    if not latencies:
        raise FitError("no ckr edge with its launching DCO edge in the window")
    return np.array(latencies)


# DCO RUNS

def band_ends(codes):
    """(coarse, fine) ends of every band, fine 0 and 63 in turn so that all fine lines
    switch once a band."""
    ends = []
    for index, code in enumerate(codes):
        fines = (0, FINE_UNITS) if index % 2 == 0 else (FINE_UNITS, 0)
        ends += [(code, fine) for fine in fines]
    return ends


def end_wait(previous, code):
    """Settling time (ns) ahead of a band end's reading, after the change from `previous`."""
    wait = 0.0
    if previous[0] & ~code[0]:
        wait = PLATE_NS
    elif previous[0] != code[0]:
        carry = (previous[0] ^ code[0]) >> 2
        wait = dco.CARRY_NS if carry > 1 else dco.CARRY_BIT2_NS if carry else CARRY_NS
    if abs(previous[1] - code[1]) > 1:
        wait = max(wait, JUMP_NS + CARRY_NS)
    return wait


def end_times(ends):
    starts = [0.0]
    time = START_NS
    for previous, code in zip(ends, ends[1:]):
        starts.append(time)
        time += END_NS + end_wait(previous, code)
    return starts, time


def settled_frequency(times, values, start_s, stop_s, periods):
    """Frequency over the last `periods` whole periods before stop_s, from cubic zero
    crossings, with the trapezoidal warping of the run's own steps taken out."""
    crossings = [t for t in dco.cubic_crossings(times, values) if start_s < t <= stop_s]
    count = 2 * periods + 1
    if len(crossings) < count:
        raise FitError(f"under {periods} periods between {start_s * 1e9:.2f} and {stop_s * 1e9:.2f} ns")
    first, last = crossings[-count], crossings[-1]
    return dco.unwarped_frequency(periods / (last - first), times, first, last)


def unwarped_windows(times, windows):
    return [(a, b, dco.unwarped_frequency(f, times, a, b), rail) for a, b, f, rail in windows]


def unwarped_segments(times, values, starts, stop_ns, settle_ns):
    """Frequency over the last two whole periods of each segment, warping taken out."""
    windows = dco.segment_windows(dco.cubic_crossings(times, values), starts, stop_ns, settle_ns)
    return [dco.unwarped_frequency(2.0 / (last - first), times, first, last) for first, last in windows]


def in_code_order(order, frequencies):
    """Frequencies of a sweep run in `order` (offsets 0 .. n-1), by ascending offset."""
    if sorted(order) != list(range(len(frequencies))):
        raise FitError("the sweep order and its frequencies do not match")
    return [f for _, f in sorted(zip(order, frequencies))]


def drift_removed(order, frequencies):
    """Sweep frequencies in run order with a quadratic drift over the run taken out,
    referred to the last code run. The slope on the code is fitted with the drift."""
    frequencies = np.asarray(frequencies, dtype=float)
    if len(order) != frequencies.size or frequencies.size < 5 or not np.all(np.isfinite(frequencies)):
        raise FitError("the sweep needs five or more finite frequencies, one a code run")
    run = np.arange(frequencies.size, dtype=float) - (frequencies.size - 1)
    columns = np.column_stack([np.ones(run.size), np.asarray(order, dtype=float), run, run**2])
    (_, _, linear, quadratic), *_ = np.linalg.lstsq(columns, frequencies, rcond=None)
    return list(frequencies - linear * run - quadratic * run**2)


def fine_schedule():
    """Times (ns) of the DCO deck: band ends, a jump to the lock band at fine 63 and a
    wait for its plates, its fine-0 end, then its codes around 3.84 GHz, the hold
    through the kicks' time, the vdd step and the pulse on the rail."""
    ends = band_ends(BAND_CODES)
    starts, pause_one = end_times(ends)
    lock_starts = [pause_one, pause_one + END_NS + LOCK_PLATE_NS]
    pause_two = lock_starts[1] + JUMP_NS + CARRY_NS
    sweep_starts = [pause_two + JUMP_NS + (j - 1) * FINE_NS if j else pause_two for j in range(SWEEP_LINES + 1)]
    sweep_stop = sweep_starts[-1] + FINE_NS
    kick_start = sweep_stop + HOLD_NS
    spacing = (KICK_SPACING + 1.0 / KICKS) * T_DCO
    kicks = [kick_start * 1e-9 + k * spacing for k in range(KICKS)]
    kick_stop = kicks[-1] * 1e9 + KICK_GUARD_NS
    push_at = kick_stop + PUSH_BEFORE_NS
    push_stop = push_at + PUSH_MEASURE_NS
    pulse_at = push_stop + RAIL_BEFORE_NS
    return {"ends": ends, "starts": starts, "pause_one": pause_one, "lock_starts": lock_starts,
            "pause_two": pause_two, "sweep_starts": sweep_starts, "sweep_stop": sweep_stop,
            "hold_start": sweep_stop, "kick_start": kick_start, "kicks": kicks, "kick_stop": kick_stop,
            "push_at": push_at, "push_stop": push_stop, "pulse_at": pulse_at, "stop": pulse_at + RAIL_MEASURE_NS}


def band_table(waves, plan):
    diff = waves["tank_p"] - waves["tank_n"]
    frequencies = unwarped_segments(waves["time"], diff, plan["starts"], plan["pause_one"], dco.CODE_SETTLE_NS)
    f_low = [f for (_, fine), f in zip(plan["ends"], frequencies) if fine == 0]
    f_high = [f for (_, fine), f in zip(plan["ends"], frequencies) if fine == FINE_UNITS]
    every, fine0, fine63 = interpolate_bands(BAND_CODES, f_low, f_high)
    band, band_holds = choose_band(every, fine0, fine63)
    return {"every": every, "fine0": fine0, "fine63": fine63, "f_low": f_low, "f_high": f_high,
            "band": band, "band_holds": band_holds}


def lock_band_ends(waves, plan):
    diff = waves["tank_p"] - waves["tank_n"]
    f_band63, f_band0 = unwarped_segments(waves["time"], diff, plan["lock_starts"], plan["pause_two"],
                                          dco.CODE_SETTLE_NS)
    estimate = fine_estimate(f_band0, f_band63)
    base = min(max(int(round(estimate)) - SWEEP_BELOW, 0), FINE_UNITS - SWEEP_LINES)
    return {"f_band_fine0": f_band0, "f_band_fine63": f_band63, "estimate": estimate, "base": base}


def lock_band_figures(waves, plan, base, vdd):
    """Fine codes, hold, supply step and divider latency."""
    times = waves["time"]
    diff = waves["tank_p"] - waves["tank_n"]
    pause_one, kicks = plan["pause_one"], plan["kicks"]
    hold_start, kick_start, kick_stop = plan["hold_start"], plan["kick_start"], plan["kick_stop"]
    push_at, stop = plan["push_at"], plan["stop"]

    # settling after the jump
    jump = unwarped_windows(times, frequency_windows(times, diff, waves["vdd_dco"], pause_one * 1e-9,
                                                     plan["lock_starts"][1] * 1e-9, JUMP_WINDOW_PERIODS))
    after_jump = [(0.5 * (a + b) - pause_one * 1e-9, f) for a, b, f, _ in jump]

    # codes and hold
    sweep_codes = [base + j for j in range(SWEEP_LINES + 1)]
    swept = unwarped_segments(times, diff, plan["sweep_starts"], plan["sweep_stop"], dco.SETTLE_NS)
    sweep_frequencies = in_code_order(SWEEP_ORDER, drift_removed(SWEEP_ORDER, swept))
    f_hold = settled_frequency(times, diff, hold_start * 1e-9, kick_start * 1e-9, HOLD_PERIODS)
    f_after = settled_frequency(times, diff, kicks[-1], kick_stop * 1e-9, HOLD_PERIODS)

    # rail pulse, then the vdd step with the rail's share known
    pulse_windows = unwarped_windows(times, frequency_windows(times, diff, waves["vdd_dco"],
                                                              plan["push_stop"] * 1e-9, stop * 1e-9,
                                                              PUSH_WINDOW_PERIODS))
    on_rail = rail_pushing(pulse_windows, plan["pulse_at"] * 1e-9)
    push_windows = unwarped_windows(times, frequency_windows(times, diff, waves["vdd_dco"], kick_stop * 1e-9,
                                                             plan["push_stop"] * 1e-9, PUSH_WINDOW_PERIODS))
    pushing = supply_pushing(push_windows, push_at * 1e-9, PUSH_V, on_rail["rail_hz_per_v"])
    held = unwarped_windows(times, frequency_windows(times, diff, waves["vdd_dco"], kick_start * 1e-9,
                                                     push_at * 1e-9, PUSH_WINDOW_PERIODS))
    if len(held) < 3:
        raise FitError("too few frequency windows in the hold before the supply step")
    centres = [0.5 * (a + b) for a, b, _, _ in held]
    pushing["drift_before_hz_per_s"] = float(np.polyfit(centres, [f for _, _, f, _ in held], 1)[0])
    pushing.update({"rail_hz_per_v": on_rail["rail_hz_per_v"],
                    "rail_fit": {key: value for key, value in on_rail.items() if key != "rail_hz_per_v"}})

    period = 1.0 / f_hold

    # divider latency, from the tank, ckr and the retimer's early stage before the supply step
    early = waves["early_p"] - waves["early_n"]
    latency = ckr_latencies(times, diff, early, waves["ckr"], vdd, plan["sweep_starts"][0] * 1e-9,
                            push_at * 1e-9, period)

    swing = tank_swing(times, waves["tank_p"], hold_start * 1e-9, kick_start * 1e-9)
    amplitude = window_mean(times, waves["amp_out"], kick_stop * 1e-9, push_at * 1e-9)
    period_spread, peak_spread = cycle_spread(times, diff, kicks[-1], push_at * 1e-9)
    return {
        "after_jump": after_jump, "sweep_codes": sweep_codes, "sweep_frequencies": sweep_frequencies,
        "hold_code": base + HOLD_OFFSET, "f_hold": f_hold, "f_after": f_after, "pushing": pushing,
        "latency": latency, "swing": swing, "period_spread": period_spread, "peak_spread": peak_spread,
        "amplitude": amplitude,
    }


def kick_dco(env, work, band, code, amplitude, steps=KICK_STEPS):
    """Impulse sensitivity and the bias points at one code, in a deck of its own that
    starts with the amplitude loop's output at `amplitude` volts."""
    folder = work / "dco_kicks"
    folder.mkdir(parents=True, exist_ok=True)
    spacing = (KICK_SPACING + 1.0 / KICKS) * T_DCO
    kick_start = KICK_START_NS + HOLD_NS
    kicks = [kick_start * 1e-9 + k * spacing for k in range(KICKS)]
    kick_stop = kicks[-1] * 1e9 + KICK_GUARD_NS
    text, saved = dco_deck(env, [(0.0, band, thermometer(code))], kicks=kicks, amplitude=amplitude)
    step = T_DCO / steps
    text = text.replace(".end\n", f".control\nset num_threads=1\ntran {step:.6g} {kick_stop * 1e-9:.6g} 0 {step:.6g}\n"
                        f"wrdata kicks.txt {' '.join(saved)}\n.endc\n.end\n")
    cpu = run_batch(folder, "kicks", text)
    waves = measure.read_wrdata(folder / "kicks.txt", DCO_VECTORS)
    times = waves["time"]
    diff = waves["tank_p"] - waves["tank_n"]

    f_hold = settled_frequency(times, diff, KICK_START_NS * 1e-9, kick_start * 1e-9, HOLD_PERIODS)
    period = 1.0 / f_hold
    crossings = np.array(dco.cubic_crossings(times, diff))
    train = crossings[(crossings > kick_start * 1e-9 - HOLD_NS * 0.5e-9) & (crossings < kick_stop * 1e-9)]
    delays = phase_steps(train, kicks, period, kick_signs(len(kicks)))
    phases = kick_phases(measure.crossings(times, diff, 0.0, "rise"), kicks, period)
    isf_rms, isf_dc = isf_summary(delays, period, KICK_CHARGE, phases)
    return {"delays": delays, "phases": phases, "isf_rms": isf_rms, "isf_dc": isf_dc, "f_kicks": f_hold,
            "bias_points": cycle_points(waves, KICK_START_NS * 1e-9, kick_start * 1e-9, period),
            "kick_cpu": cpu, "kick_step": step}


def fine_dco(env, work, steps=DCO_STEPS):
    folder = work / "dco"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    step = T_DCO / steps
    plan = fine_schedule()
    last_coarse = plan["ends"][-1][0]

    # SCHEDULE
    schedule = [(t, c, thermometer(f)) for t, (c, f) in zip(plan["starts"], plan["ends"])]
    schedule += [(t, last_coarse, thermometer(f)) for t, f in zip(plan["lock_starts"], (FINE_UNITS, 0))]
    schedule += [(t, last_coarse, relative_lines(j, SWEEP_LINES)) for j, t in zip(SWEEP_ORDER, plan["sweep_starts"])]
    schedule.append((plan["hold_start"], last_coarse, relative_lines(HOLD_OFFSET, SWEEP_LINES)))

    # RUN
    # The kicks run in their own deck, and this one holds the code through their time.
    text, saved = dco_deck(env, schedule, push_at_ns=plan["push_at"], pulse_at_ns=plan["pulse_at"])
    deck = folder / "codes.sp"
    deck.write_text(text)
    before = os.times()
    pipe = Pipe(folder, deck)
    try:
        pipe.command("set num_threads=1", f"stop when time > {plan['pause_one']}n",
                     f"tran {step:.6g} {plan['stop']:.6g}n 0 {step:.6g}")
        bands = band_table(pipe.waves("ends.txt", saved), plan)
        band = bands["band"]
        alters = [f"alter vlock{bit} dc = {vdd * (((band >> bit) & 1) - ((last_coarse >> bit) & 1)):.4f}"
                  for bit in range(COARSE_BITS)]
        pipe.command("delete all", *alters, f"stop when time > {plan['pause_two']}n", "resume")

        lock = lock_band_ends(pipe.waves("lock_band.txt", saved), plan)
        alters = [f"alter vbase{SWEEP_LINES + line} dc = {vdd:.4f}" for line in range(lock["base"])]
        pipe.command("delete all", *alters, "resume")

        waves = pipe.waves("codes.txt", saved)
    finally:
        pipe.close()
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    print(f"dco fine run: {cpu:.1f} CPU s at T_DCO/{steps}", file=sys.stderr, flush=True)

    figures = lock_band_figures(waves, plan, lock["base"], vdd)
    kicked = kick_dco(env, work, bands["band"], figures["hold_code"], figures["amplitude"])
    return {**bands, **lock, **figures, **kicked, "cpu": cpu + kicked["kick_cpu"], "dco_cpu": cpu, "step": step}


def loop_dco(env, work, preset):
    """Codes around the preset at the loop deck's step, with the preset band's ends."""
    folder = work / "dco_loop"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    coarse, fine = preset
    first = int(math.floor(fine)) + LOOP_SWEEP[0]
    codes = [c for c in range(first, int(math.floor(fine)) + LOOP_SWEEP[1] + 1) if 0 <= c <= FINE_UNITS]
    segments = [(coarse, FINE_UNITS), (coarse, 0)] + [(coarse, c) for c in codes]
    starts = [0.0]
    time = LOOP_WARM_UP_NS
    for previous, code in zip(segments, segments[1:]):
        starts.append(time)
        time += FINE_NS + (CARRY_NS if code_changed(previous, code) else 0.0)
    stop = time
    schedule = [(t, c, thermometer(f)) for t, (c, f) in zip(starts, segments)]
    text, saved = dco_deck(env, schedule)
    step = STEPS["loop"]
    text = text.replace(".end\n", f".tran {step:.4e} {stop * 1e-9:.4e} 0 {step:.4e}\n.control\nset num_threads=1\n"
                        f"run\nwrdata codes.txt {' '.join(saved)}\n.endc\n.end\n")
    cpu = run_batch(folder, "codes", text)
    waves = measure.read_wrdata(folder / "codes.txt", DCO_VECTORS)
    times = waves["time"]
    diff = waves["tank_p"] - waves["tank_n"]
    frequencies = dco.segment_frequencies((list(times), list(diff)), starts, stop)
    period = 1.0 / frequencies[-1]
    early = waves["early_p"] - waves["early_n"]
    latency = ckr_latencies(times, diff, early, waves["ckr"], vdd, starts[2] * 1e-9, stop * 1e-9, period)
    return {
        "every": np.array([coarse]), "fine0": np.array([frequencies[1]]), "fine63": np.array([frequencies[0]]),
        "band": coarse, "band_holds": frequencies[0] <= F_TARGET <= frequencies[1],
        "sweep_codes": codes, "sweep_frequencies": frequencies[2:], "latency": latency, "cpu": cpu,
    }


def window_mean(times, values, start_s, stop_s):
    """Time average of a node over a window."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (times >= start_s) & (times <= stop_s)
    if np.count_nonzero(inside) < 2:
        raise FitError(f"under two samples between {start_s * 1e9:.2f} and {stop_s * 1e9:.2f} ns")
    if not np.all(np.isfinite(values[inside])):
        raise FitError("a sample in the window is not finite")
    return float(np.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def tank_swing(times, tank_p, start_s, stop_s):
    inside = (times > start_s) & (times < stop_s)
    if not np.any(inside):
        raise FitError("no tank samples in the hold window")
    values = tank_p[inside]
    return float(0.5 * (values.max() - values.min()))


def cycle_points(waves, start_s, stop_s, period):
    """Node voltages of M1 at NOISE_PHASES phases of the last whole cycle of the window."""
    times = waves["time"]
    diff = waves["tank_p"] - waves["tank_n"]
    rises = measure.crossings(times, diff, 0.0, "rise")
    rises = rises[(rises > start_s) & (rises < stop_s - period)]
    if rises.size == 0:
        raise FitError("no whole cycle in the hold window")
    at = rises[-1] + period * np.arange(NOISE_PHASES) / NOISE_PHASES
    return [{"drain": float(np.interp(t, times, waves["tank_p"])),
             "gate": float(np.interp(t, times, waves["gate_p"])),
             "source": float(np.interp(t, times, waves["src_p"]))} for t in at]


# TDC

def tdc_deck(env, step, supply_offset_mv, stop):
    source = (BENCHES / "tdc.sp").read_text()
    body = source.split(".control")[0]
    kept = []
    for line in body.splitlines()[1:]:
        if line.startswith(".include"):
            continue
        if line.startswith("Vtdc "):
            line = f"Vtdc vtdc 0 {{vdd+{supply_offset_mv * 1e-3:.4f}}}"
        kept.append(line)
    nodes = (["v(ref)", "v(ckr)", "v(done)", "v(vtdc)"] + [f"v(xdut.s{k})" for k in range(TDC_STAGES)]
             + [f"v(xdut.f{k})" for k in range(TDC_STAGES)] + [f"v(therm{k})" for k in range(TDC_STAGES)])
    return "\n".join(["fit tdc bins", f".include {env['header']}", f".include {env['netlist']}",
                      f".include {loop_lock.KIT_CELLS}", *kept,
                      ".control", "set num_threads=1", f"tran 1p {stop:.4e} 0 {step:.4e}",
                      "wrdata tdc.txt " + " ".join(nodes), ".endc", ".end", ""]), nodes


TDC_VECTORS = (["ref", "ckr", "done", "vtdc"] + [f"s{k}" for k in range(TDC_STAGES)]
               + [f"f{k}" for k in range(TDC_STAGES)] + [f"therm{k}" for k in range(TDC_STAGES)])


def tdc_cycles(waves, cycles):
    """Registered codes and start-to-stop gaps at every stage for the given cycles (1 = first)."""
    t = waves["time"]
    half = 0.5 * float(np.median(waves["vtdc"]))
    done = measure.crossings(t, waves["done"], half, "rise")
    result = {}
    for cycle in cycles:
        if done.size < cycle:
            raise FitError(f"done rose {done.size} times, cycle {cycle} needs {cycle}")
        read = done[cycle - 1] + 300e-12
        bits = measure.sample_bits(t, {f"therm{k}": waves[f"therm{k}"] for k in range(TDC_STAGES)}, [read], half)
        code = measure.thermometer_code(bits[0])
        gaps = []
        for k in range(TDC_STAGES):
            start = measure.crossings(t, waves[f"s{k}"], half, "rise")
            stop = measure.crossings(t, waves[f"f{k}"], half, "rise")
            if start.size < cycle or stop.size < cycle:
                raise FitError(f"stage {k} has no edge in cycle {cycle}")
            gaps.append(stop[cycle - 1] - start[cycle - 1])
        result[cycle] = (code, np.array(gaps))
    return result


def tdc_reduce(gap_zero, gap_period, zero_code, period_code):
    """Code transitions (s of ckr after ref) from the stage gaps of a zero-skew cycle
    and a mode-1 cycle, as the TDC bench takes its bins.

    gap_zero, gap_period: stop arrival less start arrival at each arbiter (s).
    zero_code, period_code: registered codes of those cycles.
    """
    gap_zero = np.asarray(gap_zero, dtype=float)
    gap_period = np.asarray(gap_period, dtype=float)
    stages = gap_zero.size
    if stages < 2 or gap_period.size != stages:
        raise FitError("gap lists are missing or of unequal length")
    if not (np.all(np.isfinite(gap_zero)) and np.all(np.isfinite(gap_period))):
        raise FitError("a gap is not finite")
    if not (1 <= zero_code < stages and 1 <= period_code < stages):
        raise FitError(f"codes {zero_code} and {period_code} leave no bracket")

    # The arbiters read 1 once the gap passes a threshold of a few ps. The last 1
    # and first 0 of both registered codes bracket it.
    low = max(gap_zero[zero_code], gap_period[period_code])
    high = min(gap_zero[zero_code - 1], gap_period[period_code - 1])
    if low > high:
        raise FitError("the two cycles give no common threshold bracket")
    threshold = 0.5 * (low + high)

    bins = np.where(np.arange(stages - 1) < zero_code, gap_zero[:-1] - gap_zero[1:],
                    gap_period[:-1] - gap_period[1:])
    if np.any(bins <= 0):
        raise FitError("a bin is not positive, so the lines do not converge")
    edges = threshold - gap_zero[0] + np.concatenate([[0.0], np.cumsum(bins)])
    return {
        "edges": edges, "bins": bins, "threshold": threshold, "bracket": (low, high),
        "lock": 0.5 * (edges[TDC_TARGET - 1] + edges[TDC_TARGET]),
        "mean_step": float(np.mean(bins)),
    }


def lock_point_shift(gap_nominal, gap_raised):
    """Move of the code-8 centre between two supplies, with the arbiter threshold
    held: the mean of the gap change at stages 7 and 8, negated."""
    a = np.asarray(gap_nominal, dtype=float)
    b = np.asarray(gap_raised, dtype=float)
    if a.size <= TDC_TARGET or b.size != a.size or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise FitError("gap lists are missing, short or not finite")
    return -0.5 * ((b[TDC_TARGET - 1] - a[TDC_TARGET - 1]) + (b[TDC_TARGET] - a[TDC_TARGET]))


def tdc_slew(waves, stage, cycle):
    """Slope (V/s) of a start node at half supply, and the slow cell's delay to the next stage."""
    t = waves["time"]
    half = 0.5 * float(np.median(waves["vtdc"]))
    here = measure.crossings(t, waves[f"s{stage}"], half, "rise")[cycle - 1]
    after = measure.crossings(t, waves[f"s{stage + 1}"], half, "rise")[cycle - 1]
    slope = np.gradient(waves[f"s{stage}"], t)
    return float(np.interp(here, t, slope)), float(after - here)


def run_tdc(env, work, step):
    folder = work / "tdc"
    folder.mkdir(parents=True, exist_ok=True)
    deck, _ = tdc_deck(env, step, 0.0, 22.5e-9)
    cpu = run_batch(folder, "tdc", deck)
    waves = measure.read_wrdata(folder / "tdc.txt", TDC_VECTORS)
    cycles = tdc_cycles(waves, (2, 3))
    (zero_code, gap_zero), (mode1_code, gap_period) = cycles[2], cycles[3]
    reduced = tdc_reduce(gap_zero, gap_period, zero_code, mode1_code)
    reduced.update({"zero_code": zero_code, "mode1_code": mode1_code, "gap_zero": gap_zero, "cpu": cpu})
    reduced["slew"], reduced["stage_delay"] = tdc_slew(waves, TDC_TARGET, 2)
    return reduced


def run_tdc_supply(env, work, step, gap_zero):
    folder = work / "tdc_supply"
    folder.mkdir(parents=True, exist_ok=True)
    # cycle 2 only: its zero-skew gaps set the lock point
    deck, _ = tdc_deck(env, step, TDC_STEP_MV, 14.5e-9)
    cpu = run_batch(folder, "tdc", deck)
    waves = measure.read_wrdata(folder / "tdc.txt", TDC_VECTORS)
    _, gap_raised = tdc_cycles(waves, (2,))[2]
    return lock_point_shift(gap_zero, gap_raised) * 1e12 / TDC_STEP_MV, cpu


# BUFFERS

def rail_transfer_deck(env, coarse, fine, amplitude):
    """AC from vdd to vdd_dco and vref at the operating point.

    The DCO does not oscillate there, so its amplitude loop rests at the tail's ceiling
    and the regulator carries three to four times the running load. No source may hold
    amp_out inside the core, so this stays an approximation; `amplitude` is recorded
    beside the table for comparison.
    """
    vdd = env["vdd"]
    lines = [
        "fit rail transfer",
        f".include {env['header']}",
        f".include {env['netlist']}",
        levels(),
        *dco_drive(vdd, f"dc {vdd} ac 1", "0"),
        # the operating point can land on a false solution with the rail above the
        # supply, so it starts at the rail
        f".nodeset v(vdd_dco)={loop_lock.RAIL}",
    ]
    for bit in range(COARSE_BITS):
        lines.append(f"vc{bit} c{bit}_drive 0 {vdd * ((coarse >> bit) & 1):.4f}")
        lines.append(f"xbc{bit} c{bit}_drive 0 0 vdd_dco vdd_dco c{bit} sky130_fd_sc_hd__buf_1")
    for unit in range(FINE_UNITS):
        lines.append(f"vf{unit} f{unit} 0 {vdd * (unit < fine):.4f}")
    lines += [".control", "set num_threads=1", "op",
              f"let tail_ma = 1e3 * @m.xdco.xcore.xmtail.msky130_fd_pr__nfet_01v8[id]",
              "echo \"tail_ma = $&tail_ma\"",
              "let rail_v = v(vdd_dco)",
              "echo \"rail_v = $&rail_v\"",
              f"ac dec {RAIL_POINTS_PER_DECADE} {RAIL_F_LOW:.4g} {RAIL_F_HIGH:.4g}",
              "let gain = mag(v(vdd_dco))", "let phase_deg = 180 / pi * cph(v(vdd_dco))",
              "let vref_gain = mag(v(vref))",
              "wrdata rail.txt gain phase_deg vref_gain", ".endc", ".end", ""]
    return "\n".join(lines)


def read_rail_transfer(path):
    """(f, gain, phase in degrees, vref gain) from the AC run, checked for a usable table."""
    try:
        waves = measure.read_wrdata(path, ["gain", "phase_deg", "vref_gain"])
    except ValueError as problem:
        raise FitError(str(problem)) from None
    f, gain, phase, vref = waves["time"], waves["gain"], waves["phase_deg"], waves["vref_gain"]
    if f.size < 2 or np.any(np.diff(f) <= 0) or np.any(gain <= 0):
        raise FitError(f"{path}: the rail transfer needs ascending frequencies and positive gains")
    return f, gain, phase, vref


def run_rail_transfer(env, work, coarse, fine, amplitude):
    """vdd_dco over vdd at the operating point, where the DCO does not oscillate."""
    folder = work / "rail_transfer"
    folder.mkdir(parents=True, exist_ok=True)
    cpu = run_batch(folder, "rail", rail_transfer_deck(env, coarse, fine, amplitude))
    rail_v = log_value(folder, "rail", "rail_v")
    if abs(rail_v - loop_lock.RAIL) > RAIL_OP_TOLERANCE * loop_lock.RAIL:
        raise FitError(f"the rail transfer's operating point has vdd_dco at {rail_v:.3f} V")
    f, gain, phase, vref = read_rail_transfer(folder / "rail.txt")
    table = {"f_hz": [float(x) for x in f], "gain": [float(x) for x in gain],
             "phase_deg": [float(x) for x in phase], "vref_gain": [float(x) for x in vref],
             "hold_amp_out_v": float(amplitude), "tail_ma": log_value(folder, "rail", "tail_ma"), "rail_v": rail_v,
             "note": ("AC from vdd to vdd_dco (and vref) at the operating point, the DCO not oscillating, so "
                      "the amplitude loop rests at the tail's ceiling and tail_ma is that ceiling current; "
                      "hold_amp_out_v is the running level that the DCO deck read")}
    return table, cpu


def corner_includes(text, env):
    """A bench deck with the corner's netlist in place of its schematic include."""
    text, count = re.subn(r"^\.include circuits/\S+", f".include {env['netlist']}", text, count=1, flags=re.M)
    if count != 1:
        raise FitError("the bench deck has no cell include")
    return text


def run_dco_buffer(env, work):
    folder = work / "dco_buffer"
    folder.mkdir(parents=True, exist_ok=True)
    text = corner_includes((BENCHES / "dco_buffer_supply.sp").read_text(), env)
    lines = text.splitlines()
    deck = "\n".join([lines[0], f".include {env['header']}", f".include {loop_lock.KIT_CELLS}"] + lines[1:]
                     ).replace(".control", ".control\nset num_threads=1")
    cpu = run_batch(folder, "buffer", deck + "\n")
    return log_value(folder, "buffer", "delay_ps_per_mv"), log_value(folder, "buffer", "delay_ps"), cpu


def ref_buffer_deck(env):
    text = corner_includes((BENCHES / "ref_buffer.sp").read_text(), env)
    body = text.split(".control")[0].splitlines()
    return "\n".join([body[0], f".include {env['header']}", f".include {loop_lock.KIT_CELLS}"] + body[1:]) + "\n"


def run_ref_buffer(env, work):
    folder = work / "ref_buffer"
    folder.mkdir(parents=True, exist_ok=True)
    control = f"""
.control
set num_threads=1
set numdgt=10
option method=trap
tran 1.302p {REF_STOP_NS}n 0 1.302p
let half = 0.5*v(vdd)[0]
meas tran delay trig v(in) val=0.9 rise={REF_EDGE} targ v(out) val=$&half rise={REF_EDGE}
let delay_ps = delay*1e12
echo "delay_ps = $&delay_ps"
alterparam supply_step={BUFFER_STEP_MV * 1e-3}
reset
tran 1.302p {REF_STOP_NS}n 0 1.302p
let half = 0.5*v(vdd)[0]
meas tran delay_high trig v(in) val=0.9 rise={REF_EDGE} targ v(out) val=$&half rise={REF_EDGE}
let delay_high_ps = delay_high*1e12
echo "delay_high_ps = $&delay_high_ps"
.endc
.end
"""
    cpu = run_batch(folder, "ref_buffer", ref_buffer_deck(env) + control)
    nominal = log_value(folder, "ref_buffer", "delay_ps")
    raised = log_value(folder, "ref_buffer", "delay_high_ps")
    return (raised - nominal) / BUFFER_STEP_MV, nominal, cpu


# NOISE

def noise_density(frequencies, amplitude, at_hz):
    """Power density at a frequency from ngspice's amplitude spectrum (per root Hz)."""
    frequencies = np.asarray(frequencies, dtype=float)
    power = np.square(np.asarray(amplitude, dtype=float))
    if frequencies.size < 2 or power.size != frequencies.size or not np.all(np.isfinite(power)):
        raise FitError("noise spectrum is missing or not finite")
    if not frequencies[0] <= at_hz <= frequencies[-1]:
        raise FitError(f"{at_hz:g} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(np.log(at_hz), np.log(frequencies), np.log(power))))


def flicker_corner(frequencies, amplitude):
    """Lowest frequency where the density has fallen to twice its white floor (the
    sweep's lowest density, which at least three points must lie near)."""
    frequencies = np.asarray(frequencies, dtype=float)
    power = np.square(np.asarray(amplitude, dtype=float))
    if frequencies.size < 2 or power.size != frequencies.size or not np.all(np.isfinite(power)):
        raise FitError("noise spectrum is missing or not finite")
    if np.any(power <= 0):
        raise FitError("noise density is not positive")
    floor = power.min()
    if np.sum(power <= 1.25 * floor) < 3:
        raise FitError("the noise density has no white floor inside the sweep")
    first = int(np.nonzero(power <= 2.0 * floor)[0][0])
    if first == 0:
        return float(frequencies[0])
    x = np.log(power[first - 1:first + 1])
    y = np.log(frequencies[first - 1:first + 1])
    return float(np.exp(np.interp(np.log(2.0 * floor), x[::-1], y[::-1])))


def read_spectrum(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise FitError(f"{path}: expected two columns, got {len(words)}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise FitError(f"{path}: no spectrum")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: value is not finite")
    return table[:, 0], table[:, 1]


def run_noise(env, work, points):
    folder = work / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    pair = subckt_line(env["netlist"], "dco_core", "xm1")
    mirror = subckt_line(env["netlist"], "dco_core", "xmd")
    lines = ["fit device noise", f".include {env['header']}", f".include {env['netlist']}",
             f".include {loop_lock.KIT_CELLS}", f"vsupply supply 0 dc {env['vdd']} ac 1", f"ven en 0 {env['vdd']}"]
    outputs = []
    # M1 at each bias point of the cycle, drain current read through a noiseless CCVS
    for index, point in enumerate(points):
        lines += [f"vd{index} d{index}_held 0 dc {point['drain']:.5f}",
                  f"vs{index} d{index}_held d{index} dc 0",
                  f"vg{index} g{index} 0 dc {point['gate']:.5f} ac 1",
                  f"vsrc{index} s{index} 0 dc {point['source']:.5f}",
                  f"xm{index} d{index} g{index} s{index} 0 {pair[5]} {device_parameters(pair)}",
                  f"h{index} out{index} 0 vs{index} 1"]
        outputs.append((f"out{index}", f"vg{index}"))
    # bias_gen into the mirror diode of the core
    lines += ["xbias en ibias_dco ibias_cml ibias_rt supply 0 bias_gen",
              "vbias_sense ibias_dco ibias dc 0",
              f"xmd ibias ibias 0 0 {mirror[5]} {device_parameters(mirror)}",
              "hbias out_bias 0 vbias_sense 1"]
    outputs.append(("out_bias", "vsupply"))
    control = [".control", "set num_threads=1"]
    for number, (node, source) in enumerate(outputs):
        control += [f"noise v({node}) {source} dec 10 1k {NOISE_TOP_HZ / 1e9:g}g",
                    f"wrdata spectrum{number}.txt noise{2 * number + 1}.onoise_spectrum"]
    lines += control + [".endc", ".end", ""]
    cpu = run_batch(folder, "noise", "\n".join(lines))

    # The drain noise is cyclostationary, so its mean over the cycle's points is the
    # density that the estimate uses. A point where M1 is off adds almost nothing.
    spectra = [read_spectrum(folder / f"spectrum{number}.txt") for number in range(len(points))]
    f = spectra[0][0]
    if any(len(other) != len(f) or not np.allclose(other, f) for other, _ in spectra):
        raise FitError("the noise sweeps of the cycle's points differ")
    by_phase = [noise_density(f, amplitude, 1e6) for _, amplitude in spectra]
    mean = np.sqrt(np.mean([np.square(amplitude) for _, amplitude in spectra], axis=0))
    drain = {"pair_1mhz": noise_density(f, mean, 1e6), "pair_white": float(np.square(mean).min()),
            "pair_corner": flicker_corner(f, mean), "pair_by_phase": by_phase}
    f, amplitude = read_spectrum(folder / f"spectrum{len(points)}.txt")
    return {
        **drain,
        "bias_1mhz": noise_density(f, amplitude, 1e6), "bias_corner": flicker_corner(f, amplitude),
        "bias_white": float(np.square(amplitude).min()),
        "mirror_ratio": device_width(pair) / device_width(mirror), "cpu": cpu,
    }


def stage_noise_deck(env):
    """Input-referred noise of a slow line cell at its trip point, and of the reference buffer."""
    return "\n".join([
        "fit stage noise", f".include {env['header']}", f".include {env['netlist']}",
        f".include {loop_lock.KIT_CELLS}",
        f"vsupply supply 0 {env['vdd']}",
        "* slow cell held at its trip point by dc feedback, ac grounded at its input",
        "vcell cell_ac 0 dc 0 ac 1",
        "ccell cell_ac cell_in 1u",
        "rcell cell_mid cell_in 100meg",
        "xcell cell_in cell_mid cell_out supply 0 tdc_vernier_slow",
        "* reference buffer, whose threshold follows the mean of its input",
        f"vref ref_source 0 dc {0.5 * env['vdd']:.4f} ac 1",
        "rref ref_source ref_in 50",
        "xref ref_in ref_out supply 0 ref_buffer",
        ".control", "set num_threads=1",
        "noise v(cell_mid) vcell dec 10 1k 100g",
        "wrdata cell.txt noise1.inoise_spectrum",
        "noise v(ref_out) vref dec 10 1k 100g",
        "wrdata reference.txt noise3.inoise_spectrum",
        ".endc", ".end", ""])


def white_floor(frequencies, amplitude, band):
    frequencies = np.asarray(frequencies)
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if not np.any(inside):
        raise FitError("no spectrum points in the band")
    return float(np.median(np.square(np.asarray(amplitude)[inside])))


def run_stage_noise(env, work, slew, stage_delay, ref_delay_s):
    folder = work / "stage_noise"
    folder.mkdir(parents=True, exist_ok=True)
    cpu = run_batch(folder, "stage", stage_noise_deck(env))
    f, amplitude = read_spectrum(folder / "cell.txt")
    cell_density = white_floor(f, amplitude, (1e8, 1e10))
    f, amplitude = read_spectrum(folder / "reference.txt")
    ref_density = white_floor(f, amplitude, (1e8, 1e10))
    # Each crossing sees the white input noise over the noise bandwidth of a stage,
    # taken as 1/(4 tau) with tau its delay.
    cell_jitter = math.sqrt(cell_density / (4.0 * stage_delay)) / abs(slew)
    # two lines, eight pre-delay cells and eight stages each, two inverters a cell
    crossings = 2 * (8 + TDC_TARGET) * 2
    ref_slew = 0.8 * env["vdd"] / 200e-12
    ref_jitter = math.sqrt(ref_density / (4.0 * ref_delay_s)) / ref_slew
    return {"cell_v2_per_hz": cell_density, "cell_jitter": cell_jitter,
            "tdc_jitter": cell_jitter * math.sqrt(crossings), "ref_v2_per_hz": ref_density,
            "ref_jitter": ref_jitter, "cpu": cpu}


# PARAMETERS

def measure_corner(work_folder, step="fine", preset=None):
    if step not in STEPS:
        raise FitError(f"step must be one of {sorted(STEPS)}, not {step!r}")
    if step == "loop" and preset is None:
        raise FitError("the loop step needs the preset (coarse, fine)")
    env = corner_environment()
    work = Path(work_folder)
    work.mkdir(parents=True, exist_ok=True)
    cpu = {}

    if step == "fine":
        dco_result = fine_dco(env, work)
    else:
        dco_result = loop_dco(env, work, preset)
    cpu["dco"] = dco_result["cpu"]
    if step == "fine":
        cpu["dco"], cpu["dco_kicks"] = dco_result["dco_cpu"], dco_result["kick_cpu"]

    tdc_step = FINE_TDC_STEP if step == "fine" else STEPS["loop"]
    tdc = run_tdc(env, work, tdc_step)
    cpu["tdc"] = tdc["cpu"]

    codes = dco_result["sweep_codes"]
    frequencies = dco_result["sweep_frequencies"]
    bench = "model" if step == "fine" else "loop_lock"
    parameters = {
        "corner": env["corner"],
        "run": f"signoff sim signoff/deltank.toml {bench} --corner {env['corner']}",
        "source": "schematic",
        "step_s": STEPS[step],
        "f_ref_hz": F_REF,
        "divide": DIVIDE,
        "dco": {
            "coarse": [int(c) for c in (BAND_CODES if step == "fine" else dco_result["every"])],
            "f_fine0_hz": [float(f) for f in (dco_result["f_low"] if step == "fine" else dco_result["fine0"])],
            "f_fine63_hz": [float(f) for f in (dco_result["f_high"] if step == "fine" else dco_result["fine63"])],
            "lock_coarse": int(dco_result["band"]),
            "lock_band_holds_target": bool(dco_result["band_holds"]),
            "fine": [int(c) for c in codes],
            "f_lock_band_hz": [float(f) for f in frequencies],
            "fine_step_hz": mean_fine_step(codes, frequencies),
            "fine_line_residual_hz": line_residual(codes, frequencies),
            "lock_fine": nearest_code(codes, frequencies),
        },
        "tdc": {
            "target": TDC_TARGET, "stages": TDC_STAGES,
            "edges_ps": [float(e * 1e12) for e in tdc["edges"]],
            "period_codes": int(tdc["mode1_code"] - TDC_TARGET),
            "mode1_code": int(tdc["mode1_code"]), "zero_skew_code": int(tdc["zero_code"]),
            "period_ratio": float(T_DCO / tdc["mean_step"]),
            "mean_step_ps": tdc["mean_step"] * 1e12,
            "lock_ps": tdc["lock"] * 1e12,
            "step_s": tdc_step,
        },
        "divider": {"latency_ps": float(np.mean(dco_result["latency"]) * 1e12),
                    "latency_spread_ps": float(np.ptp(dco_result["latency"]) * 1e12),
                    "edges": int(dco_result["latency"].size)},
    }
    if step == "fine":
        parameters["dco"].update({
            "lock_band_f_fine0_hz": dco_result["f_band_fine0"],
            "lock_band_f_fine63_hz": dco_result["f_band_fine63"],
            "step_s": dco_result["step"], "kick_step_s": dco_result["kick_step"],
            "f_kick_code_hz": dco_result["f_kicks"],
            "after_jump_s_hz": [[float(t), float(f)] for t, f in dco_result["after_jump"]],
            "hold_fine": dco_result["hold_code"], "f_hold_hz": dco_result["f_hold"],
            "swing_v": dco_result["swing"],
            "amplitude_loop_v": dco_result["amplitude"],
            "hold_period_pp_ps": dco_result["period_spread"] * 1e12,
            "hold_swing_pp_v": dco_result["peak_spread"],
            "interpolated_note": "bands between the measured coarse codes are interpolated linearly in 1/f^2",
            "unwarped_note": "frequencies have the trapezoidal warping of the DCO deck's step taken out",
        })
        if not dco_result["band_holds"]:
            parameters["dco"]["nearest_band_note"] = ("no band holds 3.84 GHz, so lock_coarse is the band "
                                                      "with the nearest end")

        buffer_sensitivity, buffer_delay, cpu["dco_buffer"] = run_dco_buffer(env, work)
        rail, cpu["rail_transfer"] = run_rail_transfer(env, work, dco_result["band"], dco_result["hold_code"],
                                                       dco_result["amplitude"])
        tdc_sensitivity, cpu["tdc_supply"] = run_tdc_supply(env, work, tdc_step, tdc["gap_zero"])
        ref_sensitivity, ref_delay, cpu["ref_buffer"] = run_ref_buffer(env, work)
        parameters["supply"] = {
            "dco_pushing_rail_hz_per_v": dco_result["pushing"]["rail_hz_per_v"],
            "dco_pushing_direct_hz_per_v": dco_result["pushing"]["direct_hz_per_v"],
            "dco_pushing_direct_fast_hz_per_v": dco_result["pushing"]["direct_fast_hz_per_v"],
            "dco_pushing_direct_tau_s": dco_result["pushing"]["direct_tau_s"],
            "pushing_fit": {key: value for key, value in dco_result["pushing"].items()
                            if key not in ("rail_hz_per_v", "direct_hz_per_v", "direct_fast_hz_per_v",
                                           "direct_tau_s")},
            "rail_transfer": rail,
            "buffer_ps_per_mv": buffer_sensitivity,
            "tdc_ps_per_mv": tdc_sensitivity,
            "ref_buffer_ps_per_mv": ref_sensitivity,
            "buffer_delay_ps": buffer_delay,
            "ref_buffer_delay_ps": ref_delay,
        }

        device = run_noise(env, work, dco_result["bias_points"])
        cpu["noise"] = device["cpu"]
        stage = run_stage_noise(env, work, tdc["slew"], tdc["stage_delay"], ref_delay * 1e-12)
        cpu["stage_noise"] = stage["cpu"]
        parameters["noise"] = {
            "isf_rms_rad_per_c": dco_result["isf_rms"],
            "isf_dc_rad_per_c": dco_result["isf_dc"],
            "kick_c": KICK_CHARGE, "kicks": KICKS,
            "kick_phase_cycles": [float(p) for p in dco_result["phases"]],
            "kick_delay_s": [float(d) for d in dco_result["delays"]],
            "pair_a2_per_hz_1mhz": device["pair_1mhz"],
            "pair_white_a2_per_hz": device["pair_white"],
            "pair_flicker_corner_hz": device["pair_corner"],
            "pair_a2_per_hz_1mhz_by_phase": device["pair_by_phase"],
            "bias_a2_per_hz_1mhz": device["bias_1mhz"],
            "bias_white_a2_per_hz": device["bias_white"],
            "bias_flicker_corner_hz": device["bias_corner"],
            "bias_mirror_ratio": device["mirror_ratio"],
            "tdc_cell_v2_per_hz": stage["cell_v2_per_hz"],
            "tdc_jitter_rms_s": stage["tdc_jitter"],
            "ref_buffer_v2_per_hz": stage["ref_v2_per_hz"],
            "ref_buffer_jitter_rms_s": stage["ref_jitter"],
            "estimates": ["tdc_jitter_rms_s", "ref_buffer_jitter_rms_s", "pair_a2_per_hz_1mhz",
                          "pair_white_a2_per_hz", "pair_flicker_corner_hz", "bias_a2_per_hz_1mhz",
                          "bias_white_a2_per_hz", "bias_flicker_corner_hz"],
        }

    cpu["total"] = sum(cpu.values())
    parameters["cpu_s"] = {name: round(value, 1) for name, value in cpu.items()}
    for name, value in cpu.items():
        print(f"fit {name}: {value:.1f} CPU s", file=sys.stderr, flush=True)
    with open(work / f"parameters_{step}.json", "w") as stream:
        json.dump(parameters, stream, indent=1)
    return parameters
