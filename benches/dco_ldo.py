#!/usr/bin/env python3

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dco_loads  # noqa: E402

ROOT = Path.cwd()
PDK = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")) / "sky130A"
CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RAIL_NOMINAL = 1.35
RIPPLE_HZ = 50e6
RIPPLE_V = 0.01
RIPPLE_PERIODS = 4
SETTLE_FRACTION = 0.01
OSCILLATION_SETTLE = 100e-9
CURRENT_WINDOW = 20e-9
OSCILLATION_STEP = 25e-12
START_LOAD_MA = 2.2  # the LDO's state for the oscillating run, near the DCO's running current
RAIL_CAPACITANCE = 800e-12
CURRENT_DRIFT = 0.01  # between the halves of the window
CAPACITOR_SHARE = 0.1
ENABLE_AT = 1e-6
START_STOP = 5e-6
LOAD_TOLERANCE = 0.02
LOAD_UNIT_A = 2e-3
PSRR_POINTS = {"psrr_0p1mhz_db": 1e5, "psrr_1mhz_db": 1e6, "psrr_10mhz_db": 1e7, "psrr_50mhz_db": 5e7}
PORTS = {"en": "en", "vref": "vref", "vdd_dco": "vdd_dco", "rail_good": "rail_good", "vdd": "vdd", "vss": "0"}


# DECKS

def common(header, netlist, supply, enable="dc {vdd}"):
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {CELLS}",
        "",
        "* SUPPLIES",
        # The bandgap runs from its own source, so the dropout sweep moves the
        # LDO's supply alone. Ripple and AC reach both, as they share vdd on chip.
        f"vsupply vdd 0 {supply}",
        f"vsupply_reference vdd_reference 0 {supply}",
        "",
        "* ENABLE",
        "* bias_en from the logic through a kit buffer, shared by bandgap, LDO and bias",
        f"ven en_logic 0 {enable}",
        "xen_buffer en_logic 0 0 vdd_reference vdd_reference en sky130_fd_sc_hd__buf_1",
        "",
        "xbandgap en vref vdd_reference 0 bandgap",
        "xldo en vref vdd_dco rail_good vdd 0 dco_ldo",
        "* the core's amplitude reference divider on vref",
        "xcore_divider vref 0 0 sky130_fd_pr__res_high_po_0p35 l=500",
        "* the logic's input that reads rail_good",
        "xrail_good_input rail_good 0 0 vdd_reference vdd_reference rail_good_logic sky130_fd_sc_hd__inv_1",
    ]


def dco_load():
    # Mid codes (coarse 32, fine lines 0 to 31 on) from a kit tie cell on vdd,
    # at the levels that the logic drives
    return [
        "",
        "* DCO LOAD",
        "xbias en ibias_dco ibias_cml ibias_rt vdd_reference 0 bias_gen",
        "xtie 0 0 vdd_reference vdd_reference code_high code_low sky130_fd_sc_hd__conb_1",
        "xdco " + " ".join(dco_nets(dco_ports(ROOT / "circuits" / "dco.sp"))) + " dco",
        "cw_tank_p tank_p 0 {8f*wire_scale}",
        "cw_tank_n tank_n 0 {8f*wire_scale}",
    ]


def dco_ports(path):
    """Ports of the dco subcircuit, continuation lines included."""
    if not path.exists():
        raise RuntimeError(f"no {path.name}")
    words, inside = [], False
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt dco "):
            words, inside = line.split()[2:], True
        elif inside and line.startswith("+"):
            words += line[1:].split()
        elif inside:
            break
    if not words:
        raise RuntimeError("no .subckt dco line")
    return words


def dco_nets(ports):
    """The bench's net for each port of dco, with the codes at mid range."""
    fixed = {"tank_p": "tank_p", "tank_n": "tank_n", "ibias": "ibias_dco", "vref": "vref",
             "vdd_dco": "vdd_dco", "vdd": "vdd_dco", "vss": "0"}
    nets = []
    for port in ports:
        if port in fixed:
            nets.append(fixed[port])
        elif port[0] in "cf" and port[1:].isdigit():
            bit = int(port[1:])
            high = bit == 5 if port[0] == "c" else bit < 32
            nets.append("code_high" if high else "code_low")
        else:
            raise RuntimeError(f"dco port {port} has no net in the bench")
    if nets.count("tank_p") != 1 or "vdd_dco" not in nets:
        raise RuntimeError("dco ports without a tank or a rail")
    return nets


def full_load():
    # The dco_buffer's CML current, about 2.5 mA at 1.35 V
    return ["* dco_buffer CML current", "xbuffer_load vdd_dco 0 0 sky130_fd_pr__res_high_po_1p41 l=1.15"]


def idle_deck(path, header, netlist):
    lines = ["LDO rail and own current with no load"] + common(header, netlist, "dc {vdd}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
        "wrdata idle_op.txt v(vdd_dco) i(vsupply)",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def full_deck(path, header, netlist, resistance):
    lines = ["LDO rail and dropout at full load"] + common(header, netlist, "dc {vdd}")
    lines += resistor_load("xoscillation_load", resistance) + full_load() + [
        "",
        ".control",
        "set num_threads=1",
        "op",
        "wrdata full_op.txt v(vdd_dco)",
        "dc vsupply 1.89 1.30 -0.005",
        "wrdata dropout.txt v(vdd_dco)",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def oscillation_deck(path, header, netlist, state, ripple, stop=OSCILLATION_SETTLE, step=OSCILLATION_STEP):
    # The oscillating DCO from a given state of the LDO, with its amplitude loop
    # preset. The step is coarse because the run only has to carry the amplitude
    # loop to its settled current. At a corner the ripple follows on vdd.
    # The operating point comes first, since .ic sets only the transient's start.
    stop += RIPPLE_PERIODS / RIPPLE_HZ if ripple else 0.0
    lines = ["LDO with the DCO at its operating point and oscillating"]
    lines += common(header, netlist, f"sin({{vdd}} {ripple} {RIPPLE_HZ:g} {OSCILLATION_SETTLE:g})")
    lines += dco_load() + [
        "* a small split starts the tank",
        ".ic v(tank_p)={1.35+0.05} v(tank_n)={1.35-0.05}",
        dco_loads.amplitude_ic(),
        ".ic " + " ".join(f"v({net})={level:.5f}" for net, level in state.items()),
        "",
        ".control",
        "set num_threads=1",
        "op",
        "print v(vdd_dco) v(vref) i(vsupply)",
        "wrdata op.txt v(vdd_dco) i(vsupply) " + device_vectors(),
        "option method=trap",
        f"tran {step:g} {stop:g} 0 {step:g}",
        f"wrdata {path.stem}.txt v(vdd_dco) v(vdd) i(vsupply) " + device_vectors(),
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def resistor_load(name, resistance):
    # parallel units of at most 2 mA, since a short unit is mostly head resistance
    units = math.ceil(RAIL_NOMINAL / resistance / LOAD_UNIT_A)
    length = load_length(resistance * units)
    return [f"{name}{unit} vdd_dco 0 0 sky130_fd_pr__res_high_po_1p41 l={length:.3f}" for unit in range(1, units + 1)]


def load_length(resistance):
    """Length of a res_high_po_1p41 for a resistance, from typical sheet and head resistance."""
    return max((resistance - 221.0) * 1.409 / 325.0 - 0.247, 0.5)


def preset_deck(path, header, netlist, resistance):
    # The DCO's operating point has its amplitude loop open and draws far more
    # than the oscillating DCO, so kit resistors drawing the oscillating DCO's
    # mean current stand for it here. The rejection is taken at that load.
    lines = ["LDO rejection at the oscillating DCO's mean current"]
    lines += common(header, netlist, "dc {vdd} ac 1") + resistor_load("xoscillation_load", resistance)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"wrdata {path.stem}.txt " + " ".join(f"v({net})" for net in PRESET_NETS) + " i(vsupply)",
        "ac dec 20 1e4 2e8",
        "let rejection = -db(v(vdd_dco))",
        "wrdata ac.txt rejection",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def start_deck(path, header, netlist, resistance):
    # en at 1 us into a rail loaded by kit resistors drawing the DCO's current,
    # or by nothing
    lines = ["LDO start and rail_good"]
    lines += common(header, netlist, "dc {vdd}", f"pwl(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + 0.2e-9:g} {{vdd}})")
    if resistance:
        lines += resistor_load("xstart_load", resistance)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 1n {START_STOP:g} 0 2n",
        f"wrdata {path.stem}.txt v(vdd_dco) v(rail_good) i(vsupply) " + device_vectors(),
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


PRESET_NETS = ["vdd_dco", "xldo.zero", "xldo.ctrl", "xldo.gate", "xldo.pbias", "xldo.mirror", "xldo.tail"]


def step_deck(path, header, netlist):
    # Start-up from en at 1 us with no load, then a step to at least 10 mA at 20 us and
    # back at 40 us. The switch is a kit nfet driven by a kit buffer.
    lines = ["LDO start-up and load step"]
    lines += common(header, netlist, "dc {vdd}", "pwl(0 0 1u 0 1.0002u {vdd})")
    lines += [
        "",
        "* LOAD STEP",
        "vstep step_logic 0 pwl(0 0 20u 0 20.0002u {vdd} 40u {vdd} 40.0002u 0)",
        "xstep_buffer step_logic 0 0 vdd_reference vdd_reference step sky130_fd_sc_hd__buf_4",
        "xswitch load_node step 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=17.4 pd=105.8 ps=127"
        " ; about 3 ohm on",
        "* six kit resistors, about 10 mA at ss and 14 mA at ff",
    ] + [f"xload{unit} vdd_dco load_node 0 sky130_fd_pr__res_high_po_1p41 l=1.6" for unit in range(1, 7)] + [
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "tran 1n 60u 0 5n",
        "wrdata step.txt v(vdd_dco) i(vsupply) v(load_node) " + device_vectors(),
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


# LDO DEVICES

def ldo_devices(netlist_text):
    """(name, drain, gate, source) of every kit MOSFET inside dco_ldo."""
    devices, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "dco_ldo"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0].lower().startswith("x") and len(words) > 5 and "fet" in words[5]:
            devices.append((words[0], *[node(name) for name in words[1:4]]))
    if not devices:
        raise RuntimeError("no MOSFET found in dco_ldo")
    return devices


def node(name):
    return PORTS.get(name, f"xldo.{name}")


DEVICES = []


def device_nets():
    return sorted({net for device in DEVICES for net in device[1:] if net != "0"})


def device_vectors():
    return " ".join(f"v({net})" for net in device_nets())


def largest_device_voltage(rows, first_column):
    """Largest |Vgs|, |Vgd| or |Vds| over the rows, with the device that sets it."""
    nets = device_nets()
    column = {net: first_column + index for index, net in enumerate(nets)}
    worst, where = 0.0, ""
    for row in rows:
        def level(net):
            return 0.0 if net == "0" else row[column[net]]
        for name, drain, gate, source in DEVICES:
            for value in (level(gate) - level(source), level(gate) - level(drain), level(drain) - level(source)):
                if not math.isfinite(value):
                    raise RuntimeError(f"non-finite voltage at {name}")
                if abs(value) > worst:
                    worst, where = abs(value), name
    return worst, where


# RESULTS

def read_rows(path):
    """wrdata columns: each vector as its own (x, y) pair."""
    if not path.exists():
        raise RuntimeError(f"no output {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise RuntimeError(f"non-finite value in {path.name}")
        rows.append([values[0]] + values[1::2])
    if not rows:
        raise RuntimeError(f"empty output {path.name}")
    return rows


def value_at(rows, x, column=1):
    for before, after in zip(rows, rows[1:]):
        if before[0] <= x <= after[0]:
            share = (x - before[0]) / (after[0] - before[0])
            return before[column] + share * (after[column] - before[column])
    raise RuntimeError(f"{x:g} outside the analysis")


def tone_amplitude(times, values, frequency):
    """Amplitude of one frequency, fitted with a quadratic drift by least squares."""
    if len(times) < 8 or times[-1] - times[0] < 1 / frequency:
        raise RuntimeError("less than one period of data")
    middle = 0.5 * (times[0] + times[-1])
    span = times[-1] - times[0]
    basis = []
    for t in times:
        x = (t - middle) / span
        phase = 2 * math.pi * frequency * t
        basis.append((1.0, x, x * x, math.cos(phase), math.sin(phase)))
    size = 5
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, value in zip(basis, values)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(normal[r][column]))
        normal[column], normal[pivot] = normal[pivot], normal[column]
        right[column], right[pivot] = right[pivot], right[column]
        if abs(normal[column][column]) < 1e-30:
            raise RuntimeError("singular fit")
        for r in range(size):
            if r != column:
                share = normal[r][column] / normal[column][column]
                normal[r] = [a - share * b for a, b in zip(normal[r], normal[column])]
                right[r] -= share * right[column]
    weights = [right[i] / normal[i][i] for i in range(size)]
    return math.hypot(weights[3], weights[4])


def settling_time(rows, start, final, band):
    """Time after start until the rail (column 1) stays within band of final."""
    last = start
    for row in rows:
        if row[0] >= start and abs(row[1] - final) > band:
            last = row[0]
    return last - start


def dropout(rows):
    """vdd less rail where the rail first falls 1 % below its level at the top of the sweep."""
    regulated = rows[0][1]
    for vdd, rail in rows:
        if rail < (1 - SETTLE_FRACTION) * regulated:
            return vdd - rail
    raise RuntimeError("the rail never left regulation in the sweep")


def rail_good_start(rows, enable_at, vdd):
    """Time from en to rail_good's rise, and the rail then. rail_good must be low before en."""
    threshold = 0.5 * vdd
    if any(row[2] > threshold for row in rows if row[0] <= enable_at):
        raise RuntimeError("rail_good is high while en is low")
    for before, after in zip(rows, rows[1:]):
        if after[0] > enable_at and before[2] <= threshold < after[2]:
            share = (threshold - before[2]) / (after[2] - before[2])
            moment = before[0] + share * (after[0] - before[0])
            return moment - enable_at, before[1] + share * (after[1] - before[1])
    raise RuntimeError("rail_good never rose")


def load_current_ma(rows, start, stop):
    """Mean current into the rail's load over the window: the supply current less
    what charges the rail capacitor. Fails while the current or the rail still moves."""
    window = [row for row in rows if start <= row[0] <= stop]
    if len(window) < 8 or window[-1][0] - window[0][0] < 0.9 * (stop - start):
        raise RuntimeError("too few points for the mean current")

    def mean(part, column):
        span = part[-1][0] - part[0][0]
        area = sum(0.5 * (a[column] + b[column]) * (b[0] - a[0]) for a, b in zip(part, part[1:]))
        return area / span

    # rail slope by least squares
    times = [row[0] for row in window]
    middle = sum(times) / len(times)
    rail = sum(row[1] for row in window) / len(window)
    slope = (sum((t - middle) * (row[1] - rail) for t, row in zip(times, window))
             / sum((t - middle) ** 2 for t in times))
    capacitor = RAIL_CAPACITANCE * slope
    load = -mean(window, 3) - capacitor
    if abs(capacitor) > CAPACITOR_SHARE * abs(load):
        raise RuntimeError(f"the rail still moves by {1e-3 * slope:.1f} mV/us at the end of the oscillating run")

    halfway = 0.5 * (window[0][0] + window[-1][0])
    first = [row for row in window if row[0] <= halfway]
    second = [row for row in window if row[0] >= halfway]
    drift = mean(first, 3) - mean(second, 3)
    if abs(drift) > CURRENT_DRIFT * abs(load):
        raise RuntimeError(f"the DCO's current still moves by {1e3 * drift:.3f} mA at the end of the oscillating run")
    return 1e3 * load


def rail_error_pct(rails):
    """The rail's largest error against its nominal, with its sign."""
    return max((100 * (rail - RAIL_NOMINAL) / RAIL_NOMINAL for rail in rails), key=abs)


def crossing_run():
    # signoff names a corner's own run after the corner and each crossing's run
    # after the corner and its settings, even where those equal the corner's own
    corner = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    return bool(corner and folder) and Path(folder).name != corner


# RUN

def simulate(folder, deck):
    with open(folder / (deck.stem + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / (deck.stem + ".log")).read_text()
    if result.returncode != 0 or "Error" in text or "error:" in text:
        raise RuntimeError(f"ngspice failed on {deck.name}")


def local_files(folder):
    """Header and netlist for runs outside signoff, at the typical corner."""
    header = folder / "local_header.sp"
    header.write_text(f".lib {PDK / 'libs.tech/combined/sky130.lib.spice'} tt\n"
                      ".param vdd=1.8 wire_scale=1.0\n.temp 27\n")
    netlist = folder / "local_netlist.sp"
    cells = ["bandgap", "dco_ldo", "bias_gen", "dco_core", "dco_coils", "dco_coarse_bank", "dco_fine_bank"]
    netlist.write_text("".join(f".include {ROOT / 'circuits' / (cell + '.sp')}\n" for cell in cells))
    return header, netlist


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        header, netlist = local_files(folder)
    crossing = crossing_run()
    # the level above the DCO's cells
    combined = folder / "netlist_with_dco.sp"
    combined.write_text(f".include {netlist}\n.include {ROOT / 'circuits' / 'dco.sp'}\n")
    figures = {}
    try:
        text = Path(netlist).read_text()
        for line in text.splitlines():
            if line.lower().startswith(".include") and "dco_ldo" in line:
                text += Path(line.split()[1].strip("\"'")).read_text()
        DEVICES.extend(ldo_devices(text))

        # The temperature and supply crossings ask for the rail alone, so they
        # skip the load step, the starts and the ripple.
        decks = ["idle.sp"]
        idle_deck(folder / "idle.sp", header, combined)
        if not crossing:
            step_deck(folder / "step.sp", header, combined)
            decks.append("step.sp")
        for deck in decks:
            simulate(folder, folder / deck)
        idle = read_rows(folder / "idle_op.txt")[0]
        own_ma = -1e3 * idle[2]
        figures["ldo_own_ma"] = own_ma

        # The DCO draws several times less oscillating than at its operating
        # point, where its amplitude loop is open, and a run from the LDO's state
        # there leaves the rail recovering from that load step for microseconds.
        # The oscillating run starts from the LDO's state at a load near the DCO's
        # running current instead, so its rail stays within about 2 % of its level.
        preset_deck(folder / "guess.sp", header, combined, RAIL_NOMINAL / (START_LOAD_MA * 1e-3))
        simulate(folder, folder / "guess.sp")
        state = dict(zip(PRESET_NETS, read_rows(folder / "guess.txt")[0][1:]))
        oscillation_deck(folder / "oscillation.sp", header, combined, state, 0.0 if crossing else RIPPLE_V)
        simulate(folder, folder / "oscillation.sp")
        operating = read_rows(folder / "op.txt")[0]
        figures["dco_load_ma"] = -1e3 * operating[2] - own_ma
        if not crossing:
            starts = start_figures(folder, header, combined, figures, own_ma)

        oscillation = read_rows(folder / "oscillation.txt")
        load_ma = load_current_ma(oscillation, OSCILLATION_SETTLE - CURRENT_WINDOW, OSCILLATION_SETTLE)
        target_ma = load_ma - own_ma
        figures["dco_oscillating_ma"] = target_ma
        preset_row, resistance = preset_load(folder, header, combined, target_ma, own_ma)
        figures["ac_load_ma"] = -1e3 * preset_row[len(PRESET_NETS) + 1] - own_ma

        # full load: the oscillating DCO's current and the buffer's
        full_deck(folder / "full.sp", header, combined, resistance)
        simulate(folder, folder / "full.sp")

        # rail with no load, at the DCO's operating point, at full load and at
        # the oscillating DCO's mean current
        rails = [idle[1], operating[1], read_rows(folder / "full_op.txt")[0][1], preset_row[1]]
        for name, rail in zip(("rail_idle_v", "rail_v", "rail_full_v", "rail_oscillating_v"), rails):
            figures[name] = rail
        figures["rail_error_pct"] = rail_error_pct(rails)

        # rejection, small signal
        ac_rows = read_rows(folder / "ac.txt")
        for name, frequency in PSRR_POINTS.items():
            figures[name] = value_at(ac_rows, frequency)

        # dropout at full load
        figures["dropout_v"] = dropout(read_rows(folder / "dropout.txt"))

        if not crossing:
            corner_figures(folder, figures, operating, oscillation, starts)
    except (RuntimeError, ValueError, OSError) as error:
        # the figures measured so far are printed, and the run still fails
        for name, value in figures.items():
            print(f"{name} = {value:.5g}")
        print(f"dco_ldo bench failed: {error}".replace("=", ":"), file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


def preset_load(folder, header, combined, target_ma, own_ma):
    """The preset deck with kit resistors drawing target_ma, as its row and their resistance."""
    if target_ma < LOAD_TOLERANCE:
        raise RuntimeError(f"the oscillating DCO draws {target_ma:.3f} mA")

    # The load's length comes from typical sheet resistance, so it is
    # rescaled from the current that it drew at the run's corner.
    resistance = RAIL_NOMINAL / (target_ma * 1e-3)
    for attempt in range(3):
        preset_deck(folder / "preset.sp", header, combined, resistance)
        simulate(folder, folder / "preset.sp")
        preset_row = read_rows(folder / "preset.txt")[0]
        drawn_ma = -1e3 * preset_row[len(PRESET_NETS) + 1] - own_ma
        if abs(drawn_ma - target_ma) <= LOAD_TOLERANCE * target_ma:
            return preset_row, resistance
        resistance *= drawn_ma / target_ma
    raise RuntimeError(f"the preset load draws {drawn_ma:.2f} mA against {target_ma:.2f} mA")


def corner_figures(folder, figures, operating, oscillation, starts):
    """The rippled end of the oscillating run, start-up, load step and device voltages, at a corner's own point."""
    # rejection, transient at 50 MHz over the whole periods of the ripple
    window = [row for row in oscillation if row[0] >= OSCILLATION_SETTLE]
    if not window or window[-1][0] < OSCILLATION_SETTLE + 0.99 * RIPPLE_PERIODS / RIPPLE_HZ:
        raise RuntimeError("the oscillating run stops before the end of its ripple")
    times = [row[0] for row in window]
    rail_tone = tone_amplitude(times, [row[1] for row in window], RIPPLE_HZ)
    supply_tone = tone_amplitude(times, [row[2] for row in window], RIPPLE_HZ)
    figures["rail_ripple_mean_v"] = sum(row[1] for row in window) / len(window)
    figures["psrr_50mhz_tran_db"] = 20 * math.log10(supply_tone / rail_tone)

    # start-up and load step
    step = read_rows(folder / "step.txt")
    band = SETTLE_FRACTION * RAIL_NOMINAL
    unloaded = value_at(step, 19.5e-6)
    loaded = value_at(step, 39.5e-6)
    released = value_at(step, 59.5e-6)
    start_up = [row for row in step if row[0] < 19e-6]
    loaded_part = [row for row in step if 20e-6 <= row[0] < 39e-6]
    figures["startup_us"] = 1e6 * settling_time(start_up, 1e-6, unloaded, band)
    figures["startup_overshoot_v"] = max(row[1] for row in start_up) - unloaded
    figures["step_settle_ns"] = 1e9 * settling_time(loaded_part, 20e-6, loaded, band)
    figures["step_undershoot_v"] = unloaded - min(row[1] for row in loaded_part)
    figures["release_settle_ns"] = 1e9 * settling_time(step, 40e-6, released, band)
    figures["step_load_ma"] = -1e3 * (value_at(step, 39.5e-6, 2) - value_at(step, 19.5e-6, 2))

    # device voltages over the operating point, the ripple, step and start runs
    worst = [largest_device_voltage([operating], 3),
             largest_device_voltage(oscillation, 4),
             largest_device_voltage(step, 4)] + [largest_device_voltage(rows, 4) for rows in starts]
    figures["device_max_v"], device = max(worst)
    print(f"dco_ldo: largest device voltage in {device}", file=sys.stderr)
    # own power, with no load
    figures["ldo_power_mw"] = figures["ldo_own_ma"] * float(os.environ.get("SIGNOFF_VDD", "1.8"))


def start_figures(folder, header, combined, figures, own_ma):
    """rail_good and the rail after en, with the DCO's current at its operating point and with no load."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    target_ma = figures["dco_load_ma"]
    resistance = RAIL_NOMINAL / (target_ma * 1e-3)
    for attempt in range(3):
        start_deck(folder / "start_load.sp", header, combined, resistance)
        simulate(folder, folder / "start_load.sp")
        loaded = read_rows(folder / "start_load.txt")
        drawn_ma = -1e3 * loaded[-1][3] - own_ma
        if abs(drawn_ma - target_ma) <= LOAD_TOLERANCE * target_ma:
            break
        resistance *= drawn_ma / target_ma
    else:
        raise RuntimeError(f"the start load draws {drawn_ma:.2f} mA against {target_ma:.2f} mA")
    start_deck(folder / "start_idle.sp", header, combined, None)
    simulate(folder, folder / "start_idle.sp")
    idle = read_rows(folder / "start_idle.txt")

    load_time, load_rail = rail_good_start(loaded, ENABLE_AT, vdd)
    idle_time, idle_rail = rail_good_start(idle, ENABLE_AT, vdd)
    figures["start_load_ma"] = drawn_ma
    figures["rail_good_load_us"] = 1e6 * load_time
    figures["rail_good_idle_us"] = 1e6 * idle_time
    figures["rail_good_us"] = max(figures["rail_good_load_us"], figures["rail_good_idle_us"])
    figures["rail_at_good_v"] = load_rail
    figures["rail_at_good_idle_v"] = idle_rail
    final = loaded[-1][1]
    figures["start_settle_us"] = 1e6 * settling_time(loaded, ENABLE_AT, final, SETTLE_FRACTION * final)
    figures["start_peak_v"] = max(row[1] for rows in (loaded, idle) for row in rows)
    return loaded, idle


if __name__ == "__main__":
    sys.exit(main())
