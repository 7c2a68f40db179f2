#!/usr/bin/env python3
# Whole transistor loop from preset codes with a 100 ps phase error.
#
# The bench runs three ngspice decks at one time step (T_DCO/25):
#   search   DCO with its real loads, codes stepped in one transient, to find
#            the preset coarse and fine codes for 3.84 GHz
#   prerun   the whole loop from those codes up to its first TDC comparison,
#            to read the restart latency of divider and retimer
#   loop     the whole loop again, with the reference moved after the release
#            edge so that ckr lags it by 100 ps, run until settled
# and prints residual_lsb, the largest |code - 16| over the last ten cycles.

import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from deltank import measure  # noqa: E402

F_TARGET = 3.84e9
T_DCO = 1.0 / F_TARGET
T_REF = 32 * T_DCO
# At T_DCO/50 the whole loop costs about 22 CPU seconds a ns, at T_DCO/25 about 12,
# which is what lets it run in CI. Trapezoidal integration then runs the tank about
# 0.5 % slow, so the preset codes are found at this same step.
STEP = T_DCO / 25
TARGET_CODE = 16
PHASE_ERROR = 100e-12
REF_EDGE = 200e-12
REF_SWING = 1.8
COARSE_BITS = 6
FINE_LINES = 63
THERM_BITS = 64
CODE_BITS = 7

SEARCH_COARSE = (0, 21, 42, 63)
SEARCH_FINE = 31
SEGMENT = 3.0e-9
SEGMENT_SETTLE = 1.5e-9

RELEASE_AT = 0.5e-9          # rst_n rises before the first reference edge
FIRST_REF_EDGE = 1.5e-9
LOOP_CYCLES = 30             # reference cycles after the first comparison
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


KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def levels():
    # the kit cells at the logic boundary sit in the levels, which signoff does not list
    files = [KIT_CELLS] + [ROOT / "circuits" / name for name in ("dco.sp", "divider.sp", "deltank.sp")]
    return "\n".join(f".include {path}" for path in files)


def run_ngspice(work, name, deck):
    path = work / f"{name}.sp"
    path.write_text(deck)
    log = work / f"{name}.log"
    before = os.times()
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    after = os.times()
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "simulation interrupted" in text or "Error:" in text:
        raise BenchError(f"ngspice failed in {name}, see {log}")
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


def code_sources(prefix, codes, times, vdd, count):
    """PWL sources that step a code through kit buffers at the given times."""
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
                points.append(f"{when + 50e-12:.6e} {new}")
            level = new
        lines.append(f"v{prefix}{bit} {prefix}_drive{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


# PRESET SEARCH

def search_deck(env, segments, data):
    vdd = env["vdd"]
    times = [i * SEGMENT for i in range(len(segments))]
    coarse = [c for c, _ in segments]
    fine = [f for _, f in segments]
    buffers = [f"xbc{i} coarse_drive{i} 0 0 supply supply c{i} sky130_fd_sc_hd__buf_1" for i in range(COARSE_BITS)]
    buffers += [f"xbf{i} fine_drive{i} 0 0 supply supply f{i} sky130_fd_sc_hd__buf_1" for i in range(FINE_LINES)]
    codes = " ".join(f"c{i}" for i in range(COARSE_BITS)) + " " + " ".join(f"f{i}" for i in range(FINE_LINES))
    return f"""loop_lock preset search
.include {env['header']}
.include {env['netlist']}
{levels()}
* A node named like a parameter (vdd) on a long instance line is read as that
* parameter by ngspice, so the supply node is called supply.
vsupply supply 0 {vdd}
ven en_drive 0 {vdd}
xben en_drive 0 0 supply supply en sky130_fd_sc_hd__buf_1
vrst rst_drive 0 0
xbrst rst_drive 0 0 supply supply div_rst sky130_fd_sc_hd__buf_1
xbias en ibias_dco ibias_cml ibias_rt supply 0 bias_gen
xdco tank_p tank_n ibias_dco {codes} supply 0 dco
xout tank_p tank_n ibias_cml clk_out supply 0 dco_buffer
xdiv tank_p tank_n ibias_cml ibias_rt div_rst ckr ckr_late supply 0 divider
xload clk_out 0 0 supply supply clk_far sky130_fd_sc_hd__clkbuf_16
cload clk_out 0 50f
xckr ckr 0 0 supply supply ckr_far sky130_fd_sc_hd__inv_1
xckl ckr_late 0 0 supply supply ckl_far sky130_fd_sc_hd__inv_1
{chr(10).join(buffers)}
{code_sources('coarse', coarse, times, vdd, COARSE_BITS)}
{code_sources('fine', fine, times, vdd, FINE_LINES)}
.ic v(tank_p)={vdd + 0.3} v(tank_n)={vdd - 0.3}
.options klu
.tran {STEP:.4e} {len(segments) * SEGMENT:.4e} 0 {STEP:.4e}
.control
run
wrdata {data} v(tank_p) v(tank_n)
.endc
.end
"""


def segment_frequencies(data, count):
    waves = measure.read_wrdata(data, ["tank_p", "tank_n"])
    t = waves["time"]
    diff = waves["tank_p"] - waves["tank_n"]
    return [measure.frequency_hz(t, diff, 0.0, i * SEGMENT + SEGMENT_SETTLE, (i + 1) * SEGMENT)
            for i in range(count)]


def search(env, work):
    """Preset codes for 3.84 GHz: coarse from four bands, then fine in that band."""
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
    fine = int(round(min(max(fine, 0), 62)))
    return coarse, fine, freqs[best], step, cpu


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


def reference_source(edges, stop):
    half = REF_EDGE / 2
    points = ["0 0"]
    for i, t in enumerate(edges):
        points.append(f"{t - half:.6e} 0")
        points.append(f"{t + half:.6e} {REF_SWING}")
        fall = t + T_REF / 2
        points.append(f"{fall - half:.6e} {REF_SWING}")
        points.append(f"{fall + half:.6e} 0")
    return f"vref ref_source 0 pwl({' '.join(points)})\nrref ref_source ref_in 50"


def loop_deck(env, coarse, fine, edges, stop, data):
    vdd = env["vdd"]
    therm = " ".join(f"therm_logic{i}" for i in range(THERM_BITS))
    coarse_nodes = " ".join(f"coarse_logic{i}" for i in range(COARSE_BITS))
    fine_nodes = " ".join(f"fine_logic{i}" for i in range(FINE_LINES))
    digital_in = ["d_clk", "d_rstn"] + [f"d_therm{i}" for i in range(THERM_BITS)]
    presets = []
    for i, bit in enumerate(bits(coarse, COARSE_BITS)):
        presets.append((f"d_pcoarse{i}", bit))
    for i, bit in enumerate(bits(fine, 6)):
        presets.append((f"d_pfine{i}", bit))
    digital_in += [name for name, _ in presets]
    tie = "\n".join(f"a{name} {name} {'tie_high' if bit else 'tie_low'}" for name, bit in presets)
    digital_out = ([f"d_coarse{i}" for i in range(COARSE_BITS)] + [f"d_fine{i}" for i in range(FINE_LINES)]
                   + ["d_divrst", "d_mode", "d_biasen"] + [f"d_code{i}" for i in range(CODE_BITS)])
    analog_out = ([f"coarse_logic{i}" for i in range(COARSE_BITS)] + [f"fine_logic{i}" for i in range(FINE_LINES)]
                  + ["div_rst_logic", "tdc_mode_logic", "bias_en_logic"] + [f"code{i}" for i in range(CODE_BITS)])
    vvp = ROOT / "build" / "cosim" / "deltank_cosim.vvp"
    saved = " ".join(["v(xtop.clk_ref)", "v(xtop.ckr)", "v(xtop.div_rst)"] + [f"v(code{i})" for i in range(CODE_BITS)])
    return f"""loop_lock whole loop
.include {env['header']}
.include {env['netlist']}
{levels()}
* A node named like a parameter (vdd) on a long instance line is read as that
* parameter by ngspice, so the supply node is called supply.
vsupply supply 0 {vdd}
{reference_source(edges, stop)}
vrstn rstn_source 0 pwl(0 0 {RELEASE_AT:.4e} 0 {RELEASE_AT + 100e-12:.4e} {vdd})

* LOOP
xtop ref_in clk_out clk_ref_logic {therm} {coarse_nodes} {fine_nodes}
+ div_rst_logic tdc_mode_logic bias_en_logic supply 0 deltank

* CLOCK OUTPUT LOAD
xload clk_out 0 0 supply supply clk_far sky130_fd_sc_hd__clkbuf_16
cload clk_out 0 50f

* LOGIC
aadc [clk_ref_logic rstn_source {therm}] [{' '.join(digital_in[:2 + THERM_BITS])}] to_logic
{tie}
alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic
adac [{' '.join(digital_out)}] [{' '.join(analog_out)}] from_logic
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 t_rise=40e-12 t_fall=40e-12)
.model tie_high d_pullup(load=1e-15)
.model tie_low d_pulldown(load=1e-15)
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12

* The reference buffer's mean has a 200 ns time constant, so it starts at mid-swing.
* The logic's outputs are unknown at the operating point, so bias_en and div_rst are
* held there at their reset values.
.ic v(xtop.tank_p)={vdd + 0.3} v(xtop.tank_n)={vdd - 0.3} v(xtop.xref.mean)={REF_SWING / 2}
.ic v(xtop.bias_en)={vdd} v(xtop.div_rst)={vdd}
.options klu
.tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}
.control
run
wrdata {data} {saved}
.endc
.end
"""


def loop_waves(data):
    names = ["clk_ref", "ckr", "div_rst"] + [f"code{i}" for i in range(CODE_BITS)]
    return measure.read_wrdata(data, names)


def comparisons(waves, vdd, with_codes=True):
    """Reference edges that the TDC compares with ckr, the skews, and the codes."""
    t = waves["time"]
    half = vdd / 2
    release = measure.crossings(t, waves["div_rst"], half, "fall")
    if len(release) == 0:
        raise BenchError("the logic never released the divider")
    ref = measure.crossings(t, waves["clk_ref"], half, "rise")
    ckr = measure.crossings(t, waves["ckr"], half, "rise")
    ref = ref[ref > release[0] + T_REF / 2]
    if len(ckr) == 0 or len(ref) == 0:
        raise BenchError("no ckr or reference edge after the divider release")
    ref = ref[ref < ckr[-1] + T_REF / 2]
    skew = measure.phase_errors_ps(ref, ckr)
    if not with_codes:
        return release[0], ref, skew, None
    # the logic shows the code it registered at the next edge: read it mid-cycle after that
    sample = ref + 1.5 * T_REF
    keep = sample < t[-1]
    bits_read = measure.sample_bits(t, {f"code{i}": waves[f"code{i}"] for i in range(CODE_BITS)}, sample[keep], half)
    codes = bits_read @ (1 << np.arange(CODE_BITS))
    return release[0], ref, skew, codes


def data_rows(work, name):
    for line in (work / f"{name}.log").read_text(errors="replace").splitlines():
        if line.startswith("No. of Data Rows"):
            return int(line.split(":")[1])
    raise BenchError(f"{name}.log gives no point count")


def time_slice(env, work, coarse, fine, length):
    """CPU time of a slice of the whole-loop deck, for the simulation-time record."""
    edges = reference_edges(0.0, 10**6, length)
    data = work / "slice.data"
    cpu = run_ngspice(work, "slice", loop_deck(env, coarse, fine, edges, length, data))
    print(f"slice_ns = {length * 1e9:.0f}")
    print(f"slice_cpu_s = {cpu:.1f}")
    print(f"slice_points = {data_rows(work, 'slice')}")


def main():
    env = corner()
    work = env["dir"]
    vdd = env["vdd"]

    # The whole loop costs about 110 CPU minutes a corner (doc/notes/simulation-time.md),
    # which CI cannot fit beside the other benches, so it runs only when asked for.
    timing_only = os.environ.get("LOOP_LOCK_SLICE_NS")
    if not (os.environ.get("LOOP_LOCK_RUN") or timing_only):
        raise BenchError("not run: the whole-loop run takes about 110 CPU minutes a corner, over the CI "
                         "budget; `make lock` runs it at typical and `make lock-corners` at the others")

    coarse, fine, f_preset, fine_step, cpu_search = search(env, work)

    # a timing run only, made by `make time-slice`
    if os.environ.get("LOOP_LOCK_SLICE_NS"):
        time_slice(env, work, coarse, fine, float(os.environ["LOOP_LOCK_SLICE_NS"]) * 1e-9)
        return

    # restart latency, read from the first comparison after the release
    stop = FIRST_REF_EDGE + 3 * T_REF + 4e-9
    edges = reference_edges(0.0, 10**6, stop)
    data = work / "prerun.data"
    cpu_pre = run_ngspice(work, "prerun", loop_deck(env, coarse, fine, edges, stop, data))
    release, ref, skew, _ = comparisons(loop_waves(data), vdd, with_codes=False)
    first_skew = skew[0] * 1e-12

    # the reference moves once, after the edge that released the divider
    release_edge = int(np.searchsorted(np.array(edges), release)) - 1
    shift = first_skew - PHASE_ERROR
    stop = ref[0] + shift + LOOP_CYCLES * T_REF + 2e-9
    edges = reference_edges(shift, release_edge, stop)
    data = work / "loop.data"
    cpu_loop = run_ngspice(work, "loop", loop_deck(env, coarse, fine, edges, stop, data))
    release, ref, skew, codes = comparisons(loop_waves(data), vdd)

    if len(codes) < RESIDUAL_CYCLES + 5:
        raise BenchError(f"only {len(codes)} codes were read")
    residual = measure.residual_lsb(codes, TARGET_CODE, RESIDUAL_CYCLES)

    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {fine}")
    print(f"preset_mhz = {f_preset / 1e6:.3f}")
    print(f"search_fine_step_mhz = {fine_step / 1e6:.4f}")
    print(f"initial_error_ps = {skew[0]:.1f}")
    print(f"final_error_ps = {np.mean(skew[-RESIDUAL_CYCLES:]):.2f}")
    print(f"residual_lsb = {residual}")
    print(f"cycles_run = {len(codes)}")
    print(f"cpu_search_s = {cpu_search:.0f}")
    print(f"cpu_prerun_s = {cpu_pre:.0f}")
    print(f"cpu_loop_s = {cpu_loop:.0f}")
    np.savetxt(work / "loop_cycles.txt", np.column_stack([ref[:len(codes)] * 1e9, skew[:len(codes)], codes]),
               header="reference edge (ns), ckr minus reference (ps), TDC code", fmt="%.4f")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as problem:
        print(f"loop_lock: {problem}", file=sys.stderr)
        sys.exit(1)
