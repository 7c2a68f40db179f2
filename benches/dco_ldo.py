#!/usr/bin/env python3

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
PDK = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")) / "sky130A"
CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RAIL_NOMINAL = 1.35
RIPPLE_HZ = 50e6
RIPPLE_V = 0.01
RIPPLE_PERIODS = 4
SETTLE_FRACTION = 0.01
START_STOP = 40e-9
START_MEAN_FROM = 28e-9
RAIL_DRIFT_V = 1e-3  # between the halves of the mean, about 0.13 mA on 800 pF
LOAD_TOLERANCE = 0.02
LOAD_UNIT_A = 2e-3
PSRR_POINTS = {"psrr_0p1mhz_db": 1e5, "psrr_1mhz_db": 1e6, "psrr_10mhz_db": 1e7, "psrr_50mhz_db": 5e7}
PORTS = {"en": "en", "vref": "vref", "vdd_dco": "vdd_dco", "vdd": "vdd", "vss": "0"}


# DECKS

def common(header, netlist, supply, enable="dc {vdd}"):
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {CELLS}",
        "",
        "* SUPPLIES",
        # bandgap and bias run from their own source at the corner's vdd, so
        # the dropout sweep moves the LDO's supply alone
        f"vsupply vdd 0 {supply}",
        "vsupply_reference vdd_reference 0 dc {vdd}",
        "",
        "* ENABLE",
        "* bias_en from the logic through a kit buffer, shared by bandgap, LDO and bias",
        f"ven en_logic 0 {enable}",
        "xen_buffer en_logic 0 0 vdd_reference vdd_reference en sky130_fd_sc_hd__buf_1",
        "",
        "xbandgap en vref vdd_reference 0 bandgap",
        "xldo en vref vdd_dco vdd 0 dco_ldo",
        "* the core's amplitude reference divider on vref",
        "xcore_divider vref 0 0 sky130_fd_pr__res_high_po_0p35 l=500",
    ]


def dco_load():
    # Mid codes (coarse 32, fine lines 0 to 31 on) from a kit tie cell on vdd,
    # at the levels that the logic drives
    coarse = " ".join("code_high" if bit == 5 else "code_low" for bit in range(6))
    fine = " ".join("code_high" if line < 32 else "code_low" for line in range(63))
    return [
        "",
        "* DCO LOAD",
        "xbias en ibias_dco ibias_cml ibias_rt vdd_reference 0 bias_gen",
        "xtie 0 0 vdd_reference vdd_reference code_high code_low sky130_fd_sc_hd__conb_1",
        f"xdco tank_p tank_n ibias_dco {coarse} {fine} vdd_dco 0 dco",
        "cw_tank_p tank_p 0 {8f*wire_scale}",
        "cw_tank_n tank_n 0 {8f*wire_scale}",
    ]


def full_load():
    # The dco_buffer's CML current, about 2.5 mA at 1.35 V
    return ["* dco_buffer CML current", "xbuffer_load vdd_dco 0 0 sky130_fd_pr__res_high_po_1p41 l=1.15"]


def operating_deck(path, header, netlist):
    lines = ["LDO rail with the DCO load"] + common(header, netlist, "dc {vdd}")
    lines += dco_load() + [
        "",
        ".control",
        "set num_threads=1",
        "op",
        "print v(vdd_dco) v(vref) i(vsupply)",
        "wrdata op.txt v(vdd_dco) i(vsupply) " + device_vectors(),
        "wrdata operating_state.txt " + " ".join(f"v({net})" for net in PRESET_NETS),
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def full_deck(path, header, netlist):
    lines = ["LDO rail and dropout at full load"] + common(header, netlist, "dc {vdd}")
    lines += dco_load() + full_load() + [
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


def ripple_deck(path, header, netlist, ripple, stop, preset=None):
    lines = ["LDO rejection in a transient with the oscillating DCO"]
    lines += common(header, netlist, f"sin({{vdd}} {ripple} {RIPPLE_HZ:g} 20n)")
    lines += dco_load() + [
        "* a small split starts the tank",
        f".ic v(tank_p)={{1.35+0.05}} v(tank_n)={{1.35-0.05}}",
    ]
    if preset:
        lines.append(".ic " + " ".join(f"v({net})={level:.5f}" for net, level in preset.items()))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 4p {stop:g} 0 4p",
        f"wrdata {path.stem}.txt v(vdd_dco) v(vdd) i(vsupply) " + device_vectors(),
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def load_length(resistance):
    """Length of a res_high_po_1p41 for a resistance, from typical sheet and head resistance."""
    return max((resistance - 221.0) * 1.409 / 325.0 - 0.247, 0.5)


def preset_deck(path, header, netlist, resistance):
    # The LDO with the DCO at its operating point and, where the oscillating DCO
    # draws more, a kit resistor for the rest of its mean current. The rejection
    # is taken here, and the state starts the rippled transient.
    lines = ["LDO rejection at the oscillating DCO's mean current"]
    lines += common(header, netlist, "dc {vdd} ac 1") + dco_load()
    if resistance:
        # parallel units of at most 2 mA, since a short unit is mostly head resistance
        units = math.ceil(RAIL_NOMINAL / resistance / LOAD_UNIT_A)
        length = load_length(resistance * units)
        lines += [f"xoscillation_load{unit} vdd_dco 0 0 sky130_fd_pr__res_high_po_1p41 l={length:.3f}"
                  for unit in range(1, units + 1)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
        "wrdata preset.txt " + " ".join(f"v({net})" for net in PRESET_NETS) + " i(vsupply)",
        "ac dec 20 1e4 2e8",
        "let rejection = -db(v(vdd_dco))",
        "wrdata ac.txt rejection",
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


def ldo_own_ma(folder):
    """Supply current of the LDO with no load, from the step run before its step."""
    return -1e3 * value_at(read_rows(folder / "step.txt"), 19.5e-6, 2)


def dco_op_ma(folder):
    return -1e3 * read_rows(folder / "op.txt")[0][2] - ldo_own_ma(folder)


def mean_supply_ma(rows, start):
    """Mean supply current after start, with a check that the rail has stopped moving."""
    late = [row for row in rows if row[0] >= start]
    if len(late) < 8:
        raise RuntimeError("too few points for the mean current")
    middle = 0.5 * (late[0][0] + late[-1][0])
    halves = [[row for row in late if row[0] < middle], [row for row in late if row[0] >= middle]]
    drift = sum(row[1] for row in halves[1]) / len(halves[1]) - sum(row[1] for row in halves[0]) / len(halves[0])
    if abs(drift) > RAIL_DRIFT_V:
        raise RuntimeError(f"the rail still moves by {1e3 * drift:.1f} mV at the end of the start run")
    return -1e3 * sum(row[3] for row in late) / len(late)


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
        # skip the load step and the rippled run.
        decks = ["operating.sp", "full.sp"]
        operating_deck(folder / "operating.sp", header, combined)
        full_deck(folder / "full.sp", header, combined)
        if not crossing:
            step_deck(folder / "step.sp", header, combined)
            decks.append("step.sp")
        for deck in decks:
            simulate(folder, folder / deck)
        operating = read_rows(folder / "op.txt")[0]
        operating_ma = -1e3 * operating[2]

        # The oscillating DCO draws more than at its operating point, and the
        # LDO takes about 1 us to follow. A run from the LDO's operating state
        # finds that mean current, the rejection is taken at that load, and the
        # rippled run starts from the LDO's state there.
        state = dict(zip(PRESET_NETS, read_rows(folder / "operating_state.txt")[0][1:]))
        ripple_deck(folder / "start.sp", header, combined, 0.0, START_STOP, state)
        simulate(folder, folder / "start.sp")
        extra_ma = mean_supply_ma(read_rows(folder / "start.txt"), START_MEAN_FROM) - operating_ma
        figures["dco_extra_ma"] = extra_ma

        # The load's length comes from typical sheet resistance, so it is
        # rescaled from the current that it drew at the run's corner.
        resistance = RAIL_NOMINAL / (extra_ma * 1e-3) if extra_ma > 0.05 else None
        for attempt in range(3):
            preset_deck(folder / "preset.sp", header, combined, resistance)
            simulate(folder, folder / "preset.sp")
            preset_row = read_rows(folder / "preset.txt")[0]
            drawn_ma = -1e3 * preset_row[len(PRESET_NETS) + 1] - operating_ma
            if not resistance or abs(drawn_ma - extra_ma) <= LOAD_TOLERANCE * extra_ma:
                break
            resistance *= drawn_ma / extra_ma
        else:
            raise RuntimeError(f"the preset load draws {drawn_ma:.2f} mA against {extra_ma:.2f} mA")
        preset = dict(zip(PRESET_NETS, preset_row[1:]))

        # rail at the DCO load, at full load and at the oscillating DCO's mean current
        rail_dco = operating[1]
        rail_full = read_rows(folder / "full_op.txt")[0][1]
        figures["rail_v"] = rail_dco
        figures["rail_full_v"] = rail_full
        figures["rail_oscillating_v"] = preset["vdd_dco"]
        rails = [rail_dco, rail_full, preset["vdd_dco"]]

        # rejection, small signal
        ac_rows = read_rows(folder / "ac.txt")
        for name, frequency in PSRR_POINTS.items():
            figures[name] = value_at(ac_rows, frequency)

        # dropout at full load
        figures["dropout_v"] = dropout(read_rows(folder / "dropout.txt"))

        if crossing:
            figures["rail_error_pct"] = rail_error_pct(rails)
        else:
            corner_figures(folder, header, combined, figures, rails, operating, preset, preset_row)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"dco_ldo bench failed: {error}".replace("=", ":"), file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


def corner_figures(folder, header, combined, figures, rails, operating, preset, preset_row):
    """The rippled run, start-up, load step and device voltages, at a corner's own point."""
    stop = 20e-9 + RIPPLE_PERIODS / RIPPLE_HZ
    ripple_deck(folder / "ripple.sp", header, combined, RIPPLE_V, stop, preset)
    simulate(folder, folder / "ripple.sp")
    figures["dco_load_ma"] = dco_op_ma(folder)
    figures["dco_oscillating_ma"] = figures["dco_load_ma"] + figures["dco_extra_ma"]
    figures["ac_load_ma"] = -1e3 * preset_row[len(PRESET_NETS) + 1] - ldo_own_ma(folder)

    # rejection, transient at 50 MHz over the whole periods after 20 ns
    ripple = read_rows(folder / "ripple.txt")
    window = [row for row in ripple if row[0] >= ripple[-1][0] - RIPPLE_PERIODS / RIPPLE_HZ]
    times = [row[0] for row in window]
    rail_tone = tone_amplitude(times, [row[1] for row in window], RIPPLE_HZ)
    supply_tone = tone_amplitude(times, [row[2] for row in window], RIPPLE_HZ)
    figures["rail_ripple_mean_v"] = sum(row[1] for row in window) / len(window)
    figures["psrr_50mhz_tran_db"] = 20 * math.log10(supply_tone / rail_tone)

    # the rail's worst error, the rippled run's mean included
    figures["rail_error_pct"] = rail_error_pct(rails + [figures["rail_ripple_mean_v"]])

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

    # device voltages over the operating point, the ripple run and the step run
    worst = [largest_device_voltage([operating], 3),
             largest_device_voltage(ripple, 4),
             largest_device_voltage(step, 4)]
    figures["device_max_v"], device = max(worst)
    print(f"dco_ldo: largest device voltage in {device}", file=sys.stderr)
    # own power: the supply current with no load, before the step
    figures["ldo_power_mw"] = -1e3 * value_at(step, 19.5e-6, 2) * float(os.environ.get("SIGNOFF_VDD", "1.8"))


if __name__ == "__main__":
    sys.exit(main())
