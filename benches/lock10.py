#!/usr/bin/env python3

import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import loop_lock as loop  # noqa: E402
from deltank import measure, spectrum  # noqa: E402

LOCKED_CYCLES = 10
# The first comparison reads about two codes late, inside the lock window, so that the
# correction of a phase offset shows in the run.
START_ERROR = 25e-12
CORRECTION_CYCLES = 4
SPUR_OFFSET_HZ = 1 / loop.T_REF
STEPS = 25                   # T_DCO/25, the loop_lock step
LOAD_SUPPLY = "supply_phy"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY_TT = PDK / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [PDK / "verilog" / "primitives.v", PDK / "verilog" / "sky130_fd_sc_hd.v"]

BenchError = loop.BenchError


def edges_of(t, v, level):
    return measure.crossings(t, v, level, "rise"), measure.crossings(t, v, level, "fall")


def supply_power_mw(t, current, vdd, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 16:
        raise BenchError("too few points in the locked window for the supply power")
    # the source's current flows into its + node, so the circuit draws -i
    charge = np.trapezoid(-current[inside], t[inside])
    return charge / (t[inside][-1] - t[inside][0]) * vdd * 1e3


# LOGIC POWER
# The gate-level netlist replays the inputs that the logic saw in the run, and OpenSTA
# reads the switching of that replay over the locked window.

def synthesise(work):
    constr = ROOT / "scripts" / "sta" / "abc.constr"
    netlist = work / "deltank_logic.v"
    script = (ROOT / "scripts" / "sta" / "synth.ys").read_text()
    script = script.replace("{LIBERTY}", str(LIBERTY_TT)).replace("{NETLIST}", str(netlist))
    script = script.replace("{CONSTR}", str(constr))
    (work / "synth.ys").write_text(script)
    # abc hangs under a long TMPDIR or with TERM unset, and the script names the RTL from the root
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb"))
    result = subprocess.run(["yosys", "-q", "-l", str(work / "yosys.log"), "-s", str(work / "synth.ys")],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    if result.returncode != 0 or not netlist.exists():
        raise BenchError(f"yosys failed, see {work / 'yosys.log'}")
    return netlist


def replay_bench(events, therm_start, window, preset, vdd):
    """A testbench that drives the netlist with the run's logic inputs, in ps."""
    coarse, fine_word = preset
    lines = ["`timescale 1ps/1ps", "module replay;",
             "  reg clk_ref = 0, rst_n = 0, ckr = 0;",
             f"  reg [39:0] therm = 40'h{therm_start:010x};",
             "  wire [15:0] prdata;", "  wire pready, div_rst, tdc_mode, bias_en, acquiring, lock, cal_fail;",
             "  wire [5:0] coarse, tdc_code;", "  wire [62:0] fine;", "  wire [3:0] state;",
             "  deltank_logic dut (.clk_ref(clk_ref), .rst_n(rst_n), .ckr(ckr), .therm(therm),",
             f"    .preset_en(1'b1), .preset_coarse(6'd{coarse}), .preset_fine(14'd{fine_word}),",
             "    .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(8'd0), .pwdata(16'd0),",
             "    .prdata(prdata), .pready(pready), .coarse(coarse), .fine(fine), .div_rst(div_rst),",
             "    .tdc_mode(tdc_mode), .bias_en(bias_en), .tdc_code(tdc_code), .acquiring(acquiring),",
             "    .lock(lock), .cal_fail(cal_fail), .state(state));",
             "  initial begin"]
    now = 0
    start_ps, stop_ps = (int(round(t * 1e12)) for t in window)
    dumped = False
    for time_ps, statement in sorted(events):
        if not dumped and time_ps >= start_ps:
            lines.append(f"    #{start_ps - now} $dumpfile(\"logic.vcd\"); $dumpvars(0, dut);")
            now, dumped = start_ps, True
        if time_ps > stop_ps:
            break
        lines.append(f"    #{time_ps - now} {statement}")
        now = time_ps
    if not dumped:
        raise BenchError("no logic input event reaches the locked window")
    lines += [f"    #{stop_ps - now} $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def logic_power_mw(work, waves, vdd, window, preset):
    half = vdd / 2
    t = waves["time"]
    events = []
    rise, fall = edges_of(t, waves["rstn"], half)
    events += [(int(round(x * 1e12)), "rst_n = 1;") for x in rise]
    for name in ("clk_ref", "ckr"):
        rise, fall = edges_of(t, waves[name], half)
        events += [(int(round(x * 1e12)), f"{name} = 1;") for x in rise]
        events += [(int(round(x * 1e12)), f"{name} = 0;") for x in fall]
    therm_start = 0
    for bit in range(loop.THERM_BITS):
        wave = waves[f"therm{bit}"]
        if wave[0] > half:
            therm_start |= 1 << bit
        rise, fall = edges_of(t, wave, half)
        events += [(int(round(x * 1e12)), f"therm[{bit}] = 1;") for x in rise]
        events += [(int(round(x * 1e12)), f"therm[{bit}] = 0;") for x in fall]

    netlist = synthesise(work)
    bench = work / "replay.v"
    bench.write_text(replay_bench(events, therm_start, window, preset, vdd))
    binary = work / "replay.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "replay", "-o",
                               str(binary), str(bench), str(netlist), *map(str, CELL_MODELS)],
                              cwd=work, capture_output=True, text=True)
    if compiled.returncode != 0:
        (work / "replay_build.log").write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed on the replay, see {work / 'replay_build.log'}")
    ran = subprocess.run(["vvp", "-n", str(binary)], cwd=work, capture_output=True, text=True)
    if ran.returncode != 0 or not (work / "logic.vcd").exists():
        raise BenchError("the gate-level replay did not write its VCD")

    script = work / "power.tcl"
    script.write_text(f"""read_liberty {LIBERTY_TT}
read_verilog {netlist}
link_design deltank_logic
create_clock -name clk_ref -period {loop.T_REF * 1e9:.4f} [get_ports clk_ref]
create_clock -name ckr -period {loop.T_REF * 1e9:.4f} [get_ports ckr]
set_clock_groups -asynchronous -group {{clk_ref}} -group {{ckr}}
read_vcd -scope replay/dut logic.vcd
report_power -digits 6
""")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=work,
                            capture_output=True, text=True)
    (work / "power.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"OpenSTA failed, see {work / 'power.log'}")
    annotated = [line for line in result.stdout.splitlines() if "annotated" in line.lower()]
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["Total"] and len(words) >= 5:
            return float(words[4]) * 1e3, annotated
    raise BenchError(f"no total in OpenSTA's power report, see {work / 'power.log'}")


# RUN

def main():
    env = loop.corner()
    work = env["dir"]
    vdd = env["vdd"]
    # The spur's step is chosen against one run of this bench at T_DCO/200 (LOCK10_STEPS=200),
    # made once at typical and recorded in the notes. Every deck of the run then uses it.
    steps = int(os.environ.get("LOCK10_STEPS", STEPS))
    loop.STEP = loop.T_DCO / steps

    found = loop.find_preset(env, work)
    coarse, preset = found["coarse"], found["preset"]
    shift = found["first_skew"] - START_ERROR
    stop = found["first_ref"] + shift + (LOCKED_CYCLES + 0.6) * loop.T_REF
    edges = loop.reference_edges(shift, found["release_edge"], stop)
    data = work / "lock10.data"
    extra = (["v(clk_out)", "i(vsupply)", "v(rstn_source)"]
             + [f"v(therm_logic{bit})" for bit in range(loop.THERM_BITS)])
    deck = loop.loop_deck(env, coarse, preset, edges, stop, data, with_tank=True, extra_saves=extra,
                          load_supply=LOAD_SUPPLY, amplitude=found["amplitude"])
    cpu = loop.run_ngspice(work, "lock10", deck)
    cost = loop.usage(work, "lock10")

    names = (["clk_ref", "ckr", "div_rst", "acquiring"] + [f"code{i}" for i in range(loop.CODE_BITS)]
             + [f"fine{i}" for i in range(loop.FINE_LINES)] + ["tank_p", "tank_n", "clk_out", "supply_current",
                                                               "rstn"]
             + [f"therm{bit}" for bit in range(loop.THERM_BITS)])
    waves = measure.read_wrdata(data, names)
    t = waves["time"]
    release, ref, skew = loop.comparisons(waves, vdd)
    if len(ref) < LOCKED_CYCLES + 1:
        raise BenchError(f"{len(ref)} comparisons, the locked window needs {LOCKED_CYCLES + 1}")
    window = (ref[0], ref[LOCKED_CYCLES])

    # DCO CYCLES IN EACH REFERENCE CYCLE
    out_edges = measure.crossings(t, waves["clk_out"], vdd / 2, "rise")
    counts = [int(np.count_nonzero((out_edges >= ref[k]) & (out_edges < ref[k + 1]))) for k in range(LOCKED_CYCLES)]

    # CORRECTION
    # A late ckr (code above the target) must lower the fine code, which raises the
    # frequency, on the edge that acts on it.
    codes, units, _ = loop.cycle_readings(waves, vdd, ref)
    if len(codes) < CORRECTION_CYCLES or len(units) < CORRECTION_CYCLES:
        raise BenchError("the run holds too few codes for the correction")
    error = codes[:CORRECTION_CYCLES] - loop.TARGET_CODE
    moved = units[:CORRECTION_CYCLES] - found["preset"]
    if not np.any(error):
        raise BenchError("the first comparisons read the target, so no correction can be judged")
    correction = float(np.sum(error * moved))
    correction_sign = 1 if correction < 0 else -1

    # SPUR AND POWER
    locked = out_edges[(out_edges >= window[0]) & (out_edges <= window[1])]
    spur = spectrum.spur_dbc_from_edges(locked, SPUR_OFFSET_HZ)
    analog_mw = supply_power_mw(t, waves["supply_current"], vdd, *window)
    logic_mw, annotated = logic_power_mw(work, waves, vdd, window, (coarse, loop.fine_word(preset)))

    with open(work / "lock10_cycles.txt", "w") as table:
        table.write("# reference edge (ns), ckr minus reference (ps), DCO cycles to the next edge, TDC code\n")
        for k in range(LOCKED_CYCLES):
            code = codes[k] if k < len(codes) else -1
            table.write(f"{ref[k] * 1e9:.4f} {skew[k]:.3f} {counts[k]} {code}\n")

    for count in counts:
        print(f"dco_cycles = {count}")
    print(f"correction_sign = {correction_sign}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"power_mw = {analog_mw + logic_mw:.3f}")
    print(f"analog_power_mw = {analog_mw:.3f}")
    print(f"logic_power_mw = {logic_mw:.3f}")
    for line in annotated:
        print(f"lock10: OpenSTA: {line.strip()}", file=sys.stderr)
    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {preset:.3f}")
    print(f"initial_error_ps = {skew[0]:.1f}")
    print(f"final_error_ps = {np.mean(skew[LOCKED_CYCLES - 3:LOCKED_CYCLES]):.2f}")
    loop.print_cost(found, cpu, cost)
    print(f"step_ps = {loop.STEP * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as problem:
        print(f"lock10: {problem}", file=sys.stderr)
        sys.exit(1)
