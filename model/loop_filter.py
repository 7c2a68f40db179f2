TARGET_CODE = 16
PERIOD_CODES = 29
NORM = round(2**16 / PERIOD_CODES)

KP_MANTISSA = 213
KP_SHIFT = 11
KI_MANTISSA = 150
KI_SHIFT = 9

WORD_FRACTION_BITS = 8
INTEGRATOR_FRACTION_BITS = 16
GUARD_BITS = INTEGRATOR_FRACTION_BITS - WORD_FRACTION_BITS
FINE_UNITS = 63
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


class PiFilter:
    """Fine word with 8 fractional bits from the registered TDC code."""

    def __init__(self, preset_fine=32, norm=NORM, kp=(KP_MANTISSA, KP_SHIFT), ki=(KI_MANTISSA, KI_SHIFT)):
        self.norm = norm
        self.kp_mantissa, self.kp_shift = kp
        self.ki_mantissa, self.ki_shift = ki
        self.integrator = preset_fine << INTEGRATOR_FRACTION_BITS

    def phase_error(self, code):
        return (code - TARGET_CODE) * self.norm

    def word(self, code):
        """Advance one reference cycle and return the fine word."""
        phase = self.phase_error(code)
        proportional = phase * self.kp_mantissa >> self.kp_shift
        integral_step = phase * self.ki_mantissa >> self.ki_shift

        if 0 < code < 64:
            self.integrator = clamp(self.integrator - integral_step, 0, INTEGRATOR_MAX)

        return (self.integrator >> GUARD_BITS) - proportional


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
    """The logic as seen from its pins, one call per rising edge of clk_ref.

    The TDC code is registered on the first edge and the fine code it
    produces leaves on the second, as in the RTL.
    """

    def __init__(self, preset_fine=32, modulator=True, **gains):
        self.filter = PiFilter(preset_fine, **gains)
        self.modulator = SigmaDelta(modulator)
        self.code = TARGET_CODE
        self.fine_units = preset_fine

    def clock(self, tdc_code):
        word = self.filter.word(self.code)
        self.fine_units = self.modulator.units(word)
        self.code = tdc_code
        return self.fine_units
