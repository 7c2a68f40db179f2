import collections
import json
import os
import pathlib
import random
import sys

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, Timer

import case_checks

ROOT = pathlib.Path(os.environ["DELTANK_ROOT"])
sys.path.insert(0, str(ROOT))

from model.plant import Plant, lock_phase_ps  # noqa: E402

CASES = json.loads((ROOT / "tests" / "cases" / "logic_cases.json").read_text())
DRIFT = json.loads((ROOT / "tests" / "cases" / "temperature_drift.json").read_text())
RESULTS = pathlib.Path(os.environ["LOGIC_RESULTS"])

Outputs = collections.namedtuple(
    "Outputs", "coarse fine_units div_rst tdc_mode bias_en tdc_code acquiring lock cal_fail state")

OUTPUT_PORTS = ("coarse", "fine", "div_rst", "tdc_mode", "bias_en", "tdc_code", "acquiring", "lock", "cal_fail", "state")
RESET_CYCLES = 4
CKR_HIGH_PS = 1000


class UnknownOutput(Exception):
    pass


def read_bits(handle):
    text = str(handle.value)
    if text.strip("01"):
        raise UnknownOutput(f"{handle._name} reads {text}")
    return text


def read_outputs(dut):
    bits = {name: read_bits(getattr(dut, name)) for name in OUTPUT_PORTS}
    return Outputs(
        coarse=int(bits["coarse"], 2),
        fine_units=bits["fine"].count("1"),
        div_rst=int(bits["div_rst"]),
        tdc_mode=int(bits["tdc_mode"]),
        bias_en=int(bits["bias_en"]),
        tdc_code=int(bits["tdc_code"], 2),
        acquiring=int(bits["acquiring"]),
        lock=int(bits["lock"]),
        cal_fail=int(bits["cal_fail"]),
        state=int(bits["state"], 2),
    )


def now_ps():
    return int(get_sim_time("ps"))


async def wait_until(time_ps):
    delay = time_ps - now_ps()
    if delay > 0:
        await Timer(delay, unit="ps")


# PARAMETERS
def corner_parameters(case):
    parameters = json.loads((ROOT / "tests" / "cases" / f"logic_corner_{case['corner']}.json").read_text())
    dco = parameters["dco"]
    scale = case.get("kdco_scale", 1.0)
    if scale != 1.0:
        middle = [(low + high) / 2 for low, high in zip(dco["f_fine0_hz"], dco["f_fine63_hz"])]
        dco["f_fine0_hz"] = [m + (f - m) * scale for m, f in zip(middle, dco["f_fine0_hz"])]
        dco["f_fine63_hz"] = [m + (f - m) * scale for m, f in zip(middle, dco["f_fine63_hz"])]
        lock_middle = float(np.interp(31.5, dco["fine"], dco["f_lock_band_hz"]))
        dco["f_lock_band_hz"] = [lock_middle + (f - lock_middle) * scale for f in dco["f_lock_band_hz"]]
        dco["fine_step_hz"] *= scale
    table_scale = case.get("table_scale", 1.0)
    for key in ("f_fine0_hz", "f_fine63_hz", "f_lock_band_hz"):
        dco[key] = [f * table_scale for f in dco[key]]
    return parameters


def band_offset(case, parameters):
    """Offset of the whole DCO table that places the target as the case asks."""
    table = Plant(parameters).table
    target = parameters["f_ref_hz"] * parameters["divide"]
    offset = 0.0
    if case.get("centre_table"):
        offset = target - (table.frequency(0, 0) + table.frequency(63, 63)) / 2
    if "between_bands" in case:
        bands = [table.frequency(coarse, 32) + offset for coarse in range(64)]
        nearest = min(range(63), key=lambda coarse: abs(bands[coarse] - target))
        if bands[nearest] < target and nearest > 0:
            nearest -= 1
        low, high = bands[nearest], bands[nearest + 1]
        offset += target - (low + case["between_bands"] * (high - low))
    if "probe_band_offset_mhz" in case:
        offset = target + case["probe_band_offset_mhz"] * 1e6 - table.frequency(32, 32)
    return offset


def preset_codes(plant, target):
    """Band and fine word nearest the target, in fine units with 8 fractional bits."""
    def frequency(coarse, units):
        return plant.table.frequency(coarse, units) + plant.band_offset

    best = min(range(64), key=lambda coarse: abs(frequency(coarse, 32) - target))
    slope = (frequency(best, 63) - frequency(best, 0)) / 63
    units = min(max((target - frequency(best, 0)) / slope, 0.0), 63.0)
    return best, round(units * 256)


# CKR DRIVER
class CkrDriver:
    def __init__(self, dut):
        self.dut = dut
        self.rises = collections.deque()
        self.wake = Event()
        self.count = 0
        self.late = 0

    def push(self, times_ps):
        self.rises.extend(times_ps)
        self.wake.set()

    async def run(self):
        while True:
            if not self.rises:
                self.wake.clear()
                await self.wake.wait()
                continue
            rise = self.rises.popleft()
            if rise <= now_ps():
                self.late += 1
                rise = now_ps() + 1
            await wait_until(rise)
            self.dut.ckr.value = 1
            self.count += 1
            width = CKR_HIGH_PS
            if self.rises:
                width = min(width, max((self.rises[0] - rise) // 2, 1))
            await Timer(width, unit="ps")
            self.dut.ckr.value = 0


# LOOP AROUND THE LOGIC
class Loop:
    def __init__(self, dut, case, parameters, plant):
        self.dut = dut
        self.case = case
        self.plant = plant
        self.therm_delay_ps = round(parameters["tdc"]["latency_ns"] * 1000)
        self.origin_ps = now_ps() + 1000
        self.ckr = CkrDriver(dut)
        self.trace = case_checks.Trace()
        self.outputs = None

    def edge_ps(self):
        return self.origin_ps + round(self.plant.edge * 1e12)

    async def start(self, preset):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_ref.value = 0
        dut.ckr.value = 0
        dut.therm.value = (1 << 8) - 1
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        dut.preset_en.value = 1 if preset else 0
        coarse, fine_word = preset if preset else (32, 32 * 256)
        dut.preset_coarse.value = coarse
        dut.preset_fine.value = fine_word
        cocotb.start_soon(self.ckr.run())
        await Timer(10, unit="ps")
        self.outputs = read_outputs(dut)
        for _ in range(RESET_CYCLES):
            await self.cycle(count=False)
        # Release between edges, so the synchroniser sees a clean change.
        await Timer(round(self.plant.period * 1e12 / 4), unit="ps")
        dut.rst_n.value = 1

    async def cycle(self, count=True):
        dut = self.dut
        edge = self.edge_ps()
        period = round(self.plant.period * 1e12)
        await wait_until(edge)
        dut.clk_ref.value = 1
        await Timer(1, unit="ps")
        self.outputs = read_outputs(dut)
        code, rises = self.plant.step(self.outputs)
        self.ckr.push([self.origin_ps + round(t * 1e12) for t in rises])
        await Timer(self.therm_delay_ps - 1, unit="ps")
        dut.therm.value = (1 << code) - 1
        await wait_until(edge + period // 2)
        dut.clk_ref.value = 0
        if count:
            self.trace.add(self.outputs, code)
        return self.outputs, code

    async def read_register(self, address):
        """APB read: setup on one edge, access on the next, data held from the setup edge."""
        dut = self.dut
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = address
        await self.cycle()
        dut.penable.value = 1
        await self.cycle()
        value = int(read_bits(dut.prdata), 2)
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def stop_reference(self, duration_s, phase_s, f_ref_hz):
        """Holds clk_ref low; returns the ckr cycles from the last edge until lock fell."""
        _, rises = self.plant.stop_reference(duration_s, phase_s, f_ref_hz)
        times = [self.origin_ps + round(t * 1e12) for t in rises]
        self.ckr.push(times)
        fell = None
        for index, rise in enumerate(times, start=1):
            await wait_until(rise + 2)
            if fell is None and read_bits(self.dut.lock) == "0":
                fell = index
        await wait_until(self.edge_ps() - 1)
        return fell


# LOOP GAINS
# Register addresses and fields of the register table (doc/registers.md).
KP_ADDRESS = 0x08
KI_ADDRESS = 0x0C
NORM_ADDRESS = 0x2C
KDCO_ADDRESS = 0x30
SCALE_MANTISSA = (128, 152, 181, 215)


async def read_gains(loop, parameters):
    """Loop gains a cycle from the registers and the plant's own fine step and TDC step.

    alpha = norm kp scale K T_ref (T_DCO / step) / 2^(shift + 8), and rho the same with
    ki and 16 more bits of integrator fraction.
    """
    kp = await loop.read_register(KP_ADDRESS)
    ki = await loop.read_register(KI_ADDRESS)
    norm = await loop.read_register(NORM_ADDRESS) & 0x1FFF
    kdco = await loop.read_register(KDCO_ADDRESS)
    scale_code = kdco & 0xF
    if scale_code >= 8:
        scale_code -= 16
    scale = SCALE_MANTISSA[scale_code & 3] / 128 * 2.0 ** (scale_code >> 2)
    outputs = loop.outputs
    plant = loop.plant
    step_hz = plant.table.local_step_hz(outputs.coarse, outputs.fine_units)
    period_ratio = 1e12 / plant.frequency / parameters["tdc"]["mean_step_ps"]
    common = norm * scale * step_hz * plant.period * period_ratio
    return {
        "alpha": common * (kp & 0xFF) / 2.0 ** ((kp >> 8 & 0x1F) + 8),
        "rho": common * (ki & 0xFF) / 2.0 ** ((ki >> 8 & 0x1F) + 16),
        "norm": norm,
        "gain_scale": scale_code,
        "kdco_rejected": kdco >> 4 & 1,
    }


# CASE RUNS
async def run_lock(loop, limits):
    while len(loop.trace) < limits["lock_cycles"] + limits["hold_cycles"]:
        await loop.cycle()
        if loop.trace.locked_for(limits["hold_cycles"]):
            break


async def run_case(dut, case, traces):
    parameters = corner_parameters(case)
    plant = Plant(parameters, start_phase_s=case.get("start_phase", 0.0) / parameters["f_ref_hz"],
                  band_offset_hz=band_offset(case, parameters), seed=case.get("seed", 1))
    limits = case["limits"]
    preset = preset_codes(plant, plant.f_target) if case["start"] == "preset" else None
    loop = Loop(dut, case, parameters, plant)
    traces.append(loop.trace)
    await loop.start(preset)
    figures = {}

    if case["expect"] == "cal_fail":
        while len(loop.trace) < limits["fail_cycles"] + limits["hold_cycles"]:
            await loop.cycle()
            if loop.trace.failed_for(limits["hold_cycles"]):
                break
        return case_checks.judge_cal_fail(loop.trace, limits), loop.trace.figures()

    residual = case.get("residual_mhz")
    if residual is not None:
        # The residual is set when the search hands over to normalisation, so
        # the band it kept sits exactly that far from the target at mid fine.
        while len(loop.trace) < limits["lock_cycles"]:
            outputs, _ = await loop.cycle()
            if outputs.tdc_mode:
                plant.band_offset = plant.f_target + residual * 1e6 - plant.table.frequency(outputs.coarse, 32)
                figures["kept_band"] = outputs.coarse
                break

    await run_lock(loop, limits)
    reasons = case_checks.judge_lock(loop.trace, limits)
    figures.update(loop.trace.figures())

    if case.get("check_gains") and not reasons:
        gains = await read_gains(loop, parameters)
        figures.update(gains)
        for name in ("alpha", "rho"):
            error = gains[name] / limits[name] - 1
            if abs(error) > limits["gain_tolerance"]:
                reasons.append(f"{name} {gains[name]:.4g} after the estimate, {100 * error:+.0f} % from {limits[name]}")

    stop = case.get("reference_stop")
    if stop and not reasons:
        rng = random.Random(case.get("seed", 1))
        phase = rng.random() * plant.period if stop["phase"] == "random" else 0.0
        f_ref = parameters["f_ref_hz"] * (1 + stop.get("frequency_step", 0.0))
        fell = await loop.stop_reference(stop["duration_us"] * 1e-6, phase, f_ref)
        figures["lock_fell_ckr_cycles"] = fell
        if fell is None or fell > limits["loss_ckr_cycles"]:
            reasons.append(f"lock still high {limits['loss_ckr_cycles']} ckr cycles after the reference stopped")
        loop.trace = case_checks.Trace()
        traces.append(loop.trace)
        relock = dict(limits, lock_cycles=limits["relock_cycles"])
        await run_lock(loop, relock)
        reasons += [f"after the reference returned, {reason}" for reason in case_checks.judge_lock(loop.trace, relock)]
        figures.update({f"relock_{key}": value for key, value in loop.trace.figures().items()})
    drift = case.get("drift")
    if drift and not reasons:
        walk_reasons, walk_figures = await walk_dco(loop, parameters, case, drift, limits, traces)
        reasons += walk_reasons
        figures.update(walk_figures)
    if loop.ckr.late:
        figures["late_ckr_edges"] = loop.ckr.late
    return reasons, figures


async def walk_dco(loop, parameters, case, drift, limits, traces):
    """Walks the whole DCO at an even rate from the locked loop on, by the corner's drift
    over its temperature range or just past an end of the locked band's fine range, and
    runs on for a while after the walk."""
    plant = loop.plant
    start = plant.band_offset
    coarse = loop.outputs.coarse
    swing = case_checks.walk_swing_hz(DRIFT, case["corner"], drift["walk"], plant.f_target,
                                      plant.table.frequency(coarse, 0) + start,
                                      plant.table.frequency(coarse, 63) + start)
    lock_ps, step_ps = lock_phase_ps(parameters, case_checks.TARGET_CODE)
    loop.trace = case_checks.Trace()
    traces.append(loop.trace)
    skews = []
    for cycle in range(drift["walk_cycles"] + drift["after_cycles"]):
        plant.band_offset = start + swing * min(1.0, (cycle + 1) / drift["walk_cycles"])
        await loop.cycle()
        skews.append(None if plant.skew is None else plant.skew * 1e12)
    reasons, figures = case_checks.judge_drift(loop.trace, skews, lock_ps, step_ps, limits)
    figures["walk_pct"] = 100 * swing / plant.f_target
    figures["lock_low_us"] = figures["lock_low_cycles"] / parameters["f_ref_hz"] * 1e6
    return [f"in the walk, {reason}" for reason in reasons], figures


def record(case, reasons, figures):
    with RESULTS.open("a") as results:
        results.write(json.dumps({"name": case["name"], "reasons": reasons, "figures": figures}) + "\n")


def write_trace(case, traces):
    folder = os.environ.get("LOGIC_TRACE_DIR")
    if not folder:
        return
    with (pathlib.Path(folder) / f"{case['name']}.csv").open("w") as table:
        table.write("run,cycle,state,coarse,fine_units,div_rst,tdc_mode,acquiring,lock,cal_fail,code\n")
        for run, trace in enumerate(traces):
            for cycle, row in enumerate(trace.rows, start=1):
                table.write(",".join(str(value) for value in (run, cycle, *row)) + "\n")


def make_test(case):
    async def body(dut):
        traces = []
        try:
            reasons, figures = await run_case(dut, case, traces)
        except UnknownOutput as error:
            reasons, figures = [f"unknown output bit, {error}"], {}
        record(case, reasons, figures)
        write_trace(case, traces)
        assert not reasons, "; ".join(reasons)

    body.__name__ = body.__qualname__ = case["name"]
    return cocotb.test(body)


for _case in CASES:
    globals()[_case["name"]] = make_test(_case)
