#!/usr/bin/env python3

import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

import dco_loads  # noqa: E402
from deltank import measure  # noqa: E402

F_TARGET = 3.84e9
T_DCO = 1.0 / F_TARGET
T_REF = 32 * T_DCO
# Trapezoidal integration runs the tank slow by about (2 pi h / T)^2 / 12, so every
# deck of this bench uses one step, and the preset is read in the loop deck itself.
STEP = T_DCO / 25
COSIM_LIBRARY = "deltank_cosim.vvp"
TARGET_CODE = 8
PHASE_ERROR = 100e-12
REF_EDGE = 200e-12
REF_SWING = 1.8
# The tank's centre tap sits on the regulated rail, and a start kick splits it by 0.2 V.
RAIL = 1.35
TANK_KICK = 0.1
COARSE_BITS = 6
FINE_LINES = 63
FINE_FRACTION_BITS = 8
PRESET_FINE_BITS = 6 + FINE_FRACTION_BITS
THERM_BITS = 40
CODE_BITS = 6
STATE_BITS = 4

SEARCH_COARSE = (0, 21, 42, 63)
SEARCH_FINE = 31
# The amplitude loop takes about 25 ns to bring the swing down from its start, and the
# coarse bank a few ns to settle after a code change, so each search deck holds its
# first code 30 ns and every later one 6 ns, measuring the last 2 ns.
WARM_UP = 30.0e-9
SEGMENT = 6.0e-9
SEGMENT_SETTLE = 4.0e-9
PRERUNS = 4

RELEASE_AT = 0.5e-9          # rst_n rises before the first reference edge
FIRST_REF_EDGE = 1.5e-9
# Counting from 0, the coarse preset loads on edge 0 and the fine preset reaches its
# lines on edge 2, where the divider leaves reset. Edge 3 makes the first comparison and
# the fine code first moves on edge 8. Edges 3 to 4 hold one whole cycle at the preset
# code with every block running.
PRESET_WINDOW = (3, 4)
RESIDUAL_CYCLES = 10


class BenchError(RuntimeError):
    pass


# ENVIRONMENT

def corner():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise BenchError(f"signoff variable {missing} is not set")


KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def levels():
    # the kit cells at the logic boundary sit in the levels, which signoff does not list
    files = [KIT_CELLS] + [ROOT / "circuits" / name for name in ("dco.sp", "divider.sp", "deltank.sp")]
    return "\n".join(f".include {path}" for path in files)


def progress(text):
    # A locking run takes half an hour, so every deck reports as it starts and ends.
    # These lines go to stderr, where no figure is read.
    print(f"{pathlib.Path(sys.argv[0]).stem}: {text}", file=sys.stderr, flush=True)


def run_ngspice(work, name, deck):
    path = work / f"{name}.sp"
    path.write_text(deck)
    # ngspice lowercases the d_cosim model's sim_args, so the library is copied into the
    # run folder and named there without a path
    if "d_cosim" in deck:
        shutil.copyfile(ROOT / "build" / "cosim" / COSIM_LIBRARY, work / COSIM_LIBRARY)
    log = work / f"{name}.log"
    progress(f"{name}: started")
    before = os.times()
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    after = os.times()
    progress(f"{name}: ended after {after.children_user - before.children_user + after.children_system - before.children_system:.0f} CPU s")
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "simulation interrupted" in text or "Error:" in text:
        raise BenchError(f"ngspice failed in {name}, see {log}")
    # d_cosim only warns when the logic's vectors do not match the deck's bridges
    if "mismatched" in text:
        raise BenchError(f"the logic's pin map does not match the deck in {name}, see {log}")
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


USAGE = {
    "points": "Transient timepoints",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "load_s": "Transient load time",
    "analysis_s": "Transient analysis time",
}


def usage(work, name):
    """The transient figures that `rusage all` wrote to a deck's log."""
    text = (work / f"{name}.log").read_text(errors="replace")
    found = {}
    for key, label in USAGE.items():
        match = re.search(rf"^{label} = (\S+)", text, re.M)
        if not match:
            raise BenchError(f"{name}.log has no '{label}' line from rusage")
        found[key] = float(match.group(1))
    return found


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


# PRESET SEARCH

def code_sources(prefix, codes, times, vdd, count):
    """PWL sources that step a code at the given times."""
    lines = []
    for bit in range(count):
        points = []
        level = None
        for when, code in zip(times, codes):
            new = vdd * ((code >> bit) & 1) if prefix == "coarse" else vdd * (1 if bit < code else 0)
            if level is None:
                points.append(f"0 {new}")
            elif new != level:
                points.append(f"{when:.6e} {level}")
                points.append(f"{when + 40e-12:.6e} {new}")
            level = new
        lines.append(f"v{prefix}{bit} {prefix}_drive{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def segment_ends(count):
    return [WARM_UP + (i + 1) * SEGMENT for i in range(count)]


def search_deck(env, segments, data):
    vdd = env["vdd"]
    times = [0.0] + segment_ends(len(segments))[:-1]
    coarse = [c for c, _ in segments]
    fine = [f for _, f in segments]
    # coarse lines pass a kit buffer as in the top level, fine lines drive the bank's own inverters
    buffers = [f"xbc{i} coarse_drive{i} 0 0 vdd_dco vdd_dco c{i} sky130_fd_sc_hd__buf_1" for i in range(COARSE_BITS)]
    codes = " ".join(f"c{i}" for i in range(COARSE_BITS)) + " " + " ".join(f"fine_drive{i}" for i in range(FINE_LINES))
    return f"""loop_lock preset search
.include {env['header']}
.include {env['netlist']}
{levels()}
vsupply supply 0 {vdd}
ven en_drive 0 {vdd}
xben en_drive 0 0 supply supply en sky130_fd_sc_hd__buf_1
vrst rst_drive 0 0
xbrst rst_drive 0 0 supply supply div_rst sky130_fd_sc_hd__buf_1
{dco_loads.dco_with_loads(codes)}
{chr(10).join(buffers)}
{code_sources('coarse', coarse, times, vdd, COARSE_BITS)}
{code_sources('fine', fine, times, vdd, FINE_LINES)}
.ic v(tank_p)={RAIL + TANK_KICK} v(tank_n)={RAIL - TANK_KICK}
{dco_loads.amplitude_ic()}
.options klu
.save v(tank_p) v(tank_n) v({dco_loads.AMPLITUDE_NODE})
.tran {STEP:.4e} {segment_ends(len(segments))[-1]:.4e} 0 {STEP:.4e}
.control
run
wrdata {data} v(tank_p) v(tank_n) v({dco_loads.AMPLITUDE_NODE})
.endc
.end
"""


def segment_frequencies(data, count):
    waves = measure.read_wrdata(data, ["tank_p", "tank_n", "amplitude"])
    t = waves["time"]
    diff = waves["tank_p"] - waves["tank_n"]
    return [measure.frequency_hz(t, diff, 0.0, end - SEGMENT + SEGMENT_SETTLE, end) for end in segment_ends(count)]


def segment_amplitude_levels(data, count):
    """The amplitude loop's output over each segment's measuring window."""
    waves = measure.read_wrdata(data, ["tank_p", "tank_n", "amplitude"])
    t = waves["time"]
    levels = []
    for end in segment_ends(count):
        inside = (t >= end - SEGMENT + SEGMENT_SETTLE) & (t <= end)
        if not np.any(inside):
            raise BenchError(f"no samples in the search window ending at {end * 1e9:.2f} ns")
        levels.append(float(np.mean(waves["amplitude"][inside])))
    return levels


def search(env, work):
    """Coarse code and fine step near 3.84 GHz, from the DCO level alone."""
    cpu = 0.0
    first = [(c, SEARCH_FINE) for c in SEARCH_COARSE]
    data = work / "search1.data"
    cpu += run_ngspice(work, "search1", search_deck(env, first, data))
    freqs = segment_frequencies(data, len(first))

    # tank capacitance is close to linear in the coarse code, so fit 1/f^2
    fit = np.polyfit(SEARCH_COARSE, 1.0 / np.square(freqs), 1)
    guess = int(round((1.0 / F_TARGET**2 - fit[1]) / fit[0]))
    guess = min(max(guess, 1), 2**COARSE_BITS - 2)

    second = [(guess - 1, SEARCH_FINE), (guess, SEARCH_FINE), (guess + 1, SEARCH_FINE), (guess, 0), (guess, 62)]
    data = work / "search2.data"
    cpu += run_ngspice(work, "search2", search_deck(env, second, data))
    freqs = segment_frequencies(data, len(second))

    best = int(np.argmin([abs(f - F_TARGET) for f in freqs[:3]]))
    coarse = guess - 1 + best
    step = (freqs[3] - freqs[4]) / 62.0
    if step <= 0:
        raise BenchError("fine code does not lower the DCO frequency")
    fine = SEARCH_FINE + (freqs[best] - F_TARGET) / step
    neighbours = {guess - 1 + k: f for k, f in enumerate(freqs[:3])}
    amplitude = segment_amplitude_levels(data, len(second))[best]
    return coarse, min(max(fine, 0.0), 62.0), freqs[best], step, cpu, neighbours, amplitude


# WHOLE LOOP

def reference_edges(shift, shift_after, stop):
    """Rising-edge centres of the reference, moved by `shift` after edge `shift_after`."""
    edges = []
    k = 0
    while True:
        t = FIRST_REF_EDGE + k * T_REF + (shift if k > shift_after else 0.0)
        if t > stop:
            return edges
        edges.append(t)
        k += 1


def reference_source(edges):
    half = REF_EDGE / 2
    points = ["0 0"]
    for t in edges:
        points.append(f"{t - half:.6e} 0")
        points.append(f"{t + half:.6e} {REF_SWING}")
        fall = t + T_REF / 2
        points.append(f"{fall - half:.6e} {REF_SWING}")
        points.append(f"{fall + half:.6e} 0")
    return f"vref ref_source 0 pwl({' '.join(points)})\nrref ref_source ref_in 50"


def fine_word(units):
    """Preset fine code in fine units as the logic's 6.8 fixed-point word."""
    word = int(round(units * 2**FINE_FRACTION_BITS))
    return min(max(word, 0), (62 << FINE_FRACTION_BITS) + 2**FINE_FRACTION_BITS - 1)


def loop_deck(env, coarse, fine, edges, stop, data, with_tank=False, extra_saves=(), load_supply="supply",
              amplitude=None):
    vdd = env["vdd"]
    therm = " ".join(f"therm_logic{i}" for i in range(THERM_BITS))
    coarse_nodes = " ".join(f"coarse_logic{i}" for i in range(COARSE_BITS))
    fine_nodes = " ".join(f"fine_logic{i}" for i in range(FINE_LINES))
    presets = [(f"d_pcoarse{i}", bit) for i, bit in enumerate(bits(coarse, COARSE_BITS))]
    presets += [(f"d_pfine{i}", bit) for i, bit in enumerate(bits(fine_word(fine), PRESET_FINE_BITS))]
    presets = [("d_preset_en", 1)] + presets
    sampled = ["d_clk", "d_rstn", "d_ckr"]
    therm_in = [f"d_therm{i}" for i in range(THERM_BITS)]
    # din order of deltank_cosim: clk_ref, rst_n, ckr, preset_en, therm, preset_coarse, preset_fine
    digital_in = sampled + ["d_preset_en"] + therm_in + [name for name, _ in presets[1:]]
    tie = "\n".join(f"a{name} {name} {'tie_high' if bit else 'tie_low'}" for name, bit in presets)
    state_bits = [f"state{i}" for i in range(STATE_BITS)]
    digital_out = ([f"d_coarse{i}" for i in range(COARSE_BITS)] + [f"d_fine{i}" for i in range(FINE_LINES)]
                   + ["d_divrst", "d_mode", "d_biasen"] + [f"d_code{i}" for i in range(CODE_BITS)]
                   + ["d_acquiring", "d_lock", "d_calfail"] + [f"d_{name}" for name in state_bits])
    analog_out = ([f"coarse_logic{i}" for i in range(COARSE_BITS)] + [f"fine_logic{i}" for i in range(FINE_LINES)]
                  + ["div_rst_logic", "tdc_mode_logic", "bias_en_logic"] + [f"code{i}" for i in range(CODE_BITS)]
                  + ["acquiring", "lock", "cal_fail"] + state_bits)
    vvp = COSIM_LIBRARY
    saved = (["v(xtop.clk_ref)", "v(xtop.ckr)", "v(xtop.div_rst)", "v(acquiring)"] + [f"v(code{i})" for i in range(CODE_BITS)]
             + [f"v(fine_logic{i})" for i in range(FINE_LINES)])
    if with_tank:
        saved += ["v(xtop.tank_p)", "v(xtop.tank_n)"]
    saved += list(extra_saves)
    load_source = "" if load_supply == "supply" else f"v{load_supply} {load_supply} 0 {vdd}\n"
    return f"""loop_lock whole loop
.include {env['header']}
.include {env['netlist']}
{levels()}
* A node named like a parameter (vdd) on a long instance line is read as that
* parameter by ngspice, so the supply node is called supply.
vsupply supply 0 {vdd}
{reference_source(edges)}
vrstn rstn_source 0 pwl(0 0 {RELEASE_AT:.4e} 0 {RELEASE_AT + 100e-12:.4e} {vdd})

* LOOP
xtop ref_in clk_out clk_ref_logic ckr_logic {therm} {coarse_nodes} {fine_nodes}
+ div_rst_logic tdc_mode_logic bias_en_logic supply 0 deltank

* CLOCK OUTPUT LOAD
{load_source}xload clk_out 0 0 {load_supply} {load_supply} clk_far sky130_fd_sc_hd__clkbuf_16
cload clk_out 0 50f

* LOGIC
aadc [clk_ref_logic rstn_source ckr_logic {therm}] [{' '.join(sampled + therm_in)}] to_logic
{tie}
alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic
adac [{' '.join(digital_out)}] [{' '.join(analog_out)}] from_logic
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 t_rise=40e-12 t_fall=40e-12)
.model tie_high d_pullup(load=1e-15)
.model tie_low d_pulldown(load=1e-15)
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12

* The reference buffer's mean has a 200 ns time constant, so it starts at mid-swing.
* d_cosim drives its bridges only from its first event, so they show 0 V at the operating
* point although every output has a reset value. Without bias at the operating point the
* tank's start-up kick decays and ckr never starts, so bias_en and div_rst start high.
.ic v(xtop.tank_p)={RAIL + TANK_KICK} v(xtop.tank_n)={RAIL - TANK_KICK} v(xtop.xref.mean)={REF_SWING / 2}
{dco_loads.amplitude_ic('xtop.', amplitude)}
.ic v(xtop.bias_en)={vdd} v(xtop.div_rst)={vdd}
.options klu
.save {' '.join(saved)}
.tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}
.control
* XSPICE lowers trtol to 1 when the deck holds A devices, which held the step below
* its maximum and rejected a quarter of the points. 7 is the analog default.
set xtrtol=7
run
wrdata {data} {' '.join(saved)}
rusage all
.endc
.end
"""


def loop_waves(data, with_tank=False):
    names = (["clk_ref", "ckr", "div_rst", "acquiring"] + [f"code{i}" for i in range(CODE_BITS)]
             + [f"fine{i}" for i in range(FINE_LINES)])
    if with_tank:
        names += ["tank_p", "tank_n"]
    return measure.read_wrdata(data, names)


def reference_rises(waves, vdd):
    return measure.crossings(waves["time"], waves["clk_ref"], vdd / 2, "rise")


def comparisons(waves, vdd):
    """Reference edges that the TDC compares with ckr, and the skews."""
    t = waves["time"]
    half = vdd / 2
    release = measure.crossings(t, waves["div_rst"], half, "fall")
    if len(release) == 0:
        raise BenchError("the logic never released the divider")
    ref = reference_rises(waves, vdd)
    ckr = measure.crossings(t, waves["ckr"], half, "rise")
    ref = ref[ref > release[0] + T_REF / 2]
    if len(ckr) == 0 or len(ref) == 0:
        raise BenchError("no ckr or reference edge after the divider release")
    ref = ref[ref < ckr[-1] + T_REF / 2]
    return release[0], ref, measure.phase_errors_ps(ref, ckr)


def cycle_readings(waves, vdd, ref):
    """The TDC code of every comparison, the fine units that it led to, and whether
    the logic was still acquiring when it set them.

    The logic shows a code two edges after its measurement and sets the fine lines
    from it on the fifth, so both are read mid-cycle.
    """
    t = waves["time"]
    half = vdd / 2
    code_at = ref + 2.5 * T_REF
    code_at = code_at[code_at < t[-1]]
    code_bits = measure.sample_bits(t, {f"code{i}": waves[f"code{i}"] for i in range(CODE_BITS)}, code_at, half)
    codes = code_bits @ (1 << np.arange(CODE_BITS))
    units_at = ref + 5.5 * T_REF
    units_at = units_at[units_at < t[-1]]
    lines = measure.sample_bits(t, {f"fine{i}": waves[f"fine{i}"] for i in range(FINE_LINES)}, units_at, half)
    acquiring = measure.sample_bits(t, {"acquiring": waves["acquiring"]}, units_at, half)[:, 0]
    return codes, lines.sum(axis=1), acquiring


def preset_frequency(waves, vdd):
    """DCO frequency over the whole reference cycle that still runs at the preset code."""
    edges = reference_rises(waves, vdd)
    first, last = PRESET_WINDOW
    if len(edges) <= last:
        raise BenchError(f"{len(edges)} reference edges, the preset window needs {last + 1}")
    diff = waves["tank_p"] - waves["tank_n"]
    return measure.frequency_hz(waves["time"], diff, 0.0, edges[first], edges[last])


def time_slice(env, work, coarse, fine, length):
    """Cost of a slice of the whole-loop deck, for the simulation-time record."""
    edges = reference_edges(0.0, 10**6, length)
    data = work / "slice.data"
    cpu = run_ngspice(work, "slice", loop_deck(env, coarse, fine, edges, length, data))
    cost = usage(work, "slice")
    print(f"slice_ns = {length * 1e9:.0f}")
    print(f"slice_cpu_s = {cpu:.1f}")
    print(f"slice_points = {cost['points']:.0f}")
    print(f"slice_rejected = {cost['rejected']:.0f}")
    print(f"slice_iterations = {cost['iterations']:.0f}")


def find_preset(env, work):
    """Coarse code and fractional fine preset that hold 3.84 GHz in the loop deck, and the
    prerun's first skew, release edge and reference edges."""
    vdd = env["vdd"]
    coarse, search_fine, f_search, fine_step, cpu_search, neighbours, amplitude = search(env, work)
    cpu_pre = 0.0

    # PRERUN
    # The whole loop from an integer fine code, up to the edge that ends the preset
    # window, gives the DCO frequency with the loop's own loads and step, and the skew of
    # the first comparison. The fraction that the search's step adds takes the DCO to
    # 3.84 GHz, and it is loaded into the integrator. The divider's first edge depends on
    # the DCO phase at its release, so the loop must run the prerun's integer code, and a
    # preset more than 0.4 unit outside that integer code gets a prerun of its own.
    fine = int(np.floor(search_fine))
    readings = []
    for prerun in range(1, PRERUNS + 1):
        stop = FIRST_REF_EDGE + PRESET_WINDOW[1] * T_REF + 0.3e-9
        edges = reference_edges(0.0, 10**6, stop)
        data = work / f"prerun{prerun}.data"
        cpu_pre += run_ngspice(work, f"prerun{prerun}", loop_deck(env, coarse, fine, edges, stop, data, with_tank=True,
                                                                amplitude=amplitude))
        waves = loop_waves(data, with_tank=True)
        f_prerun = preset_frequency(waves, vdd)
        release, ref, skew = comparisons(waves, vdd)
        # the bank is not linear, so a second prerun gives the local step
        readings.append((fine, f_prerun))
        slope = fine_step
        if len(readings) > 1 and readings[-1][0] != readings[-2][0]:
            slope = (readings[-2][1] - readings[-1][1]) / (readings[-1][0] - readings[-2][0])
            if slope <= 0:
                raise BenchError(f"fine codes {readings[-2][0]} and {readings[-1][0]} do not order the frequency")
        preset = fine + (f_prerun - F_TARGET) / slope
        if not 0.0 <= preset <= 62.0:
            # The search deck reads the bands before the DCO has settled as far as the
            # loop deck has, so the preset may land in the next band. Its fine code there
            # comes from the search's step between the two bands.
            moved = coarse + (1 if preset > 62.0 else -1)
            if moved not in neighbours or prerun == PRERUNS:
                raise BenchError(f"the preset fine code {preset:.2f} lies outside the bank "
                                 f"({f_prerun / 1e6:.1f} MHz at coarse {coarse}, fine {fine})")
            preset += (neighbours[moved] - neighbours[coarse]) / fine_step
            coarse = moved
            readings = []
            fine = int(np.floor(min(max(preset, 0.0), 62.0)))
            continue
        # clipping to this integer part costs at most 0.4 unit, under 0.2 MHz
        if fine - 0.4 <= preset <= fine + 1.4:
            preset = min(max(preset, fine), fine + 1 - 2.0**-FINE_FRACTION_BITS)
            break
        fine = int(np.floor(preset))
    else:
        raise BenchError(f"the preset's integer part still moved after {PRERUNS} preruns")

    release_edge = int(np.searchsorted(np.array(edges), release)) - 1
    return {"coarse": coarse, "preset": preset, "search_fine": search_fine, "f_search": f_search, "amplitude": amplitude,
            "fine_step": fine_step, "prerun": prerun, "f_prerun": f_prerun, "first_skew": skew[0] * 1e-12,
            "first_ref": ref[0], "release_edge": release_edge, "cpu_search": cpu_search, "cpu_pre": cpu_pre}


def run_loop(env, work, found, cycles):
    """The whole loop from the preset codes with PHASE_ERROR at the first comparison, for
    `cycles` reference cycles after it, with its cycle table in loop_cycles.txt."""
    vdd = env["vdd"]
    coarse, preset = found["coarse"], found["preset"]

    # The reference moves once, after the edge that released the divider, so that the
    # first comparison reads PHASE_ERROR.
    release_edge = found["release_edge"]
    shift = found["first_skew"] - PHASE_ERROR
    # The run ends once the last comparison's code can be read. Its fine code
    # would need three more cycles, so the table stops short of the codes.
    stop = found["first_ref"] + shift + cycles * T_REF + 2.5 * T_REF + 0.5e-9
    edges = reference_edges(shift, release_edge, stop)
    data = work / "loop.data"
    cpu = run_ngspice(work, "loop", loop_deck(env, coarse, preset, edges, stop, data, with_tank=True,
                                              amplitude=found["amplitude"]))
    cost = usage(work, "loop")
    waves = loop_waves(data, with_tank=True)
    f_preset = preset_frequency(waves, vdd)
    _, ref, skew = comparisons(waves, vdd)
    codes, units, acquiring = cycle_readings(waves, vdd, ref)
    count = min(len(codes), len(skew))
    rows = min(count, len(units))

    with open(work / "loop_cycles.txt", "w") as table:
        table.write("# reference edge (ns), ckr minus reference (ps), TDC code, fine units set from it, "
                    "in acquire\n")
        table.write(f"# target code {TARGET_CODE}, preset fine {preset:.3f} units\n")
        for row in zip(ref[:rows] * 1e9, skew[:rows], codes[:rows], units[:rows], acquiring[:rows]):
            table.write("{:.4f} {:.3f} {:d} {:d} {:d}\n".format(*row))

    if count < RESIDUAL_CYCLES + 5 or rows < RESIDUAL_CYCLES:
        raise BenchError(f"only {count} codes and {rows} fine codes were read")
    return {"ref": ref[:count], "skew_ps": skew[:count], "codes": codes[:count], "units": units[:rows],
            "acquiring": acquiring[:rows], "f_preset": f_preset, "cpu": cpu, "cost": cost}


def print_loop(found, loop):
    codes, units, skew = loop["codes"], loop["units"], loop["skew_ps"]
    rows = len(units)
    locked_units = float(np.mean(units[rows - RESIDUAL_CYCLES:]))
    print(f"preset_coarse = {found['coarse']}")
    print(f"preset_fine = {found['preset']:.3f}")
    print(f"search_mhz = {found['f_search'] / 1e6:.3f}")
    print(f"search_fine_step_mhz = {found['fine_step'] / 1e6:.4f}")
    print(f"preruns = {found['prerun']}")
    print(f"prerun_mhz = {found['f_prerun'] / 1e6:.3f}")
    print(f"loop_preset_mhz = {loop['f_preset'] / 1e6:.3f}")
    print(f"preset_error_mhz = {(locked_units - found['preset']) * found['fine_step'] / 1e6:.3f}")
    print(f"drift_ps = {skew[1] - skew[0]:.2f}")
    print(f"initial_error_ps = {skew[0]:.1f}")
    print(f"final_error_ps = {np.mean(skew[-RESIDUAL_CYCLES:]):.2f}")
    print(f"locked_fine_units = {locked_units:.2f}")
    print(f"acquire_cycles = {int(np.sum(loop['acquiring']))}")
    print(f"residual_lsb = {measure.residual_lsb(codes, TARGET_CODE, RESIDUAL_CYCLES):.0f}")
    print(f"cycles_run = {len(codes)}")
    print_cost(found, loop["cpu"], loop["cost"])


def print_cost(found, cpu_loop, cost):
    print(f"cpu_search_s = {found['cpu_search']:.0f}")
    print(f"cpu_prerun_s = {found['cpu_pre']:.0f}")
    print(f"cpu_loop_s = {cpu_loop:.0f}")
    print(f"cpu_transistor_s = {found['cpu_search'] + found['cpu_pre'] + cpu_loop:.0f}")
    print(f"loop_points = {cost['points']:.0f}")
    print(f"loop_rejected = {cost['rejected']:.0f}")
    print(f"loop_iterations = {cost['iterations']:.0f}")
    print(f"loop_ms_per_point = {cost['analysis_s'] / cost['points'] * 1e3:.1f}")


def main():
    """A slice of the loop deck for the simulation-time record; the locking run itself
    is the model bench's second mode (benches/model.py --loop)."""
    env = corner()
    length = os.environ.get("LOOP_LOCK_SLICE_NS")
    if not length:
        raise BenchError("set LOOP_LOCK_SLICE_NS, or run the locking run as benches/model.py --loop")
    coarse, search_fine, *_ = search(env, env["dir"])
    time_slice(env, env["dir"], coarse, search_fine, float(length) * 1e-9)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as problem:
        print(f"loop_lock: {problem}", file=sys.stderr)
        sys.exit(1)
