import copy
from dataclasses import dataclass

# TDC AND CODES
TARGET_CODE = 8
TDC_STAGES = 40
FINE_UNITS = 63
MID_COARSE = 32
MID_FINE = 32 << 16

# REGISTER RESET VALUES
REGISTERS = {
    "enable": 1,
    "preset_use": 1,
    "target": TARGET_CODE,
    "kp_mantissa": 116,
    "kp_shift": 10,
    "ki_mantissa": 130,
    "ki_shift": 9,
    "acquire_timeout": 1024,
}
PERIOD_CODES = 24
NORM = 2731
LATENCY = 5                                  # reference edges from a TDC measurement to the fine lines

# FIXED POINT
PRESET_FRACTION_BITS = 8
GAIN_FRACTION_BITS = 6
GAIN_MAX = (1 << 17) - 1
INTEGRATOR_MAX = (1 << 22) - 1
QUARTER_UNIT = 1 << 14
OPEN_STEP = 16 << 8
OPEN_DOWN = 8 << 8                           # the KDCO step down: only 8 codes lie below the target
AVERAGE_SHIFT = 3                            # the word's mean over about 2^3 edges
SWEEP_HOLD = 15                              # codes without integral steps after a saturation
START_HOLD = 24                              # codes without integral steps from the start, unless one comes near
SLEW_STEP = 64 << 8                          # word offset while the code saturates, the whole fine range
SCALE_MANTISSAS = (128, 152, 181, 215)      # 2^(k/4) in 1/128
CALCULATOR_STEPS = 19
LFSR_BITS = 15
LFSR_SEED = 0x2F5A
COUNT_MASK = (1 << 12) - 1

# SEQUENCER
START, SEARCH, RESTART, NORMALISE, ACQUIRE, KDCO, TRACK, HOP, FAIL = range(9)
START_CYCLES = 120
SETTLE_CYCLES = 4
SEARCH_WINDOWS = {5: 64, 4: 64, 3: 128, 2: 256, 1: 512, 0: 512}
LONG_WINDOW = 512
HOP_WINDOW = 256
NORMALISE_READS = 64
STOP_EDGES = 3
MONITOR_SYNC = 3
NEAR_READS = 8
QUIET_READS = 32                             # near codes in a row before the loop opens for the KDCO step
NEAR_SUM = 4
LOCK_READS = 64
LOSS_READS = 8
HOP_READS = 256
MAX_HOPS = 4
KDCO_THRESHOLDS = (40880, 48614, 57812, 68751, 81759, 97228, 115625, 137502)


def clamp(value, low, high):
    return max(low, min(high, value))


def limit(value, bits):
    """Saturate to a signed field of the given width."""
    return clamp(value, -(1 << bits - 1), (1 << bits - 1) - 1)


def preset_word(units):
    """The 14-bit preset_fine pin word for a fine code in units."""
    word = round(units * (1 << PRESET_FRACTION_BITS))
    if not 0 <= word < (FINE_UNITS + 1) << PRESET_FRACTION_BITS:
        raise ValueError(f"preset of {units} units is outside the bank")
    return word


def norm_of(period_codes):
    return round(2**16 / period_codes)


def gain_word(product, right):
    """Gain per code with 6 fractional bits: product x 2^8 >> right, clamped to 17 bits."""
    return min((product << 8) >> right, GAIN_MAX)


def right_shift(shift, octave):
    return max(shift - octave + 2, 0)


class Lfsr:
    """x^15 + x^14 + 1, shifted left, dither taken from the MSB."""

    def __init__(self, seed=LFSR_SEED):
        self.state = seed

    @property
    def bit(self):
        return self.state >> (LFSR_BITS - 1) & 1

    def clock(self):
        feedback = (self.state >> 14 ^ self.state >> 13) & 1
        self.state = (self.state << 1 | feedback) & ((1 << LFSR_BITS) - 1)


class SigmaDelta:
    """First-order modulator on the word's fraction, dither bit below its LSB.

    The word is base / 256 - step, with base the integrator (16 fractional
    bits) and step in word LSBs (8 fractional bits).
    """

    def __init__(self):
        self.accumulator = 0
        self.lfsr = Lfsr()
        self.units = 32

    def clock(self, base, step, modulate):
        word = (base >> 8) - step
        total = self.accumulator + ((word & 0xFF) << 1 | self.lfsr.bit)
        carry = int(modulate) & total >> 9
        if modulate:
            self.accumulator = total & 0x1FF
            self.lfsr.clock()
        self.units = clamp((word >> 8) + carry, 0, FINE_UNITS)
        return self.units


class GainCalculator:
    """gain_calculator: rounds of 19 edges that load kp and ki x norm x scale at once."""

    def __init__(self):
        self.step = 0
        self.kp_bits = self.ki_bits = self.scale_bits = 0
        self.kp_shift = self.ki_shift = self.octave = 0
        self.addend = 0
        self.kp_multiplicand = self.ki_multiplicand = 0
        self.kp_sum = self.ki_sum = 0
        self.kp_scaled = 116 * NORM
        self.ki_scaled = 130 * NORM
        self.kp_right = 12
        self.ki_right = 11

    def clock(self, settings, norm, mantissa, octave):
        step = self.step
        self.step = 0 if step == CALCULATOR_STEPS - 1 else step + 1
        if step == 0:
            self.kp_bits, self.ki_bits = settings["kp_mantissa"], settings["ki_mantissa"]
            self.scale_bits = mantissa
            self.kp_shift, self.ki_shift, self.octave = settings["kp_shift"], settings["ki_shift"], octave
            self.addend = norm
            self.kp_sum = self.ki_sum = 0
        elif step <= 8:
            if self.kp_bits & 1:
                self.kp_sum += self.addend
            if self.ki_bits & 1:
                self.ki_sum += self.addend
            self.kp_bits >>= 1
            self.ki_bits >>= 1
            self.addend <<= 1
        elif step == 9:
            self.kp_multiplicand, self.ki_multiplicand = self.kp_sum, self.ki_sum
            self.kp_sum = self.ki_sum = 0
        elif step <= 17:
            if self.scale_bits & 1:
                self.kp_sum += self.kp_multiplicand
                self.ki_sum += self.ki_multiplicand
            self.scale_bits >>= 1
            self.kp_multiplicand <<= 1
            self.ki_multiplicand <<= 1
        else:
            self.kp_scaled = (self.kp_sum >> 7) & ((1 << 22) - 1)
            self.ki_scaled = (self.ki_sum >> 7) & ((1 << 22) - 1)
            self.kp_right = right_shift(self.kp_shift, self.octave)
            self.ki_right = right_shift(self.ki_shift, self.octave)


class PiFilter:
    """Raw capture on k+1, count on k+2, products on k+3, steps on k+4, fine lines on k+5.

    proportional = (code - target) x kp_gain >> 6 in word LSBs (8 fractional
    bits), integral step = (code - target) x ki_gain >> 6 in integrator LSBs
    (16 fractional bits), both rounded toward minus infinity. The word takes
    the integrator before its update, so an integral step reaches the fine
    lines one edge after the proportional step of the same code.
    """

    def __init__(self):
        self.raw = TARGET_CODE
        self.raw_valid = False
        self.code = TARGET_CODE
        self.code_valid = False
        self.proportional_product = 0
        self.integral_product = 0
        self.product_valid = False
        self.saturated_low = False
        self.saturated_high = False
        self.near = False
        self.phase_seen = False
        self.sweep_hold = 0
        self.start_hold = START_HOLD
        self.integral_step = 0
        self.modulate = False
        self.word_step = 0
        self.integrator = MID_FINE
        self.word_last = MID_FINE >> 8
        self.average = MID_FINE >> 5
        self.open_before = False

    def mean_units(self):
        """The mean word in whole units, clamped to the bank."""
        return clamp(self.average >> (PRESET_FRACTION_BITS + AVERAGE_SHIFT), 0, FINE_UNITS)

    @staticmethod
    def product(error, gain):
        return error * gain

    def clock(self, code, capture_valid, target, kp_gain, ki_gain, open_loop, open_step_down,
              load, load_value, load_next, run_next):
        old = copy.copy(self)

        self.raw, self.raw_valid = code, capture_valid
        self.code, self.code_valid = old.raw, old.raw_valid

        # half codes, and the integral path's error is never zero, so the phase
        # settles on the transition above the target code
        self.proportional_product = self.product(2 * (old.code - target), kp_gain)
        self.integral_product = self.product(2 * (old.code - target) - 1, ki_gain)
        self.product_valid = old.code_valid
        self.saturated_low = old.code == 0
        self.saturated_high = old.code == TDC_STAGES
        self.near = abs(old.code - target) <= 1

        if open_loop or not old.product_valid or old.start_hold:
            self.integral_step = 0
        elif old.saturated_high:
            self.integral_step = QUARTER_UNIT if old.phase_seen else 0
        elif old.saturated_low:
            self.integral_step = -QUARTER_UNIT if old.phase_seen else 0
        elif old.sweep_hold:
            self.integral_step = 0
        else:
            self.integral_step = old.integral_product >> (GAIN_FRACTION_BITS + 1)

        if old.product_valid and (old.saturated_low or old.saturated_high):
            self.sweep_hold = SWEEP_HOLD
        elif old.product_valid and old.sweep_hold:
            self.sweep_hold = old.sweep_hold - 1

        # start hold of the integral path
        if not run_next or load_next:
            self.start_hold = START_HOLD
        elif old.product_valid and old.near:
            self.start_hold = 0
        elif old.product_valid and old.start_hold:
            self.start_hold = old.start_hold - 1

        if not old.modulate:
            self.phase_seen = False
        elif old.product_valid and not old.saturated_low and not old.saturated_high:
            self.phase_seen = True

        self.modulate = run_next and not load_next and (open_loop or old.product_valid)
        if not self.modulate:
            self.word_step = 0
        elif open_loop:
            self.word_step = OPEN_DOWN if open_step_down else -OPEN_STEP
        elif old.saturated_high:
            self.word_step = SLEW_STEP
        elif old.saturated_low:
            self.word_step = -SLEW_STEP
        else:
            self.word_step = old.proportional_product >> (GAIN_FRACTION_BITS + 1)

        # Eight times the mean word of the last eight or so edges, one edge
        # late, 1/2048 unit: average <- average - average / 8 + word. When the
        # loop opens, the integrator takes it, so the open step starts from
        # the frequency that held the phase, not from an integrator still
        # settling under the proportional path.
        self.word_last = (old.integrator >> 8) - old.word_step
        self.average = old.average - (old.average >> AVERAGE_SHIFT) + old.word_last
        self.open_before = open_loop

        if load:
            self.integrator = load_value
        elif open_loop and not old.open_before:
            self.integrator = clamp(old.average << (16 - PRESET_FRACTION_BITS - AVERAGE_SHIFT), 0, INTEGRATOR_MAX)
        elif old.modulate:
            self.integrator = clamp(old.integrator - old.integral_step, 0, INTEGRATOR_MAX)
        return old


@dataclass
class Outputs:
    coarse: int
    fine_units: int
    div_rst: int
    tdc_mode: int
    bias_en: int
    tdc_code: int
    acquiring: int
    lock: int
    cal_fail: int
    state: int


class Logic:
    """deltank_logic, bit-true at its pins, one call per rising clk_ref edge.

    code is the count of ones that the TDC register holds at this edge, and
    ckr_edges the ckr rising edges since the previous clk_ref edge. A call with
    reference_active False stands for a reference period with no clk_ref edge,
    in which only the ckr domain moves. The Gray crossing of the frequency
    counter is two synchroniser registers and a decode register, so ckr edges
    counted before edge n reach the sequencer's arithmetic on edge n + 3.
    """

    def __init__(self, registers=None, preset=None):
        self.settings = dict(REGISTERS)
        for name, value in (registers or {}).items():
            if name not in self.settings:
                raise KeyError(f"no register field {name}")
            self.settings[name] = value
        self.preset_en = preset is not None
        self.preset_coarse, self.preset_fine = preset if preset is not None else (0, 0)

        self.reset_sync = 0
        self.bias_en = 1
        # ckr domain
        self.ckr_binary = 0
        self.ckr_gray = 0
        self.toggle_count = 0
        self.toggle_sync = 0b101
        self.toggle_seen = 0
        self.idle_edges = 0
        # crossing
        self.sync_first = 0
        self.sync_second = 0
        self.ckr_count = 0
        # gains
        self.calculator = GainCalculator()
        self.kp_gain, self.ki_gain = 19799, 44378
        # datapath
        self.filter = PiFilter()
        self.modulator = SigmaDelta()
        # sequencer: registered views
        self.seen_code = TARGET_CODE
        self.seen_valid = False
        self.seen_error = 0
        self.seen_near = True
        self.seen_close = True
        self.seen_saturated = False
        self.seen_high = False
        self.stopped_sync = 0
        self.stopped_seen = 0
        self.window_count = 0
        self.window_held = 0
        self.count_error = 0
        self.timed_out = False
        self.low_known = self.high_known = self.pick_high = self.final_off = False
        self.period = 0
        # sequencer: filter control
        self.filter_load = True
        self.filter_load_value = MID_FINE
        self.mode_strobe = False
        # sequencer: state
        self.state = START
        self.preset_path = False
        self.coarse_code = MID_COARSE
        self.div_rst = 1
        self.tdc_mode = 0
        self.timer = 0
        self.released = 0
        self.mode_request = 0
        self.mode_fresh = 0
        self.restart_next = ACQUIRE
        self.reload_mid = 0
        self.snapshot = 0
        self.search_bit = 5
        self.bracket = 0
        self.bracket_measure = 0
        self.bracket_wait = 0
        self.bracket_low = 0
        self.history = []                    # newest first, at most two (code, error magnitude, fast)
        self.near_count = 0
        self.near_errors = []                # oldest first, at most eight
        self.error_sum = 0
        self.saturated_count = 0
        self.saturated_high = 0
        self.held_out = 0                    # every code of the hop count saturated on the side that started it
        self.lock_count = 0
        self.acquire_timer = 0
        self.return_state = ACQUIRE
        self.norm_sum = 0
        self.norm_count = 0
        self.norm_ready = 0
        self.kdco_diff = 0
        self.kdco_bad = 0
        self.kdco_product = 0
        self.kdco_addend = 0
        self.kdco_bits = 0
        self.open_loop = 0
        self.open_step_down = 0
        self.lock_held = 0
        self.cal_fail = 0
        self.hops = 0
        self.period_codes = PERIOD_CODES
        self.norm = NORM
        self.gain_scale = 0
        self.kdco_rejected = 0
        self.kdco_done = 0
        self.last_count = 0

    # DECODES

    @property
    def preset_pins(self):
        return bool(self.preset_en and self.settings["preset_use"])

    @property
    def coarse(self):
        return self.preset_coarse if (self.state == START and self.preset_pins) else self.coarse_code

    @property
    def acquiring(self):
        return int(self.state in (ACQUIRE, KDCO) or (self.state == HOP and self.return_state == ACQUIRE))

    @property
    def stopped(self):
        return self.idle_edges >= STOP_EDGES

    @property
    def filter_load_next(self):
        return self.state in (START, SEARCH) or (self.state == RESTART and bool(self.reload_mid))

    @property
    def filter_run_next(self):
        return self.state in (ACQUIRE, KDCO, TRACK, HOP)

    def window(self):
        if self.bracket:
            return LONG_WINDOW
        return SEARCH_WINDOWS[self.search_bit]

    def outputs(self):
        return Outputs(coarse=self.coarse, fine_units=self.modulator.units, div_rst=self.div_rst,
                       tdc_mode=self.tdc_mode, bias_en=self.bias_en, tdc_code=self.filter.code,
                       acquiring=self.acquiring, lock=int(self.lock_held and not self.stopped),
                       cal_fail=self.cal_fail, state=self.state)

    # CKR DOMAIN

    def ckr_edge(self):
        self.ckr_binary = (self.ckr_binary + 1) & COUNT_MASK
        self.ckr_gray = self.ckr_binary ^ self.ckr_binary >> 1
        newest = self.toggle_sync >> (MONITOR_SYNC - 1) & 1
        if newest != self.toggle_seen:
            self.idle_edges = 0
        elif self.idle_edges != 7:
            self.idle_edges += 1
        self.toggle_seen = newest
        self.toggle_sync = (self.toggle_sync << 1 | self.toggle_count >> 1) & ((1 << MONITOR_SYNC) - 1)

    # REFERENCE EDGE

    def clock(self, code: int, ckr_edges: int, reference_active: bool = True) -> Outputs:
        if not 0 <= code <= TDC_STAGES:
            raise ValueError(f"TDC code {code} is outside 0 to {TDC_STAGES}")
        if ckr_edges < 0:
            raise ValueError("negative ckr edge count")
        for _ in range(ckr_edges):
            self.ckr_edge()
        if not reference_active:
            return self.outputs()

        # mode flop, clocked on the falling edge of the cycle before
        if self.state == START:
            self.tdc_mode = 0
        elif self.mode_strobe:
            self.tdc_mode = self.mode_request

        old = copy.copy(self)
        old.history = list(self.history)
        old.near_errors = list(self.near_errors)
        settings = self.settings
        run = old.reset_sync >> 1 & 1

        # gains
        mantissa = SCALE_MANTISSAS[old.gain_scale & 3]
        octave = old.gain_scale >> 2
        calculator = self.calculator
        kp_scaled, ki_scaled, kp_right, ki_right = (calculator.kp_scaled, calculator.ki_scaled,
                                                    calculator.kp_right, calculator.ki_right)
        calculator.clock(settings, old.norm, mantissa, octave)
        self.kp_gain = gain_word(kp_scaled, kp_right)
        self.ki_gain = gain_word(ki_scaled, ki_right)

        # filter and modulator
        capture_valid = not old.div_rst and bool(old.released >> 1 & 1 if old.mode_fresh else old.released & 1)
        filter_old = self.filter.clock(
            code, capture_valid, settings["target"], old.kp_gain, old.ki_gain, bool(old.open_loop),
            bool(old.open_step_down), old.filter_load, old.filter_load_value, old.filter_load_next,
            old.filter_run_next)
        self.modulator.clock(filter_old.integrator, filter_old.word_step, filter_old.modulate)

        # sequencer
        self.views(old, filter_old)
        self.filter_load = old.filter_load_next
        self.filter_load_value = (self.preset_fine << 8) if (old.state == START and self.preset_pins) else MID_FINE
        self.mode_strobe = old.state == RESTART and old.timer == 0 and bool(settings["enable"])
        self.sequence(old, run, filter_old.mean_units())

        # crossing and the rest
        self.ckr_count = self.gray_to_binary(old.sync_second)
        self.sync_second, self.sync_first = old.sync_first, self.ckr_gray
        self.toggle_count = (old.toggle_count + 1) & 3
        self.reset_sync = (old.reset_sync << 1 | 1) & 3
        self.bias_en = settings["enable"]
        return self.outputs()

    @staticmethod
    def gray_to_binary(value):
        binary = 0
        while value:
            binary ^= value
            value >>= 1
        return binary

    def views(self, old, filter_old):
        """The registered copies of the code, the counts and the bracket choice."""
        target = self.settings["target"]
        error = filter_old.code - target
        self.seen_code = filter_old.code
        self.seen_valid = filter_old.code_valid
        self.seen_error = error
        self.seen_near = abs(error) <= 1
        self.seen_close = abs(error) <= 2
        self.seen_saturated = filter_old.code in (0, TDC_STAGES)
        self.seen_high = filter_old.code == TDC_STAGES
        self.stopped_sync = (old.stopped_sync << 1 | int(self.stopped)) & 3
        self.stopped_seen = old.stopped_sync >> 1 & 1
        self.window_count = (old.ckr_count - old.snapshot) & COUNT_MASK
        self.window_held = old.window_count
        self.count_error = limit(old.window_count - old.window(), 11)
        self.timed_out = old.state == ACQUIRE and old.acquire_timer >= self.settings["acquire_timeout"]
        self.period = ((old.norm_sum + 32) >> 6) - target

        low, high = old.bracket_low, (old.bracket_low + 1) & 63
        # an entry that is not held reads error 0, and is never picked
        newest = old.history[0] if old.history else None
        older = old.history[1] if len(old.history) > 1 else None
        low_newest = newest is not None and newest[0] == low
        high_newest = newest is not None and newest[0] == high
        older_error = older[1] if older is not None else 0
        low_error = newest[1] if low_newest else older_error
        high_error = newest[1] if high_newest else older_error
        high_fast = newest[2] if high_newest else (older[2] if older is not None else False)
        high_better = low != 63 and (high_error < low_error or (high_error == low_error and high_fast))
        self.low_known = low_newest or (older is not None and older[0] == low)
        self.high_known = high_newest or (older is not None and older[0] == high)
        self.pick_high = high_better
        if high_better:
            self.final_off = high == 63 and high_error > 1
        else:
            self.final_off = low in (0, 63) and low_error > 1

    # SEQUENCER

    def begin_restart(self, mode, after):
        self.state = RESTART
        self.div_rst = 1
        self.timer = 0
        self.mode_request = mode
        self.mode_fresh = int(mode != self.tdc_mode)
        self.restart_next = after

    def clear_near(self):
        self.near_count = 0
        self.near_errors = []
        self.error_sum = 0

    def fail(self):
        self.state = FAIL
        self.cal_fail = 1

    def sequence(self, old, run, mean_units):
        """One edge of loop_sequencer. Every value read here is the value before the edge."""
        settings = self.settings
        state = old.state
        self.released = (old.released << 1 | (1 - old.div_rst)) & 3
        reference_gap = bool(old.stopped_sync >> 1 & 1) and not old.stopped_seen

        if not settings["enable"] and state != START:
            self.state = START
            self.coarse_code = MID_COARSE
            self.div_rst = 1
            self.timer = 0
            self.open_loop = 0
            self.lock_held = 0
            self.cal_fail = 0
            return

        if reference_gap and state not in (START, RESTART, FAIL):
            self.lock_held = 0
            self.open_loop = 0
            self.timer = 0
            self.state = SEARCH
            self.preset_path = False
            self.coarse_code = MID_COARSE
            self.search_bit = 5
            self.bracket = 0
            self.bracket_measure = 0
            self.history = []
            self.hops = 0
            self.kdco_done = 0
            self.gain_scale = 0
            self.kdco_rejected = 0
            return

        if state == START:
            self.coarse_code = self.preset_coarse if self.preset_pins else MID_COARSE
            self.preset_path = self.preset_pins
            self.mode_fresh = old.tdc_mode
            self.hops = 0
            self.kdco_done = 0
            self.gain_scale = 0
            if run and settings["enable"]:
                if self.preset_pins:
                    self.state = ACQUIRE
                    self.div_rst = 0
                    self.acquire_timer = 0
                    self.clear_near()
                    self.saturated_count = 0
                elif old.timer == START_CYCLES - 1:
                    self.state = SEARCH
                    self.div_rst = 0
                    self.timer = 0
                    self.search_bit = 5
                    self.bracket = 0
                    self.bracket_measure = 0
                    self.history = []
                else:
                    self.timer = old.timer + 1

        elif state == SEARCH:
            self.search(old)

        elif state == RESTART:
            self.timer = old.timer + 1
            if old.timer == 3:
                self.state = old.restart_next
                self.div_rst = 0
                self.timer = 0
                self.reload_mid = 0
                self.norm_sum = 0
                self.norm_count = 0
                self.norm_ready = 0
                self.acquire_timer = 0
                self.clear_near()
                self.saturated_count = 0

        elif state == NORMALISE:
            if old.norm_count == NORMALISE_READS:
                if not old.norm_ready:
                    self.norm_ready = 1
                elif not 9 <= old.period <= 31:
                    self.fail()
                else:
                    self.period_codes = old.period
                    self.norm = norm_of(old.period)
                    self.begin_restart(0, ACQUIRE)
            elif old.seen_valid:
                self.norm_sum = old.norm_sum + old.seen_code
                self.norm_count = old.norm_count + 1

        elif state == ACQUIRE:
            self.acquire_timer = (old.acquire_timer + 1) & 0xFFFF
            if old.timed_out:
                self.fail()
            elif old.seen_valid:
                if old.seen_saturated:
                    self.clear_near()
                    self.saturated_high = int(old.seen_high)
                    self.count_saturation(old, ACQUIRE)
                else:
                    self.saturated_count = 0
                    if not old.seen_near:
                        self.clear_near()
                    else:
                        errors = old.near_errors
                        oldest = errors[0] if len(errors) == NEAR_READS else 0
                        total = old.error_sum + old.seen_error - oldest
                        self.near_errors = (errors + [old.seen_error])[-NEAR_READS:]
                        self.error_sum = total
                        self.near_count = min(old.near_count + 1, QUIET_READS)
                        quiet = old.near_count >= (NEAR_READS if (old.preset_path or old.kdco_done) else QUIET_READS) - 1
                        if quiet and 0 <= total <= 2 * NEAR_SUM:
                            if not old.preset_path and not old.kdco_done:
                                self.state = KDCO
                                self.timer = 0
                                self.open_loop = 1
                                self.open_step_down = int(mean_units > 46)
                                self.kdco_diff = 0
                                self.kdco_bad = 0
                                self.kdco_product = 0
                            else:
                                self.state = TRACK
                                self.lock_count = 0

        elif state == KDCO:
            timer = old.timer
            self.timer = timer + 1
            if timer == 7:
                self.open_loop = 0
            if 2 <= timer <= 5 or 10 <= timer <= 13:
                before = timer <= 5
                self.kdco_diff = old.kdco_diff + (-old.seen_code if before != bool(old.open_step_down) else old.seen_code)
                if not old.seen_valid or old.seen_saturated:
                    self.kdco_bad = 1
            if timer == 14:
                self.kdco_addend = old.norm
                self.kdco_bits = ((old.kdco_diff << 1) if old.open_step_down else old.kdco_diff) & 0xFF
            if 15 <= timer <= 22:
                if old.kdco_bits & 1:
                    self.kdco_product = (old.kdco_product + old.kdco_addend) & ((1 << 22) - 1)
                self.kdco_addend = (old.kdco_addend << 1) & ((1 << 22) - 1)
                self.kdco_bits = old.kdco_bits >> 1
            if timer == 23:
                if old.kdco_bad or old.kdco_diff <= 0:
                    self.kdco_rejected = 1
                else:
                    self.kdco_rejected = 0
                    self.gain_scale = 4 - sum(old.kdco_product > threshold for threshold in KDCO_THRESHOLDS)
                self.kdco_done = 1
                self.state = ACQUIRE
                self.acquire_timer = 0
                self.clear_near()
                self.saturated_count = 0

        elif state == TRACK:
            if old.seen_valid:
                if old.seen_saturated:
                    self.lock_count = 0
                    self.saturated_high = int(old.seen_high)
                    if old.saturated_count == LOSS_READS - 1:
                        self.lock_held = 0
                    self.count_saturation(old, TRACK)
                else:
                    self.saturated_count = 0
                    if not old.seen_close:
                        self.lock_count = 0
                    elif old.lock_count != LOCK_READS - 1:
                        self.lock_count = old.lock_count + 1
                    else:
                        # a held lock ends a hop search, so the limit bounds the moves of one search
                        self.lock_held = 1
                        self.hops = 0

        elif state == HOP:
            # The slew holds the fine lines at the end of their range while the code
            # saturates, so a window whose every code saturates on the side that started
            # it moves the band however small the residual. A count one or more off on
            # that side moves it too.
            self.timer = old.timer + 1
            if old.return_state == ACQUIRE:
                self.acquire_timer = (old.acquire_timer + 1) & 0xFFFF
            if old.seen_valid and not (old.seen_saturated and old.seen_high == bool(old.saturated_high)):
                self.held_out = 0
            if old.timer == HOP_WINDOW:
                self.last_count = old.window_count
                slow = old.saturated_high
                count_even = (old.window_count >= HOP_WINDOW) if slow else (old.window_count <= HOP_WINDOW)
                if not old.held_out and count_even:
                    self.state = old.return_state
                    self.saturated_count = 0
                    self.clear_near()
                elif old.hops == MAX_HOPS or old.coarse_code == (0 if slow else 63):
                    self.fail()
                else:
                    self.coarse_code = old.coarse_code - 1 if slow else old.coarse_code + 1
                    self.hops = old.hops + 1
                    self.reload_mid = 1
                    self.begin_restart(0, ACQUIRE)

        else:
            self.lock_held = 0

    def count_saturation(self, old, back):
        if old.saturated_count == HOP_READS - 1:
            self.state = HOP
            self.return_state = back
            self.timer = 0
            self.snapshot = old.ckr_count
            self.saturated_count = 0
            self.held_out = 1
        else:
            self.saturated_count = old.saturated_count + 1

    def search(self, old):
        timer = old.timer
        self.timer = timer + 1
        if timer == SETTLE_CYCLES:
            self.snapshot = old.ckr_count

        if old.bracket and not old.bracket_measure:
            if old.bracket_wait:
                self.bracket_wait = 0
            elif not old.low_known:
                self.coarse_code = old.bracket_low
                self.bracket_measure = 1
                self.timer = 0
            elif old.bracket_low != 63 and not old.high_known:
                self.coarse_code = (old.bracket_low + 1) & 63
                self.bracket_measure = 1
                self.timer = 0
            else:
                self.coarse_code = (old.bracket_low + 1) & 63 if old.pick_high else old.bracket_low
                self.bracket = 0
                if old.final_off:
                    self.fail()
                else:
                    self.begin_restart(1, NORMALISE)
            return

        window = old.window()
        if timer != SETTLE_CYCLES + window + 2:
            return
        self.last_count = old.window_held
        self.timer = 0
        if window == LONG_WINDOW:
            self.history = [(old.coarse_code, abs(old.count_error), old.count_error > 0)] + old.history[:1]
        bit = old.search_bit
        low = old.coarse_code if old.count_error > 0 else old.coarse_code - 1
        if old.bracket:
            self.bracket_measure = 0
            self.bracket_wait = 1
        elif bit != 0:
            step = 1 << (bit - 1)
            self.coarse_code = old.coarse_code + (step if old.count_error > 0 else -step if old.count_error < 0 else 0)
            self.search_bit = bit - 1
        else:
            self.coarse_code = low
            self.bracket = 1
            self.bracket_measure = 0
            self.bracket_wait = 1
            self.bracket_low = low
