#!/usr/bin/env python3

import argparse
import copy
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
BENCHES = Path(__file__).resolve().parent
# This script shares its name with the model package, so its own folder must not
# shadow the package. The other benches are imported from the end of the path.
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != BENCHES]
sys.path.insert(0, str(ROOT))
sys.path.append(str(BENCHES))

from deltank import measure, spectrum  # noqa: E402
from model import noise, simulate, transfer  # noqa: E402
from model.plant import CodeTable, Plant, Ripple, lock_phase_ps, pushing_on_vdd, require  # noqa: E402

START_PHASES = 8
BAND_OFFSETS_HZ = np.linspace(-10e6, 10e6, 9)
COLD_LIMIT_CYCLES = 6000             # 50 us, twice the row
SETTLE_CYCLES = 3000
JITTER_CYCLES = 2**17
JITTER_SEGMENT = 2**15               # 3.7 kHz bins, under the band's 10 kHz
RIPPLE_V = 10e-3
RIPPLE_HZ = np.geomspace(100e3, 50e6, 12)
RIPPLE_PERIODS = 40
RIPPLE_LEAST_CYCLES = 8192
RIPPLE_SAMPLES = 8                   # clk_out samples a reference period
RIPPLE_BINS = 64
PN_OFFSET_HZ = 1e6
RESIDUALS = 4                        # frequency residuals spread over one fine-word LSB
GAIN_SPREAD = (0.85, 1.15)
AGREEMENT_STEP_S = 100e-12
LOOP_LEAST = 20                      # compared cycles
LOOP_HOLD = 12                       # cycles within one TDC step of the lock phase
LOOP_MARGIN = 3                      # cycles past the model's hold, for a transistor loop a little slower
LOOP_MOST = 40
LOOP_UNREAD = 2                      # the deck's last cycles, whose skews the table cannot read
TARGET_CODE = 8
GAIN_PROBE_CODES = 4
GAIN_PROBE_CYCLES = 300
GAIN_PROBE_SKIP = 5
INTEGRAL_DELAY = 1
# The fit's sweep reads single fine steps 0.2 to 0.3 MHz apart around 3.84 GHz, so the
# loop's gain takes the mean step over the three units the locked word moves across.
STEP_SPAN = 2


class BenchError(RuntimeError):
    pass


def figure(name, value, digits=3):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}f}")


# LOGIC

def logic_module():
    try:
        from model import logic
    except ImportError as missing:
        raise BenchError(f"the bit-true logic model cannot be imported: {missing}")
    return logic


def pin_gains(logic, fine_units, error_codes=GAIN_PROBE_CODES, cycles=GAIN_PROBE_CYCLES):
    """Proportional and integral fine units a code of error, and the latency in edges,
    read at the logic's pins.

    Two copies of the locked logic are fed code 8, one of them with a single code
    of error on the first edge, toward the side of the bank with room. The difference of their summed fine units is the
    proportional step from the latency on, then a ramp of the integral step. The
    modulator leaves under a unit of error in the sums, so both come from a line
    fitted to the ramp. The integral path is taken as one edge behind the
    proportional one, as the logic's pipeline has it.
    """
    # a late code lowers the fine code, so the kick goes toward the side with room
    if fine_units < 32:
        error_codes = -error_codes
    quiet, kicked = copy.deepcopy(logic), copy.deepcopy(logic)
    difference = []
    for edge in range(cycles):
        code = TARGET_CODE + error_codes if edge == 0 else TARGET_CODE
        kicked_units = kicked.clock(code, 1).fine_units
        difference.append(kicked_units - quiet.clock(TARGET_CODE, 1).fine_units)
        if not 0 < kicked_units < 63:
            raise BenchError("the fine code reached the end of the bank in the gain probe")
    summed = np.cumsum(difference)
    moved = np.nonzero(summed)[0]
    if moved.size == 0:
        raise BenchError("the logic did not answer a code of error")
    onset = int(moved[0])
    edges = np.arange(onset + GAIN_PROBE_SKIP, cycles)
    slope, intercept = np.polyfit(edges, summed[edges], 1)
    proportional = -(intercept + slope * onset) / error_codes
    integral = -slope / error_codes
    if not (proportional > 0 and integral > 0):
        raise BenchError(f"the gain probe read {proportional:.3f} and {integral:.5f} units a code")
    # the code on the first edge was measured on the edge before
    return proportional, integral, onset + 1


def loop_gains(parameters, table, logic, coarse, fine_units):
    """alpha, rho and the latency of the locked logic at its code."""
    proportional, integral, latency = pin_gains(logic, fine_units)
    step = tdc_step_s(parameters)
    seconds_per_unit = (table.local_step_hz(coarse, fine_units, STEP_SPAN)
                        / (parameters["divide"] * parameters["f_ref_hz"]) / parameters["f_ref_hz"])
    return proportional * seconds_per_unit / step, integral * seconds_per_unit / step, latency


def tdc_step_s(parameters, reach=3):
    """Mean bin within a few codes of the target, where the locked loop works."""
    edges = np.asarray(require(parameters, "tdc", "edges_ps"), dtype=float) * 1e-12
    target = int(require(parameters, "tdc", "target"))
    low = max(0, target - 1 - reach)
    high = min(edges.size - 1, target - 1 + reach)
    return (edges[high] - edges[low]) / (high - low)


# COLD START

def start_phases(parameters):
    """Spread over the reference period and, with it, over one DCO period."""
    f_ref = parameters["f_ref_hz"]
    dco_period = 1.0 / (parameters["divide"] * f_ref)
    return [k / START_PHASES * (1.0 / f_ref + dco_period) for k in range(START_PHASES)]


def cold_start(parameters):
    logic_model = logic_module()
    f_ref = parameters["f_ref_hz"]
    results = []
    for offset in BAND_OFFSETS_HZ:
        for phase in start_phases(parameters):
            logic = logic_model.Logic()
            plant = Plant(parameters, start_phase_s=phase, band_offset_hz=offset)
            record = simulate.run(logic, plant, COLD_LIMIT_CYCLES, stop_on_lock=True)
            locked = bool(record.lock[-1]) and not record.cal_fail[-1]
            # a start that fails or times out counts as the whole limit
            cycles = len(record.lock) - 1 if locked else COLD_LIMIT_CYCLES
            hop_checks = sum(1 for before, after in zip(record.state, record.state[1:])
                             if after == logic_model.HOP and before != logic_model.HOP)
            results.append({"offset": offset, "phase": phase, "locked": locked, "logic": logic,
                            "hop_checks": hop_checks,
                            "cycles": cycles, "coarse": record.coarse[-1],
                            "fine": record.fine_units[-1], "cal_fail": bool(record.cal_fail[-1])})

    unlocked = [r for r in results if not r["locked"]]
    worst = max(r["cycles"] for r in results)
    figure("cold_lock_us", worst / f_ref * 1e6)
    figure("cold_runs", len(results), 0)
    figure("cold_unlocked", len(unlocked), 0)
    figure("cold_cal_fail", sum(r["cal_fail"] for r in results), 0)
    # the search ends on the bracketing band, so every hop after it is a false one
    figure("cold_hops", sum(r["logic"].hops for r in results), 0)
    figure("cold_hop_checks", sum(r["hop_checks"] for r in results), 0)
    for r in unlocked:
        print(f"model: no lock from {r['phase'] * 1e9:.2f} ns and {r['offset'] / 1e6:+.1f} MHz"
              f"{', cal_fail' if r['cal_fail'] else ''}", file=sys.stderr)
    return results


def bandwidth(parameters, table, results):
    nominal = min(results, key=lambda r: (abs(r["offset"]), r["phase"]))
    if not nominal["locked"]:
        raise BenchError("the cold start at zero offset and phase did not lock, so no settled gains")
    f_ref = parameters["f_ref_hz"]
    alpha, rho, latency = loop_gains(parameters, table, nominal["logic"], nominal["coarse"], nominal["fine"])
    bw, peak = transfer.bandwidth_and_peaking(alpha, rho, f_ref, latency, INTEGRAL_DELAY)
    figure("bandwidth_mhz", bw / 1e6)
    figure("peaking_db", peak)
    figure("alpha", alpha, 4)
    figure("rho", rho, 6)
    figure("latency_edges", latency, 0)

    spread = []
    for r in results:
        if r["locked"]:
            a, b, lat = loop_gains(parameters, table, r["logic"], r["coarse"], r["fine"])
            spread.append(transfer.bandwidth_and_peaking(a, b, f_ref, lat, INTEGRAL_DELAY))
    if not spread:
        raise BenchError("no cold start locked")
    figure("bandwidth_low_mhz", min(s[0] for s in spread) / 1e6)
    figure("bandwidth_high_mhz", max(s[0] for s in spread) / 1e6)
    figure("peaking_worst_db", max(s[1] for s in spread))
    for scale in GAIN_SPREAD:
        bw_scaled, peak_scaled = transfer.bandwidth_and_peaking(alpha * scale, rho * scale, f_ref, latency, INTEGRAL_DELAY)
        label = f"{round(scale * 100):d}"
        figure(f"bandwidth_gain{label}_mhz", bw_scaled / 1e6)
        figure(f"peaking_gain{label}_db", peak_scaled)
    return nominal, alpha, rho, latency


# LOCKED RUNS

class LockedLoop:
    """Cold start to lock with the sequencer, then a run in lock.

    Noise, supply ripple and clk_out sampling start at the lock edge.
    """

    def __init__(self, parameters, table):
        self.parameters = parameters
        self.table = table
        self.f0 = parameters["divide"] * parameters["f_ref_hz"]
        self.coarse = None
        self.fine = None

    def run(self, cycles, band_offset_hz=0.0, ripple=None, tdc_noise_s=0.0, dco_noise_cycles=0.0,
            samples_per_period=1, tdc_dither=False):
        logic = logic_module().Logic()
        plant = Plant(self.parameters, band_offset_hz=band_offset_hz)
        record = simulate.run(logic, plant, COLD_LIMIT_CYCLES, stop_on_lock=True)
        if not record.lock[-1] or record.cal_fail[-1]:
            raise BenchError(f"the cold start for the locked run did not lock ({band_offset_hz:+.0f} Hz)")
        self.coarse, self.fine = record.coarse[-1], record.fine_units[-1]

        plant.samples_per_period = samples_per_period
        plant.tdc_noise = tdc_noise_s
        plant.dco_noise = dco_noise_cycles
        plant.tdc_dither = tdc_dither
        if ripple is not None:
            plant.set_ripple(self.parameters, ripple)
        record = simulate.run(logic, plant, cycles, start_code=record.next_code, start_count=record.next_count)
        if not all(record.lock):
            print(f"model: lock fell in {record.lock.count(0)} of {cycles} locked cycles", file=sys.stderr)
        return record, plant


def jitter(parameters, locked, alpha, rho, shape, locked_code):
    """Time-domain jitter of the quantised loop, worst over residuals below one fine-word LSB.

    The modulator leaves a frequency residual of up to half a word LSB, and the
    phase walks through the dead zone of the target code at a rate set by it, so
    the residual decides where that walk falls against the band.
    """
    f_ref = parameters["f_ref_hz"]
    noise_table = require(parameters, "noise")
    timing_s, timing_names = noise.timing_noise_s(noise_table)
    pn_dbc, _ = noise.dco_phase_noise_dbc(noise_table, PN_OFFSET_HZ)
    dco_cycles = noise.white_fm_cycles(pn_dbc, PN_OFFSET_HZ, f_ref)
    fine_step = locked.table.local_step_hz(locked_code[0], locked_code[1], STEP_SPAN)
    word_lsb_hz = fine_step / 2**8

    spectra = {}

    def rms(offset, **options):
        record, plant = locked.run(SETTLE_CYCLES + JITTER_CYCLES, samples_per_period=1, band_offset_hz=offset, **options)
        error = np.array([value for _, value in plant.samples])[SETTLE_CYCLES:]
        f, psd = spectrum.time_error_psd(error, f_ref, JITTER_SEGMENT)
        value = spectrum.integrate_psd(f, psd)
        spectra[value] = (f, psd)
        return value

    offsets = [word_lsb_hz * k / RESIDUALS for k in range(RESIDUALS)]
    quantised = [rms(offset) for offset in offsets]
    total = [rms(offset, tdc_noise_s=timing_s, dco_noise_cycles=dco_cycles) for offset in offsets]
    dithered = [rms(offset, tdc_noise_s=timing_s, dco_noise_cycles=dco_cycles, tdc_dither=True) for offset in offsets]
    sigma_delta = noise.sigma_delta_jitter_s(alpha, rho, fine_step, locked.f0, f_ref, **shape)
    thermal = noise.timing_jitter_s(timing_s, alpha, rho, f_ref, **shape)
    dco = noise.dco_jitter_s(pn_dbc, PN_OFFSET_HZ, locked.f0, alpha, rho, f_ref, **shape)

    worst = max(quantised)
    figure("jitter_rms_ps", max(total) * 1e12)
    figure("jitter_best_ps", min(total) * 1e12)
    figure("jitter_quantised_loop_ps", worst * 1e12)
    figure("jitter_tdc_quantisation_ps", math.sqrt(max(worst**2 - sigma_delta**2, 0.0)) * 1e12)
    figure("jitter_sigma_delta_ps", sigma_delta * 1e12)
    figure("jitter_thermal_ps", thermal * 1e12)
    figure("jitter_dco_ps", dco * 1e12)
    figure("jitter_rss_ps", math.sqrt(worst**2 + thermal**2 + dco**2) * 1e12)
    figure("jitter_tdc_dither_ps", max(dithered) * 1e12)
    write_spectrum(spectra[max(total)], spectra[max(quantised)], locked.f0, alpha, rho, shape, f_ref,
                   fine_step, timing_s, pn_dbc)
    print(f"model: timing noise from {', '.join(timing_names)}, {timing_s * 1e12:.3f} ps rms; "
          f"DCO {pn_dbc:.1f} dBc/Hz at 1 MHz as white FM", file=sys.stderr)


def write_spectrum(total, quantised, f0, alpha, rho, shape, f_ref, fine_step, timing_s, pn_dbc):
    """clk_out phase noise of the worst runs and the linear shares, in dBc/Hz."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return
    f, psd_total = total
    psd_quantised = quantised[1]
    inside = np.nonzero((f >= 10e3) & (f <= f_ref / 2))[0]
    keep = np.unique(np.geomspace(inside[0], inside[-1], 600).astype(int))
    f = f[keep]
    to_dbc = (2 * math.pi * f0) ** 2 / 2
    closed = np.abs(transfer.closed_loop(f, alpha, rho, f_ref, **shape)) ** 2
    error = np.abs(transfer.error_transfer(f, alpha, rho, f_ref, **shape)) ** 2
    sigma_delta = 2 * (fine_step / f0 / f_ref) ** 2 / 12 / f_ref * error
    thermal = 2 * timing_s**2 / f_ref * closed
    dco = 2 * 10 ** (pn_dbc / 10) * (PN_OFFSET_HZ / f) ** 2 * error / (2 * math.pi * f0) ** 2
    columns = [psd_total[keep], psd_quantised[keep], sigma_delta, thermal, dco]
    with open(Path(folder) / "phase_noise.txt", "w") as table:
        table.write("# offset (Hz), clk_out L(f) in dBc/Hz: whole loop, quantised loop, then linear shares of "
                    "the modulator, TDC and reference thermal noise, DCO (model estimate)\n")
        for index, offset in enumerate(f):
            levels = " ".join(f"{10 * math.log10(max(column[index] * to_dbc, 1e-30)):.2f}" for column in columns)
            table.write(f"{offset:.6g} {levels}\n")


def supply_linear(parameters, alpha, rho, shape, ripple_hz):
    """Peak-to-peak at clk_out from the linear loop, as phasors of the ripple."""
    f_ref = parameters["f_ref_hz"]
    f0 = parameters["divide"] * f_ref
    sensitivity = require(parameters, "supply")
    omega = 2 * math.pi * ripple_hz
    closed = transfer.closed_loop(ripple_hz, alpha, rho, f_ref, **shape)
    error = transfer.error_transfer(ripple_hz, alpha, rho, f_ref, **shape)
    pushing = pushing_on_vdd(sensitivity, ripple_hz)
    dco = -pushing * RIPPLE_V / (f0 * 1j * omega) * error
    reference = (sensitivity["tdc_ps_per_mv"] + sensitivity["ref_buffer_ps_per_mv"]) * 1e-9 * RIPPLE_V * closed
    buffer = sensitivity["buffer_ps_per_mv"] * 1e-9 * RIPPLE_V
    return 2 * abs(dco + reference + buffer)


def supply_sweep(parameters, locked, tdc_dither=False):
    f_ref = parameters["f_ref_hz"]
    worst = []
    for ripple_hz in RIPPLE_HZ:
        period = 1.0 / ripple_hz
        window = max(RIPPLE_LEAST_CYCLES, int(math.ceil(RIPPLE_PERIODS * period * f_ref)))
        record, plant = locked.run(SETTLE_CYCLES + window, samples_per_period=RIPPLE_SAMPLES,
                                   ripple=Ripple(RIPPLE_V, ripple_hz), tdc_dither=tdc_dither)
        samples = np.array(plant.samples[SETTLE_CYCLES * RIPPLE_SAMPLES:])
        worst.append(spectrum.folded_peak_to_peak(samples[:, 0], samples[:, 1], period, RIPPLE_BINS))
    return worst


def supply(parameters, locked, alpha, rho, shape):
    worst = supply_sweep(parameters, locked)
    dithered = supply_sweep(parameters, locked, tdc_dither=True)
    value, at = spectrum.worst_over(RIPPLE_HZ, worst)
    linear = [supply_linear(parameters, alpha, rho, shape, ripple_hz) for ripple_hz in RIPPLE_HZ]
    linear_value, linear_at = spectrum.worst_over(RIPPLE_HZ, linear)
    figure("supply_jitter_pp_ps", value * 1e12)
    figure("supply_worst_mhz", at / 1e6)
    figure("supply_linear_pp_ps", linear_value * 1e12)
    figure("supply_linear_worst_mhz", linear_at / 1e6)
    figure("supply_buffer_pp_ps", 2 * abs(parameters["supply"]["buffer_ps_per_mv"]) * RIPPLE_V * 1e3)
    dithered_value, dithered_at = spectrum.worst_over(RIPPLE_HZ, dithered)
    figure("supply_tdc_dither_pp_ps", dithered_value * 1e12)
    figure("supply_tdc_dither_worst_mhz", dithered_at / 1e6)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return
    with open(Path(folder) / "supply_sweep.txt", "w") as table:
        table.write("# ripple (MHz), clk_out pp from the quantised loop (ps), from the linear loop (ps), "
                    "from the quantised loop with TDC dither (ps), 10 mV peak\n")
        for row in zip(RIPPLE_HZ / 1e6, np.array(worst) * 1e12, np.array(linear) * 1e12, np.array(dithered) * 1e12):
            table.write("{:.4g} {:.3f} {:.3f} {:.3f}\n".format(*row))


def phase_noise(parameters):
    total, shares = noise.dco_phase_noise_dbc(require(parameters, "noise"), PN_OFFSET_HZ)
    figure("dco_pn_1mhz_dbc", total, 1)
    for name, level in shares.items():
        if math.isfinite(level):
            figure(f"dco_pn_{name}_dbc", level, 1)


# PARAMETERS

def measured_parameters(step, preset=None):
    work = os.environ.get("SIGNOFF_DIR")
    if not os.environ.get("SIGNOFF_HEADER") or not work:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_DIR must be set")
    return measured_parameters_in(Path(work), step, preset)


def measured_parameters_in(work, step, preset=None):
    try:
        import fit
    except ImportError as missing:
        raise BenchError(f"the block measurements cannot be imported: {missing}")
    before = os.times()
    parameters = fit.measure_corner(work, step=step, preset=preset)
    after = os.times()
    figure("fit_cpu_s", after.children_user - before.children_user + after.children_system - before.children_system, 0)
    return parameters


def main_model(parameters):
    table = CodeTable(require(parameters, "dco"))
    start = time.process_time()
    failures = []

    def section(name, action, *args):
        try:
            return action(*args)
        except (BenchError, ValueError, KeyError) as problem:
            failures.append(f"{name}: {problem}")
            return None

    section("dco phase noise", phase_noise, parameters)
    results = section("cold start", cold_start, parameters)
    settled = section("bandwidth", bandwidth, parameters, table, results) if results else None
    if settled:
        nominal, alpha, rho, latency = settled
        shape = {"latency": latency, "integral_delay": INTEGRAL_DELAY}
        locked = LockedLoop(parameters, table)
        section("jitter", jitter, parameters, locked, alpha, rho, shape, (nominal["coarse"], nominal["fine"]))
        section("supply", supply, parameters, locked, alpha, rho, shape)
    else:
        failures.append("jitter and supply: no settled gains from the cold start")

    figure("model_cpu_s", time.process_time() - start, 1)
    return failures


# LOCKING RUN

def model_run(parameters, preset, first_error_s, cycles):
    """The model from the preset codes, with first_error_s at its first comparison,
    as skews in ps from that comparison on."""
    from model.logic import preset_word
    logic_model = logic_module()
    coarse, fine = preset
    record, plant, first = simulate.run_from_phase(
        lambda: logic_model.Logic(preset=(coarse, preset_word(fine))),
        lambda: Plant(parameters), cycles + 16, first_error_s)
    skew = np.array(record.skews_s[first:first + cycles]) * 1e12
    if skew.size < cycles or not np.all(np.isfinite(skew)):
        raise BenchError(f"the model read {skew.size} finite skews of {cycles}")
    return skew, record, plant, first


def loop_cycles(parameters, preset):
    """Reference cycles that the transistor loop must run after its first comparison.

    The model from the same preset and step says when the phase will have held within
    one TDC step of the lock phase for LOOP_HOLD comparisons. The deck takes a margin
    past that, and never fewer than LOOP_LEAST compared cycles.
    """
    lock_ps, band_ps = lock_phase_ps(parameters, TARGET_CODE)
    skew, _, _, _ = model_run(parameters, preset, AGREEMENT_STEP_S, LOOP_MOST)
    entry = measure.hold_entry(skew, lock_ps, band_ps, LOOP_HOLD)
    if entry is None:
        print(f"model: the model never holds within {band_ps:.1f} ps of {lock_ps:.1f} ps for {LOOP_HOLD} "
              f"cycles in {LOOP_MOST}, so the loop deck runs all {LOOP_MOST}", file=sys.stderr)
        return LOOP_MOST + LOOP_UNREAD
    figure("model_entry_cycle", entry, 0)
    return min(max(LOOP_LEAST, entry + LOOP_HOLD) + LOOP_MARGIN, LOOP_MOST) + LOOP_UNREAD


def compare(work, parameters, found, loop):
    """The model against the transistor loop, cycle by cycle, from the same preset codes,
    register gains and first phase error.

    Both are compared as ckr against the reference at the TDC's inputs. Each loop holds
    its own lock phase: the model's from the fitted bins, the transistor loop's from the
    codes that its own TDC read in the run, because the TDC in the loop switches a few ps
    from where the block fit puts it.
    """
    coarse, fine = found["coarse"], found["preset"]
    transistor = np.asarray(loop["skew_ps"], dtype=float)
    lock_ps, band_ps = lock_phase_ps(parameters, TARGET_CODE)
    try:
        transistor_lock_ps = measure.code_transition_ps(transistor, loop["codes"], TARGET_CODE)
    except ValueError as problem:
        raise BenchError(f"no lock phase of the transistor loop: {problem}")

    start = time.process_time()
    model, record, plant, first = model_run(parameters, (coarse, fine), transistor[0] * 1e-12, transistor.size)
    with open(work / "agreement_cycles.txt", "w") as table:
        table.write(f"# lock phase {transistor_lock_ps:.2f} ps, one TDC step {band_ps:.2f} ps, "
                    f"model lock phase {lock_ps:.2f} ps\n")
        table.write("# comparison, transistor skew (ps), model skew (ps), transistor code, model code\n")
        for k in range(transistor.size):
            table.write(f"{k} {transistor[k]:.3f} {model[k]:.3f} {int(loop['codes'][k])} {record.codes[first + k]}\n")

    logic = logic_module().Logic(preset=(coarse, 0))
    figure("kp_word", logic.kp_gain, 0)
    figure("ki_word", logic.ki_gain, 0)
    figure("lock_phase_model_ps", lock_ps, 2)
    figure("lock_phase_transistor_ps", transistor_lock_ps, 2)
    figure("tdc_step_ps", band_ps, 2)
    figure("first_error_ps", transistor[0], 2)
    figure("final_error_transistor_ps", float(np.mean(transistor[-10:])), 2)
    figure("final_error_model_ps", float(np.mean(model[-10:])), 2)
    figure("model_preset_mhz", plant.table.frequency(coarse, int(math.floor(fine))) / 1e6, 3)
    try:
        agreement = measure.step_agreement(model, transistor, (lock_ps, transistor_lock_ps), band_ps,
                                           AGREEMENT_STEP_S * 1e12, LOOP_LEAST, LOOP_HOLD)
    except ValueError as problem:
        raise BenchError(f"no comparison: {problem}")
    figure("entry_cycle_transistor", agreement["entry_transistor"], 0)
    figure("entry_cycle_model", agreement["entry_model"], 0)
    figure("cycles_compared", agreement["compared"], 0)
    figure("step_error_cycle", agreement["cycle"], 0)
    figure("step_error_pct", agreement["error_pct"], 1)
    figure("compare_cpu_s", time.process_time() - start, 2)


def main_loop():
    """The whole transistor loop from preset codes and a 100 ps phase error, and the model
    fitted around the same preset, compared on that run."""
    import loop_lock
    if os.environ.get("LOOP_LOCK_SLICE_NS"):
        loop_lock.main()
        return
    env = loop_lock.corner()
    work = env["dir"]
    found = loop_lock.find_preset(env, work)
    preset = (found["coarse"], found["preset"])
    parameters = measured_parameters_in(work / "fit", "loop", preset)
    with open(work / "parameters.json", "w") as saved:
        json.dump(parameters, saved, indent=1)
    cycles = loop_cycles(parameters, preset)
    loop_lock.progress(f"the loop deck runs {cycles} reference cycles after its first comparison")
    loop = loop_lock.run_loop(env, work, found, cycles)
    loop_lock.print_loop(found, loop)
    # The lock figures stand whether or not the comparison can be made, so a missing
    # comparison leaves only step_error_pct unprinted, and that row fails on its own.
    try:
        compare(work, parameters, found, loop)
    except BenchError as problem:
        print(f"model: {problem}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", action="store_true", help="the whole transistor loop, compared with the model")
    parser.add_argument("--parameters", type=Path, help="a parameter JSON instead of the block measurements")
    options = parser.parse_args()

    if options.loop:
        main_loop()
        failures = []
    else:
        if options.parameters:
            parameters = json.loads(options.parameters.read_text())
        else:
            parameters = measured_parameters("fine")
        failures = main_model(parameters)

    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
