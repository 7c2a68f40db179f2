#!/usr/bin/env python3

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from deltank import measure  # noqa: E402
import dco_loads  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")) / "sky130A"
T_DCO = 1.0 / 3.84e9
F_TARGET = 3.84e9
FINE_UNITS = 63
COARSE_CODES = 64

START_NS = 8.0          # first code: start-up, bias and rail settling
END_NS = 1.30           # each band end, 2.5 periods at 3.1 GHz (slow corner) after the settling
CARRY_NS = 6.0          # added where coarse bit 3 or above, or every fine line, changes
CARRY_BIT2_NS = 3.0     # added where bit 2 is the highest coarse bit that changes
JUMP_NS = 16.0          # first fine code, after the jump to the lock band, which may switch every coarse bit
FINE_NS = 1.11          # each fine code, 2.5 periods at 3.78 GHz after the settling
WINDOW_CROSSINGS = 5    # four half periods, so two whole periods
SETTLE_NS = 0.08        # line delay
CODE_SETTLE_NS = 0.45   # line delay and the tank's response to a new code
HOLD_NS = 2.0           # single-code runs, after the start
EDGE_PS = 50.0
STEPS = 40              # time steps a DCO cycle, with the trapezoidal warping taken out
RAIL = 1.35
TANK_KICK = 0.05
HOLD_END_NS = 20.0      # each end code at vdd + PUSH_V and then at vdd, for the amplitude loop
ENDS_START_NS = 60.0    # end-code run: start-up at the middle code before the first jump
MIDDLE_CODE = (COARSE_CODES // 2, FINE_UNITS // 2 + 1)
PUSH_V = 0.05           # vdd step for pushing
PUSH_PERIODS = 30       # window for pushing, about 0.05 MHz/V of resolution
REGULATOR_CELLS = ("bandgap", "dco_ldo")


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
    # much less capacitance. The swing then takes several ns to recover, and the
    # tank reads a few MHz low meanwhile.
    starts = [origin_ns]
    time = origin_ns + first_ns
    for previous, code in zip(codes, codes[1:]):
        starts.append(time)
        carry = (previous[0] ^ code[0]) >> 2
        if carry > 1 or abs(previous[1] - code[1]) > 1:
            time += step_ns + CARRY_NS
        elif carry:
            time += step_ns + CARRY_BIT2_NS
        else:
            time += step_ns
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


def supply_pwl(vdd, offset, steps):
    """vdd plus `offset`, raised by PUSH_V over each (start, stop) ns interval in `steps`."""
    base = vdd + offset
    points = [(0.0, base)]
    for start, stop in steps:
        points += [(start * 1e-9, base), (start * 1e-9 + EDGE_PS * 1e-12, base + PUSH_V),
                   (stop * 1e-9, base + PUSH_V), (stop * 1e-9 + EDGE_PS * 1e-12, base)]
    if len(points) == 1:
        return f"dc {base:.4f}"
    return "pwl(" + " ".join(f"{t:.6g} {v:.4f}" for t, v in points) + ")"


def regulator_includes(netlist):
    # The regulator's cells sit in the run's netlist where the bench lists them,
    # and are read from circuits/ otherwise.
    text = Path(netlist).read_text().lower() if Path(netlist).exists() else ""
    return [f".include {ROOT / 'circuits' / (cell + '.sp')}" for cell in REGULATOR_CELLS
            if f".subckt {cell} " not in text]


def write_deck(path, codes, starts, header, netlist, vdd, vdd_offset, pushes=(), saves=()):
    level = f"{{vdd+{vdd_offset}}}" if vdd_offset else "{vdd}"
    vdd_expr = f"vdd+{vdd_offset}" if vdd_offset else "vdd"
    code_nodes = " ".join(f"c{b}" for b in range(6)) + " " + " ".join(f"f{u}" for u in range(FINE_UNITS))
    lines = [
        "DCO tuning sweep",
        f".include {header}",
        f".include {netlist}",
        *regulator_includes(netlist),
        f".include {PDK / 'libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'}",
        f".include {ROOT / 'circuits' / 'dco.sp'}",
        f".include {ROOT / 'circuits' / 'divider.sp'}",
        "",
        "* SUPPLY",
        f"vsupply supply 0 {supply_pwl(vdd, vdd_offset, pushes)}",
        "",
        "* DEVICE UNDER TEST AND ITS LOADS",
        dco_loads.dco_with_loads(code_nodes),
        "ctdc_ckr ckr 0 5f",
        "ctdc_late ckr_late 0 5f",
        "",
        "* LOGIC LINES",
        f"ven en_in 0 dc {level}",
        "xbuf_en en_in 0 0 supply supply en sky130_fd_sc_hd__buf_1",
        f"vrst rst_in 0 pwl(0 {level} 1n {level} 1.05n 0)",
        "xbuf_rst rst_in 0 0 supply supply div_rst sky130_fd_sc_hd__buf_1",
        "",
        "* BANK CODES",
        # The lock band is only known once the band ends are measured, so each
        # coarse line has a second source in series, set by alter between the sweeps
        # to the difference from the last band of the first sweep. Coarse lines pass
        # a kit buffer on the rail and fine lines drive the bank's own inverters, as
        # in the top level.
    ]
    for bit in range(6):
        levels = [coarse_bits(c)[bit] for c, _ in codes]
        lines.append(f"vc{bit} c{bit}_sweep 0 {pwl(levels, starts, vdd_expr)}")
        lines.append(f"vlock{bit} c{bit}_in c{bit}_sweep dc 0")
        lines.append(f"xbuf_c{bit} c{bit}_in 0 0 vdd_dco vdd_dco c{bit} sky130_fd_sc_hd__buf_1")
    for unit in range(FINE_UNITS):
        levels = [fine_lines(f)[unit] for _, f in codes]
        lines.append(f"vf{unit} f{unit} 0 {pwl(levels, starts, vdd_expr)}")
    lines += [
        "",
        "* PRESET",
        # A small split only: the coil series resistance turns a larger one into
        # tens of mA of preset current and a long, stiff start.
        f".ic v(tank_p)={RAIL + TANK_KICK} v(tank_n)={RAIL - TANK_KICK}",
        # With no swing at the operating point the amplitude loop's output sits at
        # the top of its range, and the tank would start near 1.4 V a side and take
        # some 40 ns to come down. The preset starts it near its settled current.
        dco_loads.amplitude_ic(),
        # The kit's res_xhigh_po turns negative at some hundred volts, so the operating
        # point can also solve with the bias chains far above the rail. A nodeset at the
        # first code's levels keeps it on the chip's solution.
        bias_nodesets(codes[0][0]),
        "",
        ".options method=trap klu",
        ".save " + " ".join(["v(tank_p)", "v(tank_n)"] + [f"v({node})" for node in saves]),
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def bias_nodesets(coarse):
    """.nodeset of every off-plate bias node of the coarse bank: the rail for an off bit, 0 for an on one."""
    text = (ROOT / "circuits" / "dco_coarse_bank.sp").read_text()
    nodes = sorted(set(re.findall(r"\b(?:bot_[pn]\d|chain_[pn]\d_\d|line_b\d|bias_b\d)\b", text)))
    if not nodes:
        raise RuntimeError("no bias nodes found in the coarse bank")
    levels = []
    for node in nodes:
        bit = int(re.search(r"\d", node).group())
        level = 0.0 if (coarse >> bit) & 1 else RAIL
        levels.append(f"v(xdco.xcoarse.{node})={level:g}")
    return ".nodeset " + " ".join(levels)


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
        lines = []
        for line in self.process.stdout:
            if line.strip() == mark:
                return lines
            self.log.write(line)
            lines.append(line)
        raise RuntimeError(f"ngspice stopped early in {self.folder}")

    def largest_differences(self, pairs, first, last):
        """Largest |v(a) - v(b)| of each node pair between sample indices first and last."""
        commands = []
        for index, (a, b) in enumerate(pairs):
            terms = [f"v({node})[{first},{last}]" for node in (a, b) if node != "0"]
            commands += [f"let pair_value = vecmax(abs({' - '.join(terms)}))", f"echo pair_{index} $&pair_value"]
        values = {}
        for line in self.command(*commands):
            words = line.split()
            if len(words) == 2 and words[0].startswith("pair_"):
                values[pairs[int(words[0][5:])]] = float(words[1])
        if len(values) != len(pairs):
            raise RuntimeError(f"read {len(values)} of {len(pairs)} device voltages")
        return values

    def lowest_voltages(self, nodes, first, last):
        """Lowest v(node) of each node between sample indices first and last."""
        commands = []
        for index, node in enumerate(nodes):
            commands += [f"let node_value = vecmin(v({node})[{first},{last}])", f"echo node_{index} $&node_value"]
        values = {}
        for line in self.command(*commands):
            words = line.split()
            if len(words) == 2 and words[0].startswith("node_"):
                values[nodes[int(words[0][5:])]] = float(words[1])
        if len(values) != len(nodes):
            raise RuntimeError(f"read {len(values)} of {len(nodes)} plate voltages")
        return values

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


# DEVICE VOLTAGES

def subcircuits(text):
    """Subcircuit bodies by name, with continuation lines joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    cells, name = {}, None
    for line in joined:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            cells[name] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append([w.lower() for w in words])
    return cells


def transistors(cells, cell, nodes, prefix):
    """(instance, drain, gate, source) of every MOSFET under `cell`, in ngspice's node names."""
    ports, body = cells[cell]
    if len(ports) != len(nodes):
        raise RuntimeError(f"{cell} has {len(ports)} ports, the instance gives {len(nodes)}")
    names = dict(zip(ports, nodes))

    def node(word):
        if word in ("0", "vss", "gnd"):
            return names.get(word, "0")
        return names.get(word, f"{prefix}.{word}")

    found = []
    for words in body:
        if not words[0].startswith("x"):
            continue
        args = [w for w in words[1:] if "=" not in w]
        model = args[-1]
        if model.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")):
            found.append((f"{prefix}.{words[0]}", node(args[0]), node(args[1]), node(args[2])))
        elif model in cells:
            found += transistors(cells, model, [node(w) for w in args[:-1]], f"{prefix}.{words[0]}")
    return found


DCO_FILES = ("dco.sp", "dco_core.sp", "dco_coils.sp", "dco_coarse_bank.sp", "dco_fine_bank.sp")


def dco_text():
    return "\n".join((ROOT / "circuits" / name).read_text() for name in DCO_FILES)


def kit_cell_names(text):
    names = sorted(set(re.findall(r"sky130_fd_sc_hd__\w+", text.lower())))
    if not names:
        raise RuntimeError("no kit cells named in the DCO's netlists")
    return names


def dco_transistors(kit_cells_text):
    text = dco_text()
    cells = subcircuits(kit_cells_text)
    cells.update(subcircuits(text))
    nodes = (["tank_p", "tank_n", "ibias_dco", "vref"] + [f"c{b}" for b in range(6)]
             + [f"f{u}" for u in range(FINE_UNITS)] + ["vdd_dco", "0"])
    return transistors(cells, "dco", nodes, "xdco")


def kit_cells_text(names=("sky130_fd_sc_hd__inv_1",)):
    text = (PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    blocks = []
    for name in names:
        start = text.lower().find(f".subckt {name} ")
        if start < 0:
            raise RuntimeError(f"kit cell {name} not found")
        blocks.append(text[start:text.lower().find(".ends", start) + 5])
    return "\n".join(blocks)


def voltage_pairs(devices):
    """Node pairs whose difference bounds every device's |Vgs|, |Vgd| and |Vds|."""
    pairs = set()
    for _, drain, gate, source in devices:
        for a, b in ((gate, source), (gate, drain), (drain, source)):
            if a != b:
                pairs.add(tuple(sorted((a, b))))
    return sorted(pairs)


def largest_device_voltage(extremes):
    if not extremes:
        raise RuntimeError("no device voltages read")
    return max(extremes.values())


def off_plates(pairs):
    """Bottom-plate nodes of the coarse bank, all off at coarse code 0."""
    nodes = sorted({node for pair in pairs for node in pair if node.startswith("xdco.xcoarse.bot_")})
    if not nodes:
        raise RuntimeError("no coarse bottom plates among the saved nodes")
    return nodes


def lowest_plate(lows):
    if not lows:
        raise RuntimeError("no plate voltages read")
    return min(lows.values())


# AMPLITUDE AND PUSHING

def amplitude(times, single_ended, first, last):
    """Peak a side: half the peak-to-peak of one tank node over first..last."""
    times = np.asarray(times, dtype=float)
    inside = (times >= first) & (times <= last)
    if np.count_nonzero(inside) < 10:
        raise RuntimeError(f"no tank samples between {first * 1e9:.3f} and {last * 1e9:.3f} ns")
    values = np.asarray(single_ended, dtype=float)[inside]
    return 0.5 * float(values.max() - values.min())


def window_frequency(tank, start_ns, stop_ns, periods):
    """Tank frequency over the last `periods` whole periods before stop_ns, unwarped."""
    times, values = tank
    crossings = [t for t in cubic_crossings(times, values) if start_ns * 1e-9 < t <= stop_ns * 1e-9]
    if len(crossings) < 2 * periods + 1:
        raise RuntimeError(f"under {periods} periods between {start_ns:.2f} and {stop_ns:.2f} ns")
    first, last = crossings[-2 * periods - 1], crossings[-1]
    return unwarped_frequency(periods / (last - first), times, first, last)


def pushing(low, high, step_v):
    """Frequency change in MHz/V between the tank at vdd and at vdd + step_v."""
    if step_v <= 0.0:
        raise RuntimeError("pushing needs a positive supply step")
    return (high - low) / step_v / 1e6


# RUNS

class NoLockBand(RuntimeError):
    def __init__(self, tops, bottoms):
        super().__init__("no coarse band holds 3.84 GHz")
        self.tops, self.bottoms = tops, bottoms


def run_sweep(folder, args, header, netlist, vdd):
    ends = end_codes()
    end_starts, end_stop = segment_times(ends, START_NS, END_NS)
    fine = [(ends[-1][0], code) for code in range(FINE_UNITS + 1)]
    fine_starts, fine_stop = segment_times(fine, JUMP_NS, FINE_NS, end_stop)
    deck = folder / "sweep.sp"
    write_deck(deck, ends + fine, end_starts + fine_starts, header, netlist, vdd, args.vdd_offset)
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

        offsets = [level - last for level, last in zip(coarse_bits(band), coarse_bits(ends[-1][0]))]
        alters = [f"alter vlock{bit} dc = {(vdd + args.vdd_offset) * offset:.4f}"
                  for bit, offset in enumerate(offsets)]
        simulator.command("delete all", *alters, "resume", "rusage all")
        frequencies = tank_frequencies(simulator.tank("tank.txt"), fine_starts, fine_stop)
    finally:
        simulator.close()
    return tops, bottoms, band, frequencies


def run_ends(folder, args, header, netlist, vdd):
    """Coarse 0, fine 0 and then coarse 63, fine 63, each at vdd + PUSH_V and then at vdd,
    after a start at the middle code.

    A jump up in frequency leaves the swing high, and the amplitude loop takes tens of
    ns to bring it down, so coarse 0 comes first. The loop recovers from the jump down
    to coarse 63 within about 15 ns. Amplitude and device voltages are read at the end
    of each code's second hold.
    """
    held = [(0, 0)] * 2 + [(COARSE_CODES - 1, FINE_UNITS)] * 2
    held_starts = [ENDS_START_NS + index * HOLD_END_NS for index in range(len(held))]
    held_stop = ENDS_START_NS + len(held) * HOLD_END_NS
    pushes = [(held_starts[index], held_starts[index] + HOLD_END_NS) for index in (0, 2)]

    devices = dco_transistors(kit_cells_text(kit_cell_names(dco_text())))
    pairs = voltage_pairs(devices)
    saves = sorted({node for pair in pairs for node in pair if node != "0"} - {"tank_p", "tank_n"})
    deck = folder / "ends.sp"
    write_deck(deck, [MIDDLE_CODE] + held, [0.0] + held_starts, header, netlist, vdd, args.vdd_offset,
               pushes, saves)
    step = T_DCO / args.steps
    simulator = Simulator(folder, deck)
    try:
        lines = simulator.command(f"tran {step:.6g} {held_stop:.6g}n 0 {step:.6g}", "rusage all")
        figures, failures = end_code_figures(simulator, simulator.tank("held.txt"), held_starts, held_stop, pairs)
        failures[:0] = [f"held codes: {line.strip()}" for line in lines
                        if "simulation aborted" in line or "Timestep too small" in line][:1]
    finally:
        simulator.close()
    return figures, failures


def end_code_figures(simulator, tank, starts, stop_ns, pairs):
    """Amplitude, device voltages and pushing on the held codes, with the reasons for any that fail."""
    times = tank[0]
    stops = starts[1:] + [stop_ns]
    figures, failures = {}, []

    def attempt(name, compute):
        try:
            figures[name] = compute()
        except RuntimeError as error:
            failures.append(f"{name}: {error}")

    try:
        sides = read_sides(simulator)
    except RuntimeError as error:
        sides = ()
        failures.append(f"amplitude: {error}")
    extremes = {}
    for name, segment in (("amp_high_code_v", 1), ("amp_low_code_v", 3)):
        def level(segment=segment):
            first, last = two_periods(tank, starts[segment], stops[segment])
            if not sides:
                raise RuntimeError("no tank nodes read")
            return max(amplitude(times, side, first, last) for side in sides)
        attempt(name, level)

        def voltages(segment=segment):
            first, last = two_periods(tank, starts[segment], stops[segment])
            lower = int(np.searchsorted(times, first))
            upper = int(np.searchsorted(times, last))
            extremes.update({(segment, pair): value for pair, value in
                             simulator.largest_differences(pairs, lower, upper).items()})
        try:
            voltages()
        except RuntimeError as error:
            failures.append(f"device_max_v: {error}")
    if not any(message.startswith("device_max_v") for message in failures):
        attempt("device_max_v", lambda: largest_device_voltage(extremes))

    def plates():
        first, last = two_periods(tank, starts[1], stops[1])
        lower = int(np.searchsorted(times, first))
        upper = int(np.searchsorted(times, last))
        return lowest_plate(simulator.lowest_voltages(off_plates(pairs), lower, upper))
    attempt("off_plate_min_v", plates)
    for name, segment in (("push_high_mhz_v", 1), ("push_low_mhz_v", 3)):
        attempt(name, lambda segment=segment: pushing(
            window_frequency(tank, starts[segment], stops[segment], PUSH_PERIODS),
            window_frequency(tank, starts[segment - 1], stops[segment - 1], PUSH_PERIODS), PUSH_V))
    return figures, failures


def two_periods(tank, start_ns, stop_ns):
    windows = segment_windows(cubic_crossings(*tank), [start_ns], stop_ns, CODE_SETTLE_NS)
    return windows[0]


def read_sides(simulator):
    path = simulator.folder / "sides.txt"
    path.unlink(missing_ok=True)
    simulator.command("wrdata sides.txt v(tank_p) v(tank_n)")
    if not path.exists():
        raise RuntimeError(f"no tank data in {simulator.folder}")
    data = measure.read_wrdata(path, ["v(tank_p)", "v(tank_n)"])
    return data["v(tank_p)"], data["v(tank_n)"]


def run_code(folder, coarse, fine, args, header, netlist, vdd):
    deck = folder / "single.sp"
    stop = START_NS + args.hold_ns
    write_deck(deck, [(coarse, fine)], [0.0], header, netlist, vdd, args.vdd_offset)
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
    cells = ["bandgap", "dco_ldo", "bias_gen", "dco_core", "dco_coils", "dco_coarse_bank", "dco_fine_bank",
             "dco_buffer", "div_cml2", "cml_to_cmos", "div_tspc2", "retimer"]
    netlist.write_text("".join(f".include {ROOT / 'circuits' / (cell + '.sp')}\n" for cell in cells))
    return header, netlist


# FIGURES

def supply_level(header):
    for line in Path(header).read_text().splitlines():
        words = line.lower().replace("=", " ").split()
        if words[:2] == [".param", "vdd"] and len(words) > 2:
            return float(words[2])
    raise RuntimeError(f"no vdd in {header}")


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
    parser.add_argument("--ends", action="store_true",
                        help="the end codes alone: amplitude, device voltages, off plates and pushing")
    parser.add_argument("--code", type=int, nargs=2, metavar=("COARSE", "FINE"),
                        help="one code only; prints its frequency")
    parser.add_argument("--hold-ns", type=float, default=HOLD_NS,
                        help="with --code, ns that the code is held after the start; the regulator's rail "
                             "creeps back for some hundred ns after the tank starts")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        header, netlist = local_files(folder)
    try:
        vdd = supply_level(header)
        if args.code:
            frequency = run_code(folder, *args.code, args, header, netlist, vdd)
            print(f"frequency_ghz = {frequency / 1e9:.6f}")
            return 0
        if args.ends:
            figures, failures = run_ends(folder, args, header, netlist, vdd)
            for name, value in figures.items():
                print(f"{name} = {value:.4f}")
            for failure in failures:
                print(f"dco bench failed: {failure}".replace("=", ":"), file=sys.stderr)
            return 1 if failures else 0
        tops, bottoms, band, fine_sweep = run_sweep(folder, args, header, netlist, vdd)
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
    try:
        figures = band_figures(tops, bottoms, fine_sweep)
    except RuntimeError as error:
        print(f"dco bench failed: {error}".replace("=", ":"), file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
