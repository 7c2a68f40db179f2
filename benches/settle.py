#!/usr/bin/env python3

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "behavioural"))

import dco_divider  # noqa: E402
import dco_loads  # noqa: E402
import loop_lock  # noqa: E402
from deltank import measure  # noqa: E402

F_TARGET = 3.84e9
T_DCO = 1.0 / F_TARGET
T_REF = 32 * T_DCO
TARGET_CODE = 8
THERM_BITS = 40
FINE_LINES = 63
COARSE_BITS = 6
FINE_FRACTION_BITS = 8
PRESET_FINE_BITS = 6 + FINE_FRACTION_BITS
PHASE_ERROR = 100e-12

# The trapezoidal rule slows the tank by (2 pi h / T)^2 / 12, 5.2 MHz at T_DCO/50, so
# every fitted and searched frequency is divided by that factor. The behavioural DCO
# runs on the fitted table itself, so what is left of that error (0.15 MHz at typical)
# moves the preset code and not the settling.
FIT_STEP = T_DCO / 50
FIT_WARM_UP = 30.0e-9
FIT_RELEASE = 4.0e-9         # leaves the divider 26 ns to show two true ckr edges in the warm-up
FIT_SEGMENT = 2.1e-9
FIT_SETTLE = 0.7e-9
FIT_PERIODS = 4              # an even count, because the divider loads odd and even cycles unlike
FIT_CODES = (0, 21, 42, 63)  # the bank's units are alike, so the table is linear between them
FIT_WARM_CODE = 31
SEARCH_COARSE = (0, 63)

# T_DCO/18 and T_DCO/12.5 each changed three or four of the first 20 codes of a run at
# this step, and left arbiter readings that no common threshold explains.
STEP = T_DCO / 25
PRERUN_STOP = 4.1            # reference periods after the first edge, past the first true ckr pulse
HOLD_CYCLES = 12             # comparisons that must stay within one TDC step
FIRST_CHECK = 20             # comparisons before the run first pauses
MAX_COMPARISONS = 60
PAUSE_AFTER_CODE = 0.1e-9    # after the code of the last comparison is sampled
THERM_SAMPLE = 0.25e-9       # before the next reference edge, when the TDC register holds the code
EDGE_LOW, EDGE_HIGH = 0.2, 0.8
LOGIC_EDGE = 40e-12
PRESET_RISE = 0.2e-9         # before rst_n rises

LOGIC = ROOT / "build" / "cosim" / "deltank_cosim.vvp"
WRAPPER = ROOT / "rtl" / "deltank_cosim.sv"
BenchError = loop_lock.BenchError


class NotSettled(ValueError):
    """The phase never stayed within the band for long enough."""


# SETTLING TIME

def settle_time_ns(edges_s, phase_ps, lock_ps, band_ps, hold=HOLD_CYCLES):
    """Time from the first comparison to the one from which the phase stays within
    `band_ps` of `lock_ps` for `hold` comparisons, in ns, and that comparison's index."""
    edges = np.asarray(edges_s, dtype=float)
    phase = np.asarray(phase_ps, dtype=float)
    if edges.ndim != 1 or phase.ndim != 1 or edges.size != phase.size:
        raise ValueError("edges and phases must be 1-D and of one length")
    if edges.size < hold:
        raise ValueError(f"{edges.size} comparisons given, the hold needs {hold}")
    if not np.all(np.isfinite(edges)):
        raise ValueError("a comparison edge is not finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("comparison edges must rise")
    entry = measure.hold_entry(phase, lock_ps, band_ps, hold)
    if entry is None:
        raise NotSettled(f"the phase never stayed within {band_ps:.2f} ps of {lock_ps:.2f} ps "
                         f"for {hold} of the {phase.size} comparisons")
    return (edges[entry] - edges[0]) * 1e9, entry


def comparisons_needed(phase_ps, lock_ps, band_ps, hold=HOLD_CYCLES):
    """Count of comparisons by which a hold could first be complete: those seen, and
    the ones that the run inside the band at their end still lacks."""
    inside = np.abs(np.asarray(phase_ps, dtype=float) - lock_ps) <= band_ps
    run = int(np.argmin(inside[::-1])) if not np.all(inside) else inside.size
    return inside.size + hold - min(run, hold)


def tdc_bins(phase_ps, codes, gaps_ps, target=TARGET_CODE):
    """Lock phase, mean step and arbiter threshold of the TDC, in ps, and the count of
    arbiter readings that the threshold does not explain, from the stop less start
    arrival at every arbiter (`gaps_ps`, one row a comparison) and the codes.

    The lock phase is the skew at the pins of the transition from the target code to
    the next, where the gap at arbiter `target` meets the threshold. Each comparison at
    either code gives it as its skew less that gap's distance from the threshold.
    """
    phase = np.asarray(phase_ps, dtype=float)
    codes = np.asarray(codes, dtype=float)
    gaps = np.asarray(gaps_ps, dtype=float)
    if phase.ndim != 1 or codes.shape != phase.shape or gaps.ndim != 2 or gaps.shape[0] != phase.size:
        raise ValueError("one phase, one code and one row of gaps are needed for every comparison")
    stages = gaps.shape[1]
    if phase.size == 0 or stages <= target + 1:
        raise ValueError(f"{phase.size} comparisons and {stages} stages leave no transition at code {target}")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(codes)) and np.all(np.isfinite(gaps))):
        raise ValueError("a phase, code or gap is not finite")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > stages):
        raise ValueError(f"codes must be whole counts from 0 to {stages}")
    codes = codes.astype(int)

    # The threshold is the cut between the gaps of arbiters that read 1 and those that
    # read 0 with the fewest readings on the wrong side. With exact edges none is.
    ones = (np.arange(stages)[None, :] < codes[:, None]).ravel()
    order = np.argsort(gaps.ravel(), kind="stable")
    sorted_gaps, sorted_ones = gaps.ravel()[order], ones[order]
    misread = np.cumsum(sorted_ones)[:-1] + (np.sum(~sorted_ones) - np.cumsum(~sorted_ones)[:-1])
    best = np.flatnonzero(misread == misread.min())
    threshold = 0.5 * (sorted_gaps[best[0]] + sorted_gaps[best[-1] + 1])
    if sorted_gaps[best[-1] + 1] - sorted_gaps[best[0]] <= 0:
        raise ValueError("the arbiters' gaps leave no threshold between their readings")

    # bins where both arbiters read 1, so the start edge leads as in the TDC's own bench
    leading = np.arange(stages - 1)[None, :] + 1 < codes[:, None]
    counted = leading.any(axis=0)
    if not counted.any():
        raise ValueError("no comparison has two stages that read 1, so no bin is seen")
    bins = gaps[:, :-1] - gaps[:, 1:]
    per_stage = np.sum(np.where(leading, bins, 0.0), axis=0)[counted] / leading.sum(axis=0)[counted]
    step = float(np.mean(per_stage))
    if step <= 0:
        raise ValueError(f"the mean bin is {step:.2f} ps, so the lines do not converge")

    near = (codes == target) | (codes == target + 1)
    if not near.any():
        raise ValueError(f"no comparison read code {target} or {target + 1}")
    lock = float(np.mean(phase[near] - (gaps[near, target] - threshold)))
    return lock, step, float(threshold), int(misread.min())


# LOGIC PINS

def logic_pins(wrapper=WRAPPER):
    """Names of the logic's input and output vector elements, in vector order."""
    text = pathlib.Path(wrapper).read_text()
    widths = {}
    for direction, vector in (("input", "din"), ("output", "dout")):
        found = re.findall(rf"{direction}\s+logic\s*\[(\d+):(\d+)\]\s*{vector}_\d+", text)
        if not found:
            raise BenchError(f"{wrapper} declares no {vector} ports")
        widths[vector] = max(int(a) for pair in found for a in pair) + 1
    key = (widths["din"], widths["dout"])
    if key not in PIN_MAPS:
        raise BenchError(f"the logic's vectors are {key[0]} and {key[1]} bits, and no pin map has that size")
    return PIN_MAPS[key]


def expand(*groups):
    names = []
    for name, width in groups:
        names += [name] if width == 1 else [f"{name}{i}" for i in range(width)]
    return names


PIN_MAPS = {
    (62, 79): {
        "in": expand(("clk_ref", 1), ("rst_n", 1), ("therm", 40), ("preset_coarse", 6), ("preset_fine", 14)),
        "out": expand(("coarse", 6), ("fine", 63), ("div_rst", 1), ("tdc_mode", 1), ("bias_en", 1),
                      ("tdc_code", 6), ("acquiring", 1)),
    },
    (64, 85): {
        "in": expand(("clk_ref", 1), ("rst_n", 1), ("ckr", 1), ("preset_en", 1), ("therm", 40),
                     ("preset_coarse", 6), ("preset_fine", 14)),
        "out": expand(("coarse", 6), ("fine", 63), ("div_rst", 1), ("tdc_mode", 1), ("bias_en", 1),
                      ("tdc_code", 6), ("acquiring", 1), ("lock", 1), ("cal_fail", 1), ("state", 4)),
    },
}


# COARSE SEARCH

def trapezoid_factor(steps_per_cycle):
    return 1.0 - (2 * math.pi / steps_per_cycle) ** 2 / 12


def coarse_band(env, work):
    """Coarse code whose band holds 3.84 GHz near mid fine, from loop_lock's search deck."""
    segments = [(c, FIT_WARM_CODE) for c in SEARCH_COARSE]
    data = work / "search.data"
    cpu = loop_lock.run_ngspice(work, "search", loop_lock.search_deck(env, segments, data))
    found = np.array(loop_lock.segment_frequencies(data, len(segments)))
    found /= trapezoid_factor(T_DCO / loop_lock.STEP)
    fit = np.polyfit(SEARCH_COARSE, 1.0 / np.square(found), 1)
    band = int(round((1.0 / F_TARGET**2 - fit[1]) / fit[0]))
    return min(max(band, 0), 2**COARSE_BITS - 1), cpu


# BLOCK FIT

def fit_deck(env, coarse, data):
    vdd = env["vdd"]
    times = [0.0] + [FIT_WARM_UP + i * FIT_SEGMENT for i in range(len(FIT_CODES))]
    fine = [FIT_WARM_CODE] + list(FIT_CODES)
    stop = FIT_WARM_UP + len(FIT_CODES) * FIT_SEGMENT
    coarse_lines = "\n".join(f"vcoarse{i} coarse_drive{i} 0 {vdd * ((coarse >> i) & 1)}" for i in range(COARSE_BITS))
    buffers = "\n".join(f"xbc{i} coarse_drive{i} 0 0 vdd_dco vdd_dco c{i} sky130_fd_sc_hd__buf_1" for i in range(COARSE_BITS))
    codes = " ".join(f"c{i}" for i in range(COARSE_BITS)) + " " + " ".join(f"fine_drive{i}" for i in range(FINE_LINES))
    release = f"pwl(0 {vdd} {FIT_RELEASE:.4e} {vdd} {FIT_RELEASE + LOGIC_EDGE:.4e} 0)"
    return f"""settle block fit
.include {env['header']}
.include {env['netlist']}
.include {loop_lock.KIT_CELLS}
.include {ROOT / 'circuits' / 'dco.sp'}
.include {ROOT / 'circuits' / 'divider.sp'}
vsupply supply 0 {vdd}
ven en_drive 0 {vdd}
xben en_drive 0 0 supply supply en sky130_fd_sc_hd__buf_1
vrst rst_drive 0 {release}
xbrst rst_drive 0 0 supply supply div_rst sky130_fd_sc_hd__buf_1
{dco_loads.dco_with_loads(codes)}
* the release delay is read here, so div_rst carries its wire as in the top level
cw_div_rst div_rst 0 {{10f*wire_scale}}
{coarse_lines}
{buffers}
{loop_lock.code_sources('fine', fine, times, vdd, FINE_LINES)}
.ic v(tank_p)={loop_lock.RAIL + loop_lock.TANK_KICK} v(tank_n)={loop_lock.RAIL - loop_lock.TANK_KICK}
{dco_loads.amplitude_ic()}
.options klu
.save v(tank_p) v(tank_n) v(ckr) v(ckr_late) v(div_rst) v(rst_drive)
.tran {FIT_STEP:.4e} {stop:.4e} 0 {FIT_STEP:.4e}
.control
run
wrdata {data} v(tank_p) v(tank_n) v(ckr) v(ckr_late) v(div_rst) v(rst_drive)
rusage all
.endc
.end
"""


def edge_after(dco_edges, release, when):
    """Count of DCO edges after the release up to an output edge, and the delay from
    the last of them."""
    inside = dco_edges[(dco_edges > release) & (dco_edges <= when)]
    if inside.size == 0:
        raise BenchError(f"no DCO edge between the release and the edge at {when * 1e9:.3f} ns")
    return int(inside.size), when - inside[-1]


def transition_ps(t, v, vdd, edge, near):
    """20 to 80 % time of the output edge that crosses half supply at `near`."""
    low, high = measure.crossings(t, v, EDGE_LOW * vdd, edge), measure.crossings(t, v, EDGE_HIGH * vdd, edge)
    first, second = (low, high) if edge == "rise" else (high, low)
    start = first[first <= near]
    end = second[second >= near]
    if start.size == 0 or end.size == 0:
        raise BenchError(f"the {edge} edge at {near * 1e9:.3f} ns is not whole")
    return (end[0] - start[-1]) * 1e12


def fit_blocks(env, work, coarse):
    """DCO frequency at the fitted fine codes, and the divider's release and output timing."""
    vdd = env["vdd"]
    data = work / "fit.data"
    cpu = loop_lock.run_ngspice(work, "fit", fit_deck(env, coarse, data))
    waves = measure.read_wrdata(data, ["tank_p", "tank_n", "ckr", "ckr_late", "div_rst", "rst_drive"])
    t = waves["time"]
    diff = waves["tank_p"] - waves["tank_n"]
    dco_edges = measure.crossings(t, diff, 0.0, "rise")

    frequencies = []
    for index in range(len(FIT_CODES)):
        start = FIT_WARM_UP + index * FIT_SEGMENT + FIT_SETTLE
        window = dco_edges[(dco_edges >= start) & (dco_edges <= start - FIT_SETTLE + FIT_SEGMENT)]
        if window.size < FIT_PERIODS + 1:
            raise BenchError(f"{window.size} DCO edges at fine {FIT_CODES[index]}, need {FIT_PERIODS + 1}")
        frequencies.append(FIT_PERIODS / (window[FIT_PERIODS] - window[0]) / trapezoid_factor(T_DCO / FIT_STEP))
    if np.any(np.diff(frequencies) >= 0):
        listed = ", ".join(f"{f / 1e6:.1f}" for f in frequencies)
        raise BenchError(f"the fitted fine codes {FIT_CODES} at coarse {coarse} do not lower the DCO frequency "
                         f"in order ({listed} MHz)")

    half = vdd / 2
    drive = measure.crossings(t, waves["rst_drive"], half, "fall")
    release = measure.crossings(t, waves["div_rst"], half, "fall")
    if drive.size != 1 or release.size != 1:
        raise BenchError("the fit deck's divider reset did not fall exactly once")
    rises = measure.crossings(t, waves["ckr"], half, "rise")
    falls = measure.crossings(t, waves["ckr"], half, "fall")
    late_rises = measure.crossings(t, waves["ckr_late"], half, "rise")
    late_falls = measure.crossings(t, waves["ckr_late"], half, "fall")
    rises, falls = rises[rises > release[0]], falls[falls > release[0]]
    late_rises, late_falls = late_rises[late_rises > release[0]], late_falls[late_falls > release[0]]

    # the first ckr rise followed by one 32 DCO cycles later is the first true edge
    counts = [edge_after(dco_edges, release[0], when)[0] for when in rises]
    true = [i for i in range(len(counts) - 1) if counts[i + 1] - counts[i] == 32]
    if not true:
        raise BenchError("no two ckr edges 32 DCO cycles apart after the release")
    first = true[0]
    if first > 1:
        raise BenchError(f"{first} ckr edges before the first true one, the model allows one")
    first_edge, rise_latency = edge_after(dco_edges, release[0], rises[first])

    def offset(edges, what):
        after = edges[edges > rises[first]]
        if after.size == 0:
            raise BenchError(f"no {what} after the first true ckr edge")
        count, latency = edge_after(dco_edges, release[0], after[0])
        return count - first_edge, latency

    timing = {
        "first_edge": first_edge,
        "rise_latency": rise_latency,
        "fall": offset(falls, "ckr fall"),
        "late_rise": offset(late_rises, "ckr_late rise"),
        "late_fall": offset(late_falls, "ckr_late fall"),
        "false_rise": 0,
        "false_fall": 0,
        "release_delay": release[0] - drive[0] + LOGIC_EDGE / 2,
        "rise_ps": transition_ps(t, waves["ckr"], vdd, "rise", rises[first]),
        "fall_ps": transition_ps(t, waves["ckr"], vdd, "fall", falls[falls > rises[first]][0]),
    }
    if first == 1:
        false_falls = falls[falls < rises[first]]
        if false_falls.size != 1:
            raise BenchError(f"the false ckr pulse has {false_falls.size} falling edges")
        timing["false_rise"] = edge_after(dco_edges, release[0], rises[0])[0]
        timing["false_fall"] = edge_after(dco_edges, release[0], false_falls[0])[0]
    return np.array(frequencies), timing, cpu


def unit_table(frequencies):
    """DCO frequency at every fine unit count, linear between the fitted codes."""
    return np.interp(np.arange(FINE_LINES + 1), FIT_CODES, frequencies)


def preset_units(table):
    """Fine units, with fraction, that give 3.84 GHz on the fitted table."""
    if not table[-1] <= F_TARGET <= table[0]:
        raise BenchError(f"the band spans {table[-1] / 1e6:.1f} to {table[0] / 1e6:.1f} MHz and misses 3840")
    # the table falls with the code, so search it reversed
    return float(np.interp(F_TARGET, table[::-1], np.arange(FINE_LINES + 1)[::-1]))


# DRIVE OF THE RETIMER OUTPUT

def drive_deck(env):
    vdd = env["vdd"]
    return f"""settle retimer output drive
.include {env['header']}
.include {env['netlist']}
vsupply supply 0 {vdd}
* one converter held high and one held low, each output forced to half supply
vhigh_p high_p 0 {vdd - 0.1}
vhigh_n high_n 0 {vdd - 0.5}
xhigh high_p high_n out_high supply 0 retimer_tocmos
xlow high_n high_p out_low supply 0 retimer_tocmos
vforce_high out_high 0 {vdd / 2}
vforce_low out_low 0 {vdd / 2}
.control
op
print i(vforce_high) i(vforce_low)
.endc
.end
"""


def source_resistance(env, work):
    """Switching resistance of the retimer's output inverter, 0.75 vdd over its current
    at half supply, the usual estimate for an inverter that charges a load."""
    path = work / "drive.sp"
    path.write_text(drive_deck(env))
    before = os.times()
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True)
    after = os.times()
    (work / "drive.log").write_text(result.stdout + result.stderr)
    currents = re.findall(r"^i\(vforce_(high|low)\)\s*=\s*(\S+)", result.stdout, re.M)
    if result.returncode != 0 or len(currents) != 2:
        raise BenchError(f"the drive deck failed, see {work / 'drive.log'}")
    values = [abs(float(value)) for _, value in currents]
    if min(values) < 1e-6:
        raise BenchError("a retimer output held no current at half supply")
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return [0.75 * env["vdd"] / value for value in values], cpu


# SETTLING DECK

KIT_USED = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkbuf_4")


def kit_cells(env, work):
    """The few kit cells that the settling deck places, copied out of the kit's library.

    Cells that the listed blocks already bring are left out, since ngspice ignores a
    second definition.
    """
    have = set(re.findall(r"^\.subckt\s+(\S+)", pathlib.Path(env["netlist"]).read_text(), re.M | re.I))
    text = pathlib.Path(loop_lock.KIT_CELLS).read_text()
    blocks = []
    for name in KIT_USED:
        if name in have:
            continue
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"the kit library has no {name}")
        blocks.append(match.group(0))
    path = work / "kit_cells.spice"
    path.write_text("\n\n".join(blocks) + "\n")
    return path


def settle_deck(env, work, pins, model, fine_units, edges, saved, control):
    vdd = env["vdd"]
    coarse = model["coarse"]
    word = loop_lock.fine_word(fine_units)
    ties = {f"preset_coarse{i}": (coarse >> i) & 1 for i in range(COARSE_BITS)}
    ties.update({f"preset_fine{i}": (word >> i) & 1 for i in range(PRESET_FINE_BITS)})
    ties["preset_en"] = 1
    analog_in = {"clk_ref": "clk_ref_logic", "rst_n": "rstn_source", "ckr": "ckr_logic"}
    analog_in.update({f"therm{i}": f"therm{i}" for i in range(THERM_BITS)})

    sampled = [name for name in pins["in"] if name in analog_in]
    missing = [name for name in pins["in"] if name not in analog_in and name not in ties]
    if missing:
        raise BenchError(f"no source for logic inputs {missing}")
    observed = ["div_rst", "tdc_mode", "acquiring"] + expand(("coarse", COARSE_BITS))
    absent = [name for name in observed + expand(("fine", FINE_LINES)) if name not in pins["out"]]
    if absent:
        raise BenchError(f"the logic has no outputs {absent}")
    high = [name for name in pins["in"] if ties.get(name) == 1]
    low = [name for name in pins["in"] if ties.get(name) == 0]
    tied = "\n".join(f"a_{name} d_{name} tie_low" for name in low)
    therm = " ".join(f"therm{i}" for i in range(THERM_BITS))
    loads = "\n".join(f"xtherm{i} therm{i} 0 0 supply supply therm_load{i} sky130_fd_sc_hd__inv_1" for i in range(THERM_BITS))
    behavioural = dco_divider.deck_lines(model["table"], model["timing"], model["states"].name, model["ramps"],
                                         sum(model["drive"]) / 2, vdd)
    return f"""settle behavioural DCO and dividers around the TDC, reference buffer and logic
.include {env['header']}
.include {env['netlist']}
.include {kit_cells(env, work)}
vsupply supply 0 {vdd}
{loop_lock.reference_source(edges)}
vrstn rstn_source 0 pwl(0 0 {loop_lock.RELEASE_AT:.4e} 0 {loop_lock.RELEASE_AT + 100e-12:.4e} {vdd})

* REFERENCE BUFFER AND TDC
xref ref_in clk_ref supply 0 ref_buffer
xtdc clk_ref ckr ckr_late tdc_mode {therm} done supply 0 tdc_vernier
{loads}
xclk clk_ref 0 0 supply supply clk_ref_logic sky130_fd_sc_hd__clkbuf_4
xckr ckr 0 0 supply supply ckr_logic sky130_fd_sc_hd__buf_1
xmode tdc_mode_logic 0 0 supply supply tdc_mode sky130_fd_sc_hd__buf_1
cw_clk_ref clk_ref 0 {{20f*wire_scale}}
cw_ckr ckr 0 {{10f*wire_scale}}
cw_ckr_late ckr_late 0 {{10f*wire_scale}}
cw_mode tdc_mode 0 {{10f*wire_scale}}

* LOGIC
aadc [{' '.join(analog_in[name] for name in sampled)}] [{' '.join('d_' + name for name in sampled)}] to_logic
* The Icarus shim missed the value of an input held at 1 from the start in some runs,
* so the inputs tied high rise once, before the reset ends.
vpreset preset_level 0 pwl(0 0 {PRESET_RISE:.4e} 0 {PRESET_RISE + 50e-12:.4e} {vdd})
apreset [{' '.join('preset_level' for _ in high)}] [{' '.join('d_' + name for name in high)}] to_logic
{tied}
alogic [{' '.join('d_' + name for name in pins['in'])}] [{' '.join('d_' + name for name in pins['out'])}] logic
aobserve [{' '.join('d_' + name for name in observed)}] [{' '.join(observed).replace('tdc_mode', 'tdc_mode_logic')}] from_logic
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 t_rise={LOGIC_EDGE} t_fall={LOGIC_EDGE})
.model tie_low d_pulldown(load=1e-15)
* Both files are named from the run folder. The Icarus shim read no ports from the
* library when its absolute path held the corner's name.
.model logic d_cosim simulation="ivlng" sim_args=["{model['vvp'].name}"] delay=1e-12

{behavioural}
.ic v(xref.mean)={loop_lock.REF_SWING / 2}
* Bypass reuses the last evaluation of a MOSFET whose voltages have not moved, which
* most of the TDC's are at any instant. It saves 5 to 14 % of the load time.
.options klu bypass=1
.save {' '.join(f"v({name})" for name in saved)}
{control}
.end
"""


WAVES = (["clk_ref", "ckr", "div_rst", "tdc_mode", "acquiring"] + [f"coarse{i}" for i in range(COARSE_BITS)]
         + [f"therm{i}" for i in range(THERM_BITS)])
STAGES = [f"xtdc.s{k}" for k in range(THERM_BITS)] + [f"xtdc.f{k}" for k in range(THERM_BITS)]


def batch_control(stop, data, saved):
    return f""".tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}
.control
set xtrtol=7
run
wrdata {data} {' '.join(f"v({name})" for name in saved)}
rusage all
.endc"""


def checked_waves(waves, vdd, coarse, name):
    release = measure.crossings(waves["time"], waves["div_rst"], vdd / 2, "fall")
    if release.size:
        after = waves["time"] > release[0]
        bits = np.column_stack([waves[f"coarse{i}"][after] > vdd / 2 for i in range(COARSE_BITS)])
        seen = set((bits.astype(int) @ (1 << np.arange(COARSE_BITS))).tolist())
        if seen != {coarse}:
            raise BenchError(f"the coarse code left the fitted band {coarse} in {name}: {sorted(seen)}")
    return waves


def run_prerun(env, work, pins, model, fine_units, edges, stop):
    data = work / "prerun.data"
    deck = settle_deck(env, work, pins, model, fine_units, edges, WAVES, batch_control(stop, data, WAVES))
    cpu = loop_lock.run_ngspice(work, "prerun", deck)
    return checked_waves(measure.read_wrdata(data, WAVES), env["vdd"], model["coarse"], "prerun"), cpu


# PAUSED RUN

class Session:
    """ngspice in pipe mode, so that the settling run can pause after a comparison and
    go on from there."""

    def __init__(self, work, name, deck):
        (work / f"{name}.sp").write_text(deck)
        self.log_path = work / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.before = os.times()
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=work, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.marks = 0
        self.cpu = None

    def command(self, *commands):
        self.marks += 1
        mark = f"settle_mark_{self.marks}"
        self.process.stdin.write("\n".join(commands + (f"echo {mark}",)) + "\n")
        self.process.stdin.flush()
        said = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            said.append(line)
        else:
            raise BenchError(f"ngspice ended early, see {self.log_path}")
        self.log.writelines(said)
        self.log.flush()
        text = "".join(said)
        # A pause ends the transient with "simulation interrupted", so that alone is no failure.
        for words in ("Error:", "Timestep too small", "mismatched", "aborted"):
            if words in text:
                raise BenchError(f"ngspice reported '{words}', see {self.log_path}")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.log.writelines(self.process.stdout)
        self.process.wait()
        self.log.close()
        after = os.times()
        self.cpu = ((after.children_user - self.before.children_user)
                    + (after.children_system - self.before.children_system))


def pause_time(first, count):
    return first + count * T_REF - THERM_SAMPLE + PAUSE_AFTER_CODE


def read_comparisons(session, work, vdd, coarse, count):
    """Edges, phases, codes and stage gaps of the first `count` comparisons."""
    data = work / "settle.data"
    data.unlink(missing_ok=True)
    session.command(f"wrdata {data.name} " + " ".join(f"v({name})" for name in WAVES + STAGES))
    waves = checked_waves(measure.read_wrdata(data, WAVES + STAGES), vdd, coarse, "settle")
    _, ref, skew = loop_lock.comparisons(waves, vdd)
    codes = cycle_codes(waves, vdd, ref)
    if min(len(codes), len(skew)) < count:
        raise BenchError(f"{min(len(codes), len(skew))} comparisons read where the pause allows {count}")
    ref, skew, codes = ref[:count], skew[:count], codes[:count]
    mode = measure.sample_bits(waves["time"], {"tdc_mode": waves["tdc_mode"]}, ref, vdd / 2)[:, 0]
    if mode.any():
        raise BenchError(f"the TDC was in mode 1 at comparison {int(np.argmax(mode))}")
    return waves, ref, skew, codes, stage_gaps(waves, vdd, ref)


def settling_run(env, work, pins, model, fine_units, edges, first):
    """The settling run, paused where the hold could first be complete and ended once it
    is, or after MAX_COMPARISONS."""
    vdd = env["vdd"]
    stop = pause_time(first, MAX_COMPARISONS) + PAUSE_AFTER_CODE
    session = Session(work, "settle", settle_deck(env, work, pins, model, fine_units, edges, WAVES + STAGES, ""))
    count = FIRST_CHECK
    try:
        session.command("set xtrtol=7", f"stop when time > {pause_time(first, count):.6e}",
                        f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}")
        while True:
            readings = read_comparisons(session, work, vdd, model["coarse"], count)
            _, _, skew, codes, gaps = readings
            if np.isin(codes, (TARGET_CODE, TARGET_CODE + 1)).any():
                lock, step, _, _ = tdc_bins(skew, codes, gaps)
                if measure.hold_entry(skew, lock, step, HOLD_CYCLES) is not None:
                    break
                needed = comparisons_needed(skew, lock, step)
            else:
                # no lock phase yet, and a phase within one step of it reads 7 to 10
                needed = comparisons_needed(codes, TARGET_CODE + 0.5, 1.5)
            if count >= MAX_COMPARISONS:
                break
            count = min(needed, MAX_COMPARISONS)
            session.command("delete all", f"stop when time > {pause_time(first, count):.6e}", "resume")
        session.command("rusage all")
    finally:
        session.close()
    return readings, session.cpu


def stage_gaps(waves, vdd, ref):
    """Stop less start arrival at every arbiter in each comparison, in ps."""
    t = waves["time"]
    gaps = np.empty((ref.size, THERM_BITS))
    for k in range(THERM_BITS):
        start = measure.crossings(t, waves[f"xtdc.s{k}"], vdd / 2, "rise")
        stop = measure.crossings(t, waves[f"xtdc.f{k}"], vdd / 2, "rise")
        for i, edge in enumerate(ref):
            s = start[(start > edge) & (start < edge + 0.75 * T_REF)]
            f = stop[(stop > edge) & (stop < edge + 0.75 * T_REF)]
            if s.size == 0 or f.size == 0:
                raise BenchError(f"stage {k} has no start or stop edge in comparison {i}")
            gaps[i, k] = (f[0] - s[0]) * 1e12
    return gaps


def cycle_codes(waves, vdd, ref):
    """Count of ones that the TDC register holds just before the next reference edge."""
    at = ref + T_REF - THERM_SAMPLE
    at = at[at < waves["time"][-1]]
    bits = measure.sample_bits(waves["time"], {f"therm{i}": waves[f"therm{i}"] for i in range(THERM_BITS)}, at, vdd / 2)
    return measure.thermometer_code(bits)


def pin_edges(waves, vdd, ref):
    """20 to 80 % rise and fall of ckr at the TDC pin, at its first edges after the release."""
    t = waves["time"]
    rise = measure.crossings(t, waves["ckr"], vdd / 2, "rise")
    fall = measure.crossings(t, waves["ckr"], vdd / 2, "fall")
    rise = rise[rise > ref[0] - T_REF / 2]
    fall = fall[fall > rise[0]]
    if fall.size == 0:
        raise BenchError("no ckr fall after the first comparison")
    return transition_ps(t, waves["ckr"], vdd, "rise", rise[0]), transition_ps(t, waves["ckr"], vdd, "fall", fall[0])


def corrected_ramp(ramp, target_ps, pin_ps):
    """Bridge ramp that gives the fitted 20 to 80 % time at the pin, taking the RC part
    as adding in quadrature to 0.6 of the ramp."""
    rc = pin_ps**2 - (0.6 * ramp * 1e12) ** 2
    wanted = target_ps**2 - max(rc, 0.0)
    return max(math.sqrt(max(wanted, (0.3 * target_ps) ** 2)) / 0.6, 5.0) * 1e-12


def main():
    env = loop_lock.corner()
    work = env["dir"]
    vdd = env["vdd"]
    pins = logic_pins()
    # a copy, so that a rebuild of the logic cannot change it between the decks
    if not LOGIC.is_file():
        raise BenchError(f"{LOGIC} is missing, run make cosim")
    shutil.copyfile(LOGIC, work / "deltank_cosim.vvp")

    # FIT AT THIS CORNER
    coarse, cpu_search = coarse_band(env, work)
    cpu_fit = 0.0
    for _ in range(3):
        frequencies, timing, cpu = fit_blocks(env, work, coarse)
        cpu_fit += cpu
        table = unit_table(frequencies)
        if table[0] < F_TARGET and coarse > 0:
            coarse -= 1
        elif table[-1] > F_TARGET and coarse < 2**COARSE_BITS - 1:
            coarse += 1
        else:
            break
    else:
        raise BenchError(f"no coarse band near {coarse} holds 3.84 GHz")
    units = preset_units(table)
    steps = -np.diff(table)
    resistance, cpu_drive = source_resistance(env, work)
    record = {"coarse": coarse, "preset_units": units, "fit_codes": list(FIT_CODES), "fit_hz": list(frequencies),
              "timing": timing, "drive_ohm": resistance}
    (work / "settle_fit.json").write_text(json.dumps(record, indent=1) + "\n")

    # PRERUN
    # Up to the first comparison, which the reference is then moved against so that
    # it reads PHASE_ERROR late. The bridge ramps are set from the pin edges seen here.
    model = {
        "coarse": coarse,
        "table": table,
        "timing": timing,
        "drive": resistance,
        "ramps": (timing["rise_ps"] / 0.6e12, timing["fall_ps"] / 0.6e12),
        "states": dco_divider.write_states(work, timing),
        "vvp": work / "deltank_cosim.vvp",
    }
    stop = loop_lock.FIRST_REF_EDGE + PRERUN_STOP * T_REF
    edges = loop_lock.reference_edges(0.0, 10**6, stop)
    waves, cpu_pre = run_prerun(env, work, pins, model, units, edges, stop)
    release, ref, skew = loop_lock.comparisons(waves, vdd)
    pin_rise, pin_fall = pin_edges(waves, vdd, ref)
    ramps = model["ramps"]
    model["ramps"] = (corrected_ramp(ramps[0], timing["rise_ps"], pin_rise),
                      corrected_ramp(ramps[1], timing["fall_ps"], pin_fall))

    # SETTLING RUN
    # The model's delays give back half of any change of the ramps, so the first
    # comparison keeps the skew that the prerun read.
    release_edge = int(np.searchsorted(np.array(edges), release)) - 1
    shift = skew[0] * 1e-12 - PHASE_ERROR
    first = ref[0] + shift
    edges = loop_lock.reference_edges(shift, release_edge, pause_time(first, MAX_COMPARISONS) + T_REF)
    (waves, ref, skew, codes, gaps), cpu_run = settling_run(env, work, pins, model, units, edges, first)
    cost = loop_lock.usage(work, "settle")
    count = ref.size
    run_rise, run_fall = pin_edges(waves, vdd, ref)

    with open(work / "settle_cycles.txt", "w") as table_file:
        table_file.write("# comparison edge (ns), ckr minus reference at the TDC pins (ps), TDC code, "
                         f"stop less start at arbiters 0 to {THERM_BITS - 1} (ps)\n")
        for edge, phase, code, row in zip(ref * 1e9, skew, codes, gaps):
            table_file.write(f"{edge:.4f} {phase:.3f} {code:d} " + " ".join(f"{gap:.2f}" for gap in row) + "\n")

    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {units:.3f}")
    print(f"fit_mhz_at_preset_integer = {table[int(units)] / 1e6:.3f}")
    print(f"fine_step_mhz = {steps[int(units)] / 1e6:.4f}")
    print(f"fine_step_mean_mhz = {np.mean(steps) / 1e6:.4f}")
    print(f"first_ckr_dco_edges = {timing['first_edge']}")
    print(f"false_ckr_edge = {timing['false_rise']}")
    print(f"ckr_latency_ps = {timing['rise_latency'] * 1e12:.1f}")
    print(f"ckr_late_after_ckr_dco_edges = {timing['late_rise'][0]}")
    print(f"retimer_rise_ps = {timing['rise_ps']:.1f}")
    print(f"retimer_fall_ps = {timing['fall_ps']:.1f}")
    print(f"pin_rise_ps = {run_rise:.1f}")
    print(f"pin_fall_ps = {run_fall:.1f}")
    print(f"drive_ohm = {sum(resistance) / 2:.0f}")
    for index, (phase, code) in enumerate(zip(skew, codes)):
        print(f"phase_ps_{index:02d} = {phase:.2f}")
        print(f"code_{index:02d} = {code}")
    lock, step, threshold, misread = tdc_bins(skew, codes, gaps)
    print(f"initial_error_ps = {skew[0]:.1f}")
    print(f"arbiter_threshold_ps = {threshold:.2f}")
    print(f"arbiter_misreads = {misread}")
    print(f"mean_step_ps = {step:.2f}")
    print(f"lock_phase_ps = {lock:.2f}")
    print(f"final_error_ps = {np.mean(skew[-HOLD_CYCLES:]) - lock:.2f}")
    print(f"final_error_steps = {(np.mean(skew[-HOLD_CYCLES:]) - lock) / step:.2f}")
    print(f"comparisons_run = {count}")
    print(f"step_ps = {STEP * 1e12:.2f}")
    print(f"cpu_search_s = {cpu_search:.0f}")
    print(f"cpu_fit_s = {cpu_fit:.0f}")
    print(f"cpu_drive_s = {cpu_drive:.1f}")
    print(f"cpu_prerun_s = {cpu_pre:.0f}")
    print(f"cpu_run_s = {cpu_run:.0f}")
    used = os.times()
    print(f"cpu_total_s = {used.user + used.system + used.children_user + used.children_system:.0f}")
    print(f"run_points = {cost['points']:.0f}")
    print(f"run_rejected = {cost['rejected']:.0f}")
    print(f"run_iterations = {cost['iterations']:.0f}")
    print(f"run_ms_per_point = {cost['analysis_s'] / cost['points'] * 1e3:.1f}")
    settle, entry = settle_time_ns(ref, skew, lock, step)
    print(f"entry_comparison = {entry}")
    print(f"settle_ns = {settle:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as problem:
        print(f"settle: {problem}", file=sys.stderr)
        sys.exit(1)
