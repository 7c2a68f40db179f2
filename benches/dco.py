#!/usr/bin/env python3

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from deltank import measure  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")) / "sky130A"
T_DCO = 1.0 / 3.84e9
F_TARGET = 3.84e9
FINE_UNITS = 63
COARSE_CODES = 64

START_NS = 4.0          # first code: start-up and bias settling
END_NS = 1.21           # each band end, 2.5 periods at 3.3 GHz (slow corner) after the settling
CARRY_NS = 6.0          # added where coarse bit 3 or above, or every fine line, changes
JUMP_NS = 16.0          # first fine code, after the jump to the lock band, which may switch every coarse bit
FINE_NS = 1.11          # each fine code, 2.5 periods at 3.78 GHz after the settling
WINDOW_CROSSINGS = 5    # four half periods, so two whole periods
SETTLE_NS = 0.08        # line delay
CODE_SETTLE_NS = 0.45   # line delay and the tank's response to a new code
HOLD_NS = 2.0           # single-code runs, after the start
EDGE_PS = 50.0
STEPS = 50              # time steps a DCO cycle


# CODE SCHEDULE

def fine_lines(code):
    return [1 if line < code else 0 for line in range(FINE_UNITS)]


def coarse_bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def end_codes():
    # Tops from the middle down to the lowest band, bottoms back up to band 0,
    # then the remaining tops, so the fine lines switch all at once only twice
    # and the sweep stops a few bands from the lock band.
    middle = COARSE_CODES // 2
    codes = [(band, 0) for band in range(middle, COARSE_CODES)]
    codes += [(band, FINE_UNITS) for band in reversed(range(COARSE_CODES))]
    return codes + [(band, 0) for band in range(middle)]


def segment_times(codes, first_ns, step_ns, origin_ns=0.0):
    # A carry into the upper coarse bits switches the bits through a moment of
    # much less capacitance. The swing and the gate bias then take about 7 ns to
    # settle, and the tank reads up to 2 MHz high meanwhile.
    starts = [origin_ns]
    time = origin_ns + first_ns
    for previous, code in zip(codes, codes[1:]):
        starts.append(time)
        changed = (previous[0] ^ code[0]) >> 3 or abs(previous[1] - code[1]) > 1
        time += step_ns + (CARRY_NS if changed else 0.0)
    return starts, time


# DECK

def pwl(levels, times, vdd_expr):
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            t = times[index] * 1e-9
            points.append((t, levels[index - 1]))
            points.append((t + EDGE_PS * 1e-12, levels[index]))
    if len(points) == 1:
        return f"dc {{{vdd_expr}*{levels[0]}}}"
    body = " ".join(f"{t:.6g} {{{vdd_expr}*{level}}}" for t, level in points)
    return f"pwl({body})"


def write_deck(path, codes, starts, header, netlist, vdd_offset):
    vdd_expr = f"vdd+{vdd_offset}" if vdd_offset else "vdd"
    lines = [
        "DCO tuning sweep",
        f".include {header}",
        f".include {netlist}",
        f".include {PDK / 'libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'}",
        f".include {ROOT / 'circuits' / 'dco.sp'}",
        f".include {ROOT / 'circuits' / 'divider.sp'}",
        "",
        "* SUPPLY",
        f"vsupply vdd 0 {{{vdd_expr}}}",
        "",
        "* DEVICE UNDER TEST",
        "xdco tank_p tank_n ibias_dco " + " ".join(f"c{b}" for b in range(6)) + " "
        + " ".join(f"f{u}" for u in range(FINE_UNITS)) + " vdd 0 dco",
        "xbias en ibias_dco ibias_cml ibias_rt vdd 0 bias_gen",
        "",
        "* TANK LOADS",
        "xbuffer tank_p tank_n ibias_cml clk_out vdd 0 dco_buffer",
        "cout clk_out 0 50f",
        "xphy clk_out 0 0 vdd vdd phy_clk sky130_fd_sc_hd__clkbuf_16",
        "xdivider tank_p tank_n ibias_cml ibias_rt rst ckr ckr_late vdd 0 divider",
        "* top-level wire from the tank to the buffer and divider",
        "cw_tank_p tank_p 0 {8f*wire_scale}",
        "cw_tank_n tank_n 0 {8f*wire_scale}",
        "ctdc_ckr ckr 0 5f",
        "ctdc_late ckr_late 0 5f",
        "",
        "* LOGIC LINES",
        f"ven en_in 0 dc {{{vdd_expr}}}",
        "xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1",
        f"vrst rst_in 0 pwl(0 {{{vdd_expr}}} 1n {{{vdd_expr}}} 1.05n 0)",
        "xbuf_rst rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1",
        "",
        "* BANK CODES",
        # The lock band is only known once the band ends are measured, so each
        # coarse line has a second source in series, set by alter between the sweeps
        # to the difference from the last band of the first sweep. Coarse lines pass
        # a kit buffer and fine lines drive the bank's own inverters, as in the top level.
    ]
    for bit in range(6):
        levels = [coarse_bits(c)[bit] for c, _ in codes]
        lines.append(f"vc{bit} c{bit}_sweep 0 {pwl(levels, starts, vdd_expr)}")
        lines.append(f"vlock{bit} c{bit}_in c{bit}_sweep dc 0")
        lines.append(f"xbuf_c{bit} c{bit}_in 0 0 vdd vdd c{bit} sky130_fd_sc_hd__buf_1")
    for unit in range(FINE_UNITS):
        levels = [fine_lines(f)[unit] for _, f in codes]
        lines.append(f"vf{unit} f{unit} 0 {pwl(levels, starts, vdd_expr)}")
    lines += [
        "",
        "* PRESET",
        # A small split only: the coil series resistance turns a larger one into
        # tens of mA of preset current and a long, stiff start.
        f".ic v(tank_p)={{{vdd_expr}+0.05}} v(tank_n)={{{vdd_expr}-0.05}}",
        "",
        ".options method=trap klu",
        ".save v(tank_p) v(tank_n)",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


# SIMULATOR

class Simulator:
    """ngspice in pipe mode, so that one transient can pause between the sweeps."""

    def __init__(self, folder, deck):
        self.folder = folder
        self.log = open(folder / "ngspice.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck.name], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.marks = 0

    def command(self, *commands):
        self.marks += 1
        mark = f"sweep_mark_{self.marks}"
        self.process.stdin.write("\n".join(commands + (f"echo {mark}",)) + "\n")
        self.process.stdin.flush()
        for line in self.process.stdout:
            if line.strip() == mark:
                return
            self.log.write(line)
        raise RuntimeError(f"ngspice stopped early in {self.folder}")

    def tank(self, name):
        path = self.folder / name
        path.unlink(missing_ok=True)
        self.command(f"wrdata {name} v(tank_p) v(tank_n)")
        if not path.exists():
            raise RuntimeError(f"no tank data in {self.folder}")
        return read_tank(path)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(line)
        self.process.wait()
        self.log.close()


# MEASUREMENT

def read_tank(path):
    try:
        data = measure.read_wrdata(path, ["v(tank_p)", "v(tank_n)"])
    except ValueError as error:
        raise RuntimeError(str(error)) from None
    return data["time"], data["v(tank_p)"] - data["v(tank_n)"]


def zero_crossings(times, values):
    crossings = []
    for index in range(1, len(values)):
        a, b = values[index - 1], values[index]
        if (a < 0.0 <= b) or (a >= 0.0 > b):
            t0, t1 = times[index - 1], times[index]
            crossings.append(t0 + (t1 - t0) * (-a) / (b - a))
    return crossings


def cubic_crossings(times, values):
    """Zero crossings from the cubic through the two points on each side."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    hits = np.nonzero(((values[:-1] < 0.0) & (values[1:] >= 0.0))
                      | ((values[:-1] >= 0.0) & (values[1:] < 0.0)))[0]
    crossings = []
    for index in hits:
        t0, span = times[index], times[index + 1] - times[index]
        linear = -values[index] / (values[index + 1] - values[index])
        if index == 0 or index + 2 >= len(times):
            crossings.append(t0 + span * linear)
            continue
        near = slice(index - 1, index + 3)
        roots = np.roots(np.polyfit((times[near] - t0) / span, values[near], 3))
        inside = [root.real for root in roots if abs(root.imag) < 1e-9 and 0.0 <= root.real <= 1.0]
        fraction = min(inside, key=lambda root: abs(root - linear)) if inside else linear
        crossings.append(t0 + span * fraction)
    return crossings


def unwarped_frequency(frequency, times, first, last):
    """Tank frequency before the trapezoidal rule's warping, over the window first..last.

    A step h turns an LC tank by 2 atan(omega h / 2) instead of omega h, so the
    simulated tank runs slow by about (omega h)^2 / 12. The turn is summed over the
    steps that the solver took inside the window, since breakpoints shorten some.
    """
    times = np.asarray(times, dtype=float)
    begin = max(int(np.searchsorted(times, first)) - 1, 0)
    end = min(int(np.searchsorted(times, last)) + 1, len(times))
    lower, upper = times[begin:end - 1], times[begin + 1:end]
    steps = upper - lower
    inside = np.clip(np.minimum(upper, last) - np.maximum(lower, first), 0.0, None)
    used = (inside > 0.0) & (steps > 0.0)
    if not np.any(used) or last <= first:
        raise RuntimeError(f"no time steps between {first * 1e9:.3f} and {last * 1e9:.3f} ns")
    steps, inside = steps[used], inside[used]

    true = frequency
    for _ in range(5):
        turn = np.sum(inside / steps * 2.0 * np.arctan(np.pi * true * steps))
        true = frequency * 2.0 * np.pi * true * np.sum(inside) / turn
    return float(true)


def segment_windows(crossings, starts, stop_ns, settle_ns):
    """The last two whole periods of each segment, as (first, last) crossing times."""
    ends = starts[1:] + [stop_ns]
    windows = []
    for start, end in zip(starts, ends):
        inside = [t for t in crossings if (start + settle_ns) * 1e-9 < t <= end * 1e-9]
        # The divide-by-2 input loads odd and even tank cycles differently, so a
        # window must hold an even number of periods or the fine steps alternate.
        if len(inside) < WINDOW_CROSSINGS:
            raise RuntimeError(f"under two periods between {start:.2f} and {end:.2f} ns")
        windows.append((inside[-WINDOW_CROSSINGS], inside[-1]))
    return windows


def segment_frequencies(tank, starts, stop_ns):
    """Simulated frequency over the last two whole periods of each segment."""
    windows = segment_windows(zero_crossings(*tank), starts, stop_ns, SETTLE_NS)
    return [2.0 / (last - first) for first, last in windows]


def tank_frequencies(tank, starts, stop_ns):
    """Tank frequency over the same windows, with the trapezoidal warping taken out."""
    times, values = tank
    windows = segment_windows(cubic_crossings(times, values), starts, stop_ns, CODE_SETTLE_NS)
    return [unwarped_frequency(2.0 / (last - first), times, first, last) for first, last in windows]


def lock_band(tops, bottoms):
    holding = [band for band in range(len(tops)) if bottoms[band] <= F_TARGET <= tops[band]]
    if not holding:
        raise RuntimeError("no coarse band holds 3.84 GHz")
    return min(holding, key=lambda band: abs(0.5 * (tops[band] + bottoms[band]) - F_TARGET))


# RUNS

class NoLockBand(RuntimeError):
    def __init__(self, tops, bottoms):
        super().__init__("no coarse band holds 3.84 GHz")
        self.tops, self.bottoms = tops, bottoms


def run_sweep(folder, args, header, netlist):
    ends = end_codes()
    end_starts, end_stop = segment_times(ends, START_NS, END_NS)
    fine = [(ends[-1][0], code) for code in range(FINE_UNITS + 1)]
    fine_starts, fine_stop = segment_times(fine, JUMP_NS, FINE_NS, end_stop)

    deck = folder / "sweep.sp"
    write_deck(deck, ends + fine, end_starts + fine_starts, header, netlist, args.vdd_offset)
    step = T_DCO / args.steps
    simulator = Simulator(folder, deck)
    try:
        simulator.command(f"stop when time > {end_stop}n",
                          f"tran {step:.6g} {fine_stop:.6g}n 0 {step:.6g}")
        frequencies = tank_frequencies(simulator.tank("ends.txt"), end_starts, end_stop)
        tops, bottoms = [0.0] * COARSE_CODES, [0.0] * COARSE_CODES
        for (band, code), frequency in zip(ends, frequencies):
            (tops if code == 0 else bottoms)[band] = frequency
        try:
            band = lock_band(tops, bottoms)
        except RuntimeError:
            raise NoLockBand(tops, bottoms) from None

        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8")) + args.vdd_offset
        alters = [f"alter vlock{bit} dc = {vdd * (level - last):.4f}"
                  for bit, (level, last) in enumerate(zip(coarse_bits(band), coarse_bits(ends[-1][0])))]
        simulator.command("delete all", *alters, "resume", "rusage all")
        frequencies = tank_frequencies(simulator.tank("tank.txt"), fine_starts, fine_stop)
    finally:
        simulator.close()
    return tops, bottoms, band, frequencies


def run_code(folder, coarse, fine, args, header, netlist):
    deck = folder / "single.sp"
    stop = START_NS + HOLD_NS
    write_deck(deck, [(coarse, fine)], [0.0], header, netlist, args.vdd_offset)
    step = T_DCO / args.steps
    simulator = Simulator(folder, deck)
    try:
        simulator.command(f"tran {step:.6g} {stop:.6g}n 0 {step:.6g}")
        return tank_frequencies(simulator.tank("tank.txt"), [0.0], stop)[0]
    finally:
        simulator.close()


def local_files(folder):
    """Header and netlist for runs outside signoff, at the typical corner."""
    header = folder / "local_header.sp"
    header.write_text(
        f".lib {PDK / 'libs.tech/combined/sky130.lib.spice'} tt\n"
        ".param vdd=1.8 wire_scale=1.0\n.temp 27\n")
    netlist = folder / "local_netlist.sp"
    cells = ["bias_gen", "dco_core", "dco_coils", "dco_coarse_bank", "dco_fine_bank",
             "dco_buffer", "div_cml2", "cml_to_cmos", "div_tspc2", "retimer"]
    netlist.write_text("".join(f".include {ROOT / 'circuits' / (cell + '.sp')}\n" for cell in cells))
    return header, netlist


# FIGURES

def end_figures(tops, bottoms):
    overlaps = []
    for band in range(len(tops) - 1):
        fine_range = tops[band] - bottoms[band]
        if fine_range <= 0:
            raise RuntimeError(f"band {band} has no fine range")
        overlaps.append(100.0 * (tops[band + 1] - bottoms[band]) / fine_range)
    return {
        "f_low_ghz": min(tops + bottoms) / 1e9,
        "f_high_ghz": max(tops + bottoms) / 1e9,
        "overlap_pct": min(overlaps),
    }


def band_figures(tops, bottoms, fine_sweep):
    if len(fine_sweep) < 2:
        raise RuntimeError("the fine sweep holds under two codes")
    figures = end_figures(tops, bottoms)
    figures["f_low_ghz"] = min(figures["f_low_ghz"], min(fine_sweep) / 1e9)
    figures["f_high_ghz"] = max(figures["f_high_ghz"], max(fine_sweep) / 1e9)
    steps = [abs(fine_sweep[code] - fine_sweep[code + 1]) for code in range(len(fine_sweep) - 1)]
    figures["fine_step_mhz"] = max(steps) / 1e6
    return figures


def write_table(folder, tops, bottoms, band, fine_sweep, steps, cpu_seconds):
    with open(folder / "codes.txt", "w") as table:
        table.write(f"lock band {band}\nsteps a cycle {steps}\ncpu seconds {cpu_seconds:.0f}\n")
        for index, (top, bottom) in enumerate(zip(tops, bottoms)):
            table.write(f"band {index} {top:.1f} {bottom:.1f}\n")
        for code, frequency in enumerate(fine_sweep):
            table.write(f"fine {code} {frequency:.1f}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--steps", type=int, default=STEPS, help="time steps a DCO cycle")
    parser.add_argument("--vdd-offset", type=float, default=0.0, help="supply offset in V")
    parser.add_argument("--code", type=int, nargs=2, metavar=("COARSE", "FINE"),
                        help="one code only; prints its frequency")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        header, netlist = local_files(folder)

    try:
        if args.code:
            frequency = run_code(folder, *args.code, args, header, netlist)
            print(f"frequency_ghz = {frequency / 1e9:.6f}")
            return 0
        tops, bottoms, band, fine_sweep = run_sweep(folder, args, header, netlist)
        figures = band_figures(tops, bottoms, fine_sweep)
    except NoLockBand as error:
        # Without a lock band the band ends are still complete, so their figures are
        # printed and the bench fails for the fine step alone.
        cpu_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        write_table(folder, error.tops, error.bottoms, "none", [], args.steps, cpu_seconds)
        try:
            for name, value in end_figures(error.tops, error.bottoms).items():
                print(f"{name} = {value:.4f}")
        except RuntimeError as figure_error:
            print(f"dco bench failed: {figure_error}", file=sys.stderr)
        print(f"dco bench failed: {error}, so fine_step_mhz is not measured", file=sys.stderr)
        return 1
    except RuntimeError as error:
        print(f"dco bench failed: {error}".replace("=", ":"), file=sys.stderr)
        return 1

    cpu_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    write_table(folder, tops, bottoms, band, fine_sweep, args.steps, cpu_seconds)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
