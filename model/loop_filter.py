TARGET_CODE = 8
TDC_STAGES = 40
PERIOD_CODES = 24
NORM = round(2**16 / PERIOD_CODES)

KP_MANTISSA = 141
KP_SHIFT = 10
KI_MANTISSA = 199
KI_SHIFT = 9

ACQUIRE_WINDOW = 1
ACQUIRE_HOLD = 4

WORD_FRACTION_BITS = 8
INTEGRATOR_FRACTION_BITS = 16
GUARD_BITS = INTEGRATOR_FRACTION_BITS - WORD_FRACTION_BITS
PRESET_FRACTION_BITS = 8
FINE_UNITS = 63
MID_CODE = 32
INTEGRATOR_MAX = ((FINE_UNITS + 1) << INTEGRATOR_FRACTION_BITS) - 1
ACCUMULATOR_BITS = WORD_FRACTION_BITS + 1

LFSR_BITS = 15
LFSR_SEED = 0x2F5A


def clamp(value, low, high):
    return max(low, min(high, value))


def thermometer(units):
    return (1 << units) - 1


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


def preset_word(units):
    """The 14-bit preset_fine pin word for a fine code in units."""
    word = round(units * (1 << PRESET_FRACTION_BITS))
    if not 0 <= word < (FINE_UNITS + 1) << PRESET_FRACTION_BITS:
        raise ValueError(f"preset of {units} units is outside the bank")
    return word


class PiFilter:
    """Fine word with 8 fractional bits from the registered TDC code.

    preset_fine is the pin word, in fine units with 8 fractional bits.
    """

    def __init__(self, preset_fine=MID_CODE << PRESET_FRACTION_BITS, norm=NORM,
                 kp=(KP_MANTISSA, KP_SHIFT), ki=(KI_MANTISSA, KI_SHIFT)):
        self.norm = norm
        self.kp_mantissa, self.kp_shift = kp
        self.ki_mantissa, self.ki_shift = ki
        self.integrator = preset_fine << (INTEGRATOR_FRACTION_BITS - PRESET_FRACTION_BITS)

    def phase_error(self, code):
        return (code - TARGET_CODE) * self.norm

    def steps(self, code, acquiring=False):
        """Proportional step in word LSBs and integral step in integrator LSBs."""
        phase = self.phase_error(code)
        proportional = phase * self.kp_mantissa >> (self.kp_shift - acquiring)
        integral_step = phase * self.ki_mantissa >> (self.ki_shift - acquiring)
        return proportional, integral_step

    def word(self, code, acquiring=False):
        """Advance one reference cycle and return the fine word."""
        proportional, integral_step = self.steps(code, acquiring)

        if 0 < code < TDC_STAGES:
            self.integrator = clamp(self.integrator - integral_step, 0, INTEGRATOR_MAX)

        return (self.integrator >> GUARD_BITS) - proportional


class Acquire:
    """Doubled gains from the filter's start until the code stays near the target."""

    def __init__(self, enabled=True):
        self.active = enabled
        self.near_count = 0

    def clock(self, code):
        if not self.active:
            return
        if abs(code - TARGET_CODE) > ACQUIRE_WINDOW:
            self.near_count = 0
        elif self.near_count == ACQUIRE_HOLD - 1:
            self.active = False
        else:
            self.near_count += 1


class SigmaDelta:
    """First-order modulator on the word's fraction, dither bit below its LSB."""

    def __init__(self, enabled=True):
        self.enabled = enabled
        self.accumulator = 0
        self.lfsr = Lfsr()

    def units(self, word):
        integer = word >> WORD_FRACTION_BITS
        fraction = word & ((1 << WORD_FRACTION_BITS) - 1)
        carry = 0

        if self.enabled:
            total = self.accumulator + (fraction << 1 | self.lfsr.bit)
            carry = total >> ACCUMULATOR_BITS
            self.accumulator = total & ((1 << ACCUMULATOR_BITS) - 1)
            self.lfsr.clock()

        return clamp(integer + carry, 0, FINE_UNITS)


class LoopLogic:
    """The logic as seen from its pins, one call per active edge of clk_ref.

    tdc_code is the code that the TDC's own register holds at the edge, which
    it measured on the edge before. The logic registers it on this edge and the
    fine code it produces leaves on the next, so the fine code moves two edges
    after the measurement, as in the RTL.
    """

    def __init__(self, preset_fine=MID_CODE << PRESET_FRACTION_BITS, modulator=True, acquire=True,
                 **gains):
        self.filter = PiFilter(preset_fine, **gains)
        self.modulator = SigmaDelta(modulator)
        self.acquire = Acquire(acquire)
        self.code = TARGET_CODE
        self.fine_units = preset_fine >> PRESET_FRACTION_BITS

    @property
    def acquiring(self):
        return self.acquire.active

    def clock(self, tdc_code):
        word = self.filter.word(self.code, self.acquiring)
        self.acquire.clock(self.code)
        self.fine_units = self.modulator.units(word)
        self.code = tdc_code
        return self.fine_units
