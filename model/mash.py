# ==============================================================================
# mash.py              modulation datapath and MASH 1-1-1, cycle exact
# ==============================================================================

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

FRACTION_BITS   = 20
ONE             = 1 << FRACTION_BITS
FRACTION_MASK   = ONE - 1
WORD_BITS       = 19
TOTAL_RESET     = 27 << FRACTION_BITS
TOTAL_LOW       = 19 << FRACTION_BITS
TOTAL_HIGH      = (28 << FRACTION_BITS) - 1
DAC_FULL_SCALE  = 255
DAC_STAGES      = 7
INTEGER_STAGES  = 4
MODULUS_BASE    = 16
MODULUS_LATENCY = 6


def channel_word(n):
    """(n_int, n_frac) of a division ratio, the fraction rounded to 20 bits."""
    total = int(round(n * ONE))
    return total >> FRACTION_BITS, total & FRACTION_MASK


def wrap_signed(value, bits):
    mask = (1 << bits) - 1
    value &= mask
    return value - (1 << bits) if value >> (bits - 1) else value


# ------------------------------------------------------------------------------
# Datapath
# ------------------------------------------------------------------------------

class Datapath:
    """mod_datapath with its mash111, one call per rising clk_div edge.

    Every register takes its new value from the old values, as the RTL's
    nonblocking assignments do, and the reset values are the RTL's.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.total = TOTAL_RESET
        self.integer_part = 27
        self.fraction_part = 0
        self.n_clipped = False

        self.residue = [0, 0, 0]
        self.carry = [0, 0, 0]
        self.carry_delay = [[0, 0], [0, 0], [0, 0]]
        self.offset = 0

        self.integer_delay = [27] * INTEGER_STAGES
        self.modulus = 11

        self.dac_delay_q = 0
        self.dac_line = [0] * DAC_STAGES
        self.dac_code = 0
        self.dac_clipped = False

    def step(self, n_int, n_frac, word, enable=True, highpass_enable=True,
             dac_delay=0, hold=False):
        """Advance one clk_div edge and return (modulus, dac_code) after it."""
        if hold:
            return self.modulus, self.dac_code

        # word into the whole N
        word = wrap_signed(int(word), WORD_BITS)
        word_gated = word if enable else 0
        total = ((int(n_int) & 0x1F) << FRACTION_BITS) + (int(n_frac) & FRACTION_MASK) + word_gated

        # clamp and split of the old total
        old_total = self.total
        clamped = min(max(old_total, TOTAL_LOW), TOTAL_HIGH)
        integer_part = (clamped >> FRACTION_BITS) & 0x1F
        fraction_part = clamped & FRACTION_MASK
        n_clipped = old_total != clamped

        # accumulators
        sum1 = self.residue[0] + self.fraction_part
        sum2 = self.residue[1] + self.residue[0]
        sum3 = self.residue[2] + self.residue[1]
        residue = [sum1 & FRACTION_MASK, sum2 & FRACTION_MASK, sum3 & FRACTION_MASK]
        carry = [sum1 >> FRACTION_BITS, sum2 >> FRACTION_BITS, sum3 >> FRACTION_BITS]

        # noise cancellation
        c1, c2, c3 = self.carry
        d1, d2, d3 = self.carry_delay
        offset = d1[1] + (d2[0] - d2[1]) + (c3 - 2 * d3[0] + d3[1])
        carry_delay = [[c1, d1[0]], [c2, d2[0]], [c3, d3[0]]]

        # modulus
        modulus = (self.integer_delay[3] + self.offset) & 0xF
        integer_delay = [self.integer_part] + self.integer_delay[:-1]

        # DAC code
        shifted = word_gated >> 3
        over = shifted > DAC_FULL_SCALE
        under = shifted < -DAC_FULL_SCALE
        if not highpass_enable:
            head = 0
        elif over:
            head = DAC_FULL_SCALE
        elif under:
            head = -DAC_FULL_SCALE
        else:
            head = shifted
        dac_clipped = bool(highpass_enable and (over or under))
        if self.dac_delay_q == 0:
            dac_code = head
        else:
            dac_code = self.dac_line[self.dac_delay_q - 1]
        dac_line = [head] + self.dac_line[:-1]

        # registers
        self.total = total
        self.integer_part = integer_part
        self.fraction_part = fraction_part
        self.n_clipped = n_clipped
        self.residue = residue
        self.carry = carry
        self.carry_delay = carry_delay
        self.offset = offset
        self.integer_delay = integer_delay
        self.modulus = modulus
        self.dac_delay_q = int(dac_delay) & 0x7
        self.dac_line = dac_line
        self.dac_code = dac_code
        self.dac_clipped = dac_clipped
        return modulus, dac_code

    def run(self, n_int, n_frac, words, **options):
        """Moduli and DAC codes for a word sequence at one channel."""
        moduli, codes = [], []
        for word in words:
            modulus, code = self.step(n_int, n_frac, word, **options)
            moduli.append(modulus)
            codes.append(code)
        return moduli, codes


def division(modulus):
    """Division ratio of the 2/3 chain for a 4-bit modulus code."""
    return MODULUS_BASE + modulus


def settled(n_int, n_frac, cycles=300, word=0, **options):
    """A datapath run for some cycles at a channel, as a steady start."""
    datapath = Datapath()
    for _ in range(cycles):
        datapath.step(n_int, n_frac, word, **options)
    return datapath
