# ==============================================================================
# events.py            event-driven loop, one reference cycle a step
# ==============================================================================

import bisect
import collections
import math

import numpy as np

import gmsk
import loop_gain
import mash
import plant as plant_module


# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

PFD_WINDOW_S        = 1.5e-9
LEAD_SHARE          = 0.1             # lead decision before the reference edge, in reference periods
COMPLIANCE_LOW      = 0.3
COMPLIANCE_HIGH     = 0.9
ICP_NOMINAL_CODE    = loop_gain.FULL_CODE
ICP_TRAINING_CODE   = loop_gain.TRAINING_CODE
ICP_CODE_STEP       = 1 / 12          # design step a code, read by the logic bench's reference-stop charge

BIAS_CYCLES         = 260
SEARCH_CYCLES       = 128
SEARCH_OFFSET_WORDS = 133000
LOCK_CYCLES         = 64
LOSS_CYCLES         = 4

PATTERN_WORD        = 1092
PATTERN_HALF_CYCLES = 325
TRIM_WINDOW         = 7340
TRIM_DECISION_USED  = 256
TRIM_FIRST_STEP     = 16
TRIM_SETTLE_BLOCK   = 8
TRIM_SETTLE_MOVE    = 2
TRIM_OFFSET_CYCLES  = 32768
TRAIN_SETTLE_CYCLES = 1024
OFFSET_STEP         = 1024
TRIM_MIDPOINT       = 63.5
TRIM_CODES          = 128

MODE_SWITCH_WORDS   = 200
WORD_PERIOD         = gmsk.CYCLES_PER_WORD


# ------------------------------------------------------------------------------
# Filter in closed form
# ------------------------------------------------------------------------------

def filter_matrix(c1, r2, c2, r3, c3):
    """State matrix of (v_c1, v_c2, v_c3): the pump node, C2 behind R2, vtune."""
    return np.array([
        [-(1 / r2 + 1 / r3) / c1, 1 / (r2 * c1), 1 / (r3 * c1)],
        [1 / (r2 * c2),          -1 / (r2 * c2), 0.0],
        [1 / (r3 * c3),           0.0,           -1 / (r3 * c3)],
    ])


def filter_step(c1, r2, c2, r3, c3, period):
    """(Phi, Psi) of the filter over one period, by eigen-decomposition.

    Phi = exp(A T) advances the state and Psi = integral of exp(A s) over the
    period gives the integral of each node voltage. One eigenvalue is zero
    (the charge stays on the capacitors), so its integral term is T.
    """
    matrix = filter_matrix(c1, r2, c2, r3, c3)
    eigenvalues, vectors = np.linalg.eig(matrix)
    inverse = np.linalg.inv(vectors)

    growth = np.exp(eigenvalues * period)
    integral = np.empty_like(growth)
    for index, value in enumerate(eigenvalues):
        if abs(value * period) < 1e-12:
            integral[index] = period
        else:
            integral[index] = (growth[index] - 1) / value

    phi = (vectors * growth) @ inverse
    psi = (vectors * integral) @ inverse
    return np.real(phi), np.real(psi)


# ------------------------------------------------------------------------------
# Plant at one corner
# ------------------------------------------------------------------------------

def interpolate(xs, ys, x):
    index = bisect.bisect_right(xs, x)
    if index <= 0:
        return ys[0]
    if index >= len(xs):
        return ys[-1]
    x0, x1 = xs[index - 1], xs[index]
    return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - x0) / (x1 - x0)


class Model:
    """Constants of the plant at one corner, in the form the loop uses."""

    def __init__(self, plant, jitter_s=0.0, seed=1, lead_shift=0.0):
        plant_module.check_plant(plant, noise=False)
        self.plant = plant
        self.f_ref = float(plant["f_ref"])
        self.period = 1 / self.f_ref
        self.vdd = float(plant["vdd"])
        self.preset = plant_module.PRESET_VTUNE
        self.filter_preset = self.vdd / 2

        # tuning curves as cubics in vtune, clamped to the benched span
        self.band_coefficients = []
        for code in range(plant_module.BANDS):
            vtune, f_osc = plant_module.band_curve(plant, code)
            fit = np.polynomial.Polynomial.fit(vtune, f_osc, 3).convert()
            coefficients = list(fit.coef) + [0.0] * (4 - len(fit.coef))
            self.band_coefficients.append(tuple(float(value) for value in coefficients))
        first = plant_module.band_curve(plant, 0)[0]
        self.vtune_low = float(first[0])
        self.vtune_high = float(first[-1])

        # Kmod, a power law between benched channels or f^3 from band 8
        kmod = plant["kmod"]
        if isinstance(kmod, dict):
            self.kmod_f = [float(f) for f in kmod["f_osc"]]
            self.kmod_values = [float(value) for value in kmod["kmod"]]
            self.kmod_exponents = [math.log(k1 / k0) / math.log(f1 / f0) for f0, f1, k0, k1 in zip(
                self.kmod_f, self.kmod_f[1:], self.kmod_values, self.kmod_values[1:])]
        else:
            self.kmod_f = [float(plant_module.band_frequency(plant, plant_module.KMOD_BAND, self.preset))]
            self.kmod_values = [float(kmod)]
            self.kmod_exponents = [3.0]
        self.step_hz = self.f_ref / mash.ONE

        # filter
        values = plant["filter"]
        self.c1 = float(values["c1"])
        self.filter_values = tuple(float(values[name]) for name in ("c1", "r2", "c2", "r3", "c3"))
        phi, psi = filter_step(*self.filter_values, self.period)
        self.phi = [list(row) for row in phi]
        self.psi_vtune = list(psi[2])

        # pump, its tables taken at the preset until a channel sets vcp
        pump = plant["pump"]
        self.icp_full = float(pump["icp_full"])
        self.icp_training = float(pump["icp_training"])
        self.set_vcp(self.preset)

        # The window detector's delay is trimmed at power-up against a count
        # of the reference, so lead is decided a tenth of a reference period
        # before the reference edge whatever vcp, the pump code or the corner.
        self.lead_point = -LEAD_SHARE * self.period + float(lead_shift)

        # DAC
        dac = plant["dac"]
        self.trim_codes = [float(code) for code in dac["trim"]]
        self.trim_lsb = [float(value) for value in dac["lsb_v"]]
        self.dac_tau = 1 / (2 * math.pi * float(dac["pole_hz"]))
        self.dac_delay = int(dac["delay_cycles"])
        self.dac_decay = math.exp(-self.period / self.dac_tau)
        self.lsb_cache = {}

        # noise, white edge jitter or per-cycle sequences
        self.jitter_s = float(jitter_s)
        self.random = np.random.default_rng(seed)
        self.edge_noise = None
        self.phase_noise = None

    # tuning
    def band_frequency(self, band, vtune):
        v = min(max(vtune, self.vtune_low), self.vtune_high)
        a0, a1, a2, a3 = self.band_coefficients[band]
        return a0 + v * (a1 + v * (a2 + v * a3))

    def band_slope(self, band, vtune):
        if vtune <= self.vtune_low or vtune >= self.vtune_high:
            return 0.0
        _, a1, a2, a3 = self.band_coefficients[band]
        return a1 + vtune * (2 * a2 + 3 * vtune * a3)

    def kmod_at(self, f_osc):
        segment = min(max(bisect.bisect_right(self.kmod_f, f_osc) - 1, 0), len(self.kmod_exponents) - 1)
        return self.kmod_values[segment] * (f_osc / self.kmod_f[segment]) ** self.kmod_exponents[segment]

    # DAC
    def lsb(self, trim):
        value = self.lsb_cache.get(trim)
        if value is None:
            value = interpolate(self.trim_codes, self.trim_lsb, float(trim))
            self.lsb_cache[trim] = value
        return value

    def matched_trim(self, f_osc):
        """Trim (fractional code) at which the DAC step equals 8 word steps."""
        target = 8 * self.step_hz / self.kmod_at(f_osc)
        lsb = self.trim_lsb
        for index in range(1, len(lsb)):
            low, high = sorted((lsb[index - 1], lsb[index]))
            if low <= target <= high:
                fraction = (target - lsb[index - 1]) / (lsb[index] - lsb[index - 1])
                return self.trim_codes[index - 1] + fraction * (self.trim_codes[index] - self.trim_codes[index - 1])
        raise ValueError("no trim code matches the DAC to the varactor")

    def mismatch(self, trim, f_osc):
        """High-pass to low-pass gain ratio less one."""
        return self.kmod_at(f_osc) * self.lsb(trim) / (8 * self.step_hz) - 1

    # pump
    def set_vcp(self, vcp):
        """Take the charge tables at a pump voltage; the lead decision does not move."""
        self.vcp = float(vcp)
        self.charge_full = plant_module.charge_at(self.plant, "full", self.vcp)
        self.charge_training = plant_module.charge_at(self.plant, "training", self.vcp)

    def set_device_noise(self, edge_noise, phase_noise):
        """Per-cycle edge jitter (s) and free-running oscillator phase steps (cycles)."""
        if len(edge_noise) != len(phase_noise) or len(edge_noise) == 0:
            raise ValueError("the noise sequences must be of one nonzero length")
        self.edge_noise = np.asarray(edge_noise, dtype=float)
        self.phase_noise = np.asarray(phase_noise, dtype=float)

    def charge(self, t_err, icp_code):
        """Net charge into the filter for a time error, from the benched table.

        Beyond the table the charge grows at the pump current and is capped
        at one period of full current, as the PFD holds one output at most
        that long.
        """
        if icp_code == ICP_NOMINAL_CODE:
            times, charges = self.charge_full
            current = self.icp_full
        elif icp_code == ICP_TRAINING_CODE:
            times, charges = self.charge_training
            current = self.icp_training
        else:
            raise ValueError(f"icp code {icp_code!r} has no benched charge table")
        if t_err < times[0]:
            q = charges[0] + current * (t_err - times[0])
        elif t_err > times[-1]:
            q = charges[-1] + current * (t_err - times[-1])
        else:
            q = interpolate(times, charges, t_err)
        limit = current * self.period
        return min(max(q, -limit), limit)

    def compliance(self, charge, v_pump):
        if charge > 0:
            return charge * min(max((self.vdd - v_pump) / (self.vdd - COMPLIANCE_HIGH), 0.0), 1.0)
        return charge * min(max(v_pump / COMPLIANCE_LOW, 0.0), 1.0)


# ------------------------------------------------------------------------------
# Plant step
# ------------------------------------------------------------------------------

class Controls:
    """The logic's outputs that the plant reads during one reference cycle."""

    __slots__ = ("band", "icp", "preset", "restart", "pump_enable", "trim")

    def __init__(self, band=7, icp=ICP_NOMINAL_CODE, preset=False, restart=False,
                 pump_enable=True, trim=42):
        self.band = band
        self.icp = icp
        self.preset = preset
        self.restart = restart
        self.pump_enable = pump_enable
        self.trim = trim


class PlantState:
    """Filter voltages, DAC output and the oscillator phase at a reference edge.

    phase is the oscillator phase in cycles since the last divider edge and
    edge_phase the phase of that edge counted from the start, so the absolute
    phase is edge_phase + phase without losing precision.
    """

    __slots__ = ("time", "v", "vmod", "dac_code", "dac_target", "phase", "edge_phase", "division",
                 "held", "skip_reference", "t_err", "lead", "in_window", "edges",
                 "cycle")

    def __init__(self, vtune, division=27.0):
        self.time = 0.0
        self.v = [vtune, vtune, vtune]
        self.vmod = 0.0
        self.dac_code = 0
        self.dac_target = 0.0
        self.phase = 0.0
        self.edge_phase = 0.0
        self.division = division
        self.held = False
        self.skip_reference = False
        self.t_err = None
        self.lead = False
        self.in_window = False
        self.edges = []
        self.cycle = 0

    def absolute_phase(self):
        return self.edge_phase + self.phase


def plant_cycle(model, state, controls, divider, period=None):
    """Advance the plant from one reference edge to the next.

    divider is either a callable, called at each divider edge with its time
    and returning (division ratio, DAC code) for the cycle after that edge,
    or a (modulus code, DAC code) pair held for the whole reference cycle.
    Returns (edge times, lead, in_window) of this reference edge's comparison.
    """
    if not callable(divider):
        modulus_code, code = divider
        held = (mash.division(int(modulus_code)), int(code))

        def divider(_time):
            return held

    period = model.period if period is None else period
    start = state.time
    v = state.v
    if controls.preset:
        v[0] = v[1] = v[2] = model.filter_preset

    band = controls.band
    vtune = v[2]
    f_band = model.band_frequency(band, vtune)
    kmod = model.kmod_at(f_band)
    frequency = f_band + kmod * state.vmod
    edges = []

    # divider held or released
    if controls.restart:
        state.held = True
        state.phase = 0.0
    elif state.held:
        state.held = False
        state.phase = 0.0
        state.skip_reference = True

    # phase detector, blind to the reference edge that releases the divider
    t_err = None
    change_at = None
    code = None
    if state.skip_reference:
        state.skip_reference = False
    elif not state.held:
        if state.phase >= state.division:
            # divider edges before this reference edge: the first sets DN and
            # the rest are lost in the PFD
            first = None
            while state.phase >= state.division:
                state.phase -= state.division
                state.edge_phase += state.division
                edge_time = start - state.phase / frequency
                edges.append(edge_time)
                state.division, code = divider(edge_time)
                if first is None:
                    first = edge_time
            t_err = first - start
            change_at = 0.0
        else:
            wait = (state.division - state.phase) / frequency
            if wait < period:
                edge_time = start + wait
                edges.append(edge_time)
                state.edge_phase += state.division
                state.phase -= state.division
                state.division, code = divider(edge_time)
                change_at = wait
            t_err = wait

    # pump charge
    charge = 0.0
    if t_err is not None:
        if model.jitter_s > 0:
            t_err += model.jitter_s * model.random.standard_normal()
        if model.edge_noise is not None:
            t_err += model.edge_noise[state.cycle % len(model.edge_noise)]
        if controls.pump_enable:
            charge = model.compliance(model.charge(t_err, controls.icp), v[0])
        state.lead = t_err > model.lead_point
        state.in_window = abs(t_err - model.lead_point) < PFD_WINDOW_S
    else:
        state.lead = False
        state.in_window = False
    state.t_err = t_err

    # filter over the period
    x0 = v[0] + charge / model.c1
    x1 = v[1]
    x2 = v[2]
    phi = model.phi
    psi = model.psi_vtune
    vtune_integral = psi[0] * x0 + psi[1] * x1 + psi[2] * x2
    state.v = [phi[0][0] * x0 + phi[0][1] * x1 + phi[0][2] * x2,
               phi[1][0] * x0 + phi[1][1] * x1 + phi[1][2] * x2,
               phi[2][0] * x0 + phi[2][1] * x1 + phi[2][2] * x2]

    # DAC output through its pole, the code moving at the divider edge
    tau = model.dac_tau
    old_target = state.dac_target
    if code is not None:
        state.dac_code = code
    new_target = state.dac_code * model.lsb(controls.trim)
    vmod = state.vmod
    if change_at is None or change_at <= 0.0:
        decay = model.dac_decay if period == model.period else math.exp(-period / tau)
        vmod_integral = new_target * period + (vmod - new_target) * tau * (1 - decay)
        vmod = new_target + (vmod - new_target) * decay
    else:
        decay = math.exp(-change_at / tau)
        vmod_integral = old_target * change_at + (vmod - old_target) * tau * (1 - decay)
        vmod = old_target + (vmod - old_target) * decay
        rest = period - change_at
        decay = math.exp(-rest / tau)
        vmod_integral += new_target * rest + (vmod - new_target) * tau * (1 - decay)
        vmod = new_target + (vmod - new_target) * decay
    state.vmod = vmod
    state.dac_target = new_target

    # oscillator phase, linear in vtune about its value at the edge
    slope = model.band_slope(band, vtune)
    if not state.held:
        state.phase += (f_band * period + slope * (vtune_integral - vtune * period)
                        + kmod * vmod_integral)
        if model.phase_noise is not None:
            state.phase += model.phase_noise[state.cycle % len(model.phase_noise)]

    state.time = start + period
    state.cycle += 1
    state.edges = edges
    return edges, state.lead, state.in_window


# ------------------------------------------------------------------------------
# Logic of the model
# ------------------------------------------------------------------------------

def sign(value):
    return (value > 0) - (value < 0)


def block_mean(codes):
    """Mean of a block of trim codes, halves up, as the logic's sum and shift."""
    if not codes:
        raise ValueError("a training block holds no code")
    return (sum(codes) + len(codes) // 2) // len(codes)


class Loop:
    """The plant with the logic's algorithms written in Python.

    The clk_div side (datapath, shaper, pattern, known MASH phase and mode
    switch) runs in divider_edge, the clk_ref side (sequencer, band search,
    lock detection and trim) in step. divider="exact" replaces the MASH by
    the exact fractional ratio with the same latency, which leaves out the
    MASH's own phase wander.
    """

    def __init__(self, plant, carrier, seed=1, jitter_s=0.0, divider="mash", trim=None,
                 dac_delay=None, window=TRIM_WINDOW, decision_used=TRIM_DECISION_USED,
                 trim_sign=1, icp_table=None, calibration=None, band=None, lead_shift=0.0):
        self.model = Model(plant, jitter_s=jitter_s, seed=seed, lead_shift=lead_shift)
        self.forced_band = band
        self.exact = divider == "exact"
        self.datapath = mash.Datapath()
        self.controls = Controls(preset=True, pump_enable=False)
        self.state = PlantState(self.model.filter_preset)
        self.dac_delay = self.model.dac_delay if dac_delay is None else dac_delay
        self.icp_table = list(loop_gain.ICP_TABLE if icp_table is None else icp_table)
        unbenched = sorted(set(self.icp_table) - set(loop_gain.BENCHED_CODES))
        if len(self.icp_table) != plant_module.BANDS or unbenched:
            raise ValueError(f"the icp table needs {plant_module.BANDS} benched codes, "
                             f"not {self.icp_table} (unbenched {unbenched})")

        # channel
        self.set_channel(carrier)
        self.totals = collections.deque([self.datapath.total] * mash.MODULUS_LATENCY,
                                        maxlen=mash.MODULUS_LATENCY)

        # clk_div side
        self.search_offset = 0
        self.pattern_on = False
        self.pattern_count = 0
        self.burst_words = None
        self.burst_count = 0
        self.highpass = True
        self.mode_request = None
        self.word = 0
        self.known_phase = 0
        self.edge_known_phase = 0

        # clk_ref side
        self.sequence = "BIAS"
        self.count = 0
        self.search_bit = 3
        self.search_band = 0
        self.search_edges = 0
        self.lock_count = 0
        self.loss_count = 0
        self.locked = False
        self.lock_lost = False

        # trim, a given code being valid at the calibration carrier
        self.trim = 42 if trim is None else int(trim)
        self.trim_valid = trim is not None
        self.trim_out_of_range = False
        self.calibration_n = self.n if calibration is None else 2 * calibration / self.model.f_ref
        self.calibration_trim = self.trim
        self.trim_sign = trim_sign
        self.window = window
        self.decision_used = decision_used
        self.offset = 0
        self.accumulator = 0
        self.used = 0
        self.step_size = TRIM_FIRST_STEP
        self.last_direction = 0
        self.block_count = 0
        self.block_start = self.trim
        self.block_codes = []
        self.decisions = []
        self.train_cycles = 0
        self.pattern_sign_line = collections.deque([0] * mash.MODULUS_LATENCY,
                                                   maxlen=mash.MODULUS_LATENCY)

        if self.trim_valid:
            self.rescale_trim()
        self.controls.trim = self.trim

    # channel
    def set_channel(self, carrier):
        self.carrier = carrier
        self.n = 2 * carrier / self.model.f_ref
        self.n_int, self.n_frac = mash.channel_word(self.n)
        self.n_word = (self.n_int << mash.FRACTION_BITS) + self.n_frac

        # In lock vcp equals vtune, so the tables are taken at the channel's
        # lock voltage. A channel that no band reaches keeps the preset's.
        try:
            vcp = plant_module.lock_point(self.model.plant, 2 * carrier)[1]
        except ValueError:
            vcp = self.model.preset
        self.model.set_vcp(vcp)

    def write_channel(self, carrier):
        """A register write of the channel: band search again, trim rescaled."""
        self.set_channel(carrier)
        if self.trim_valid:
            self.rescale_trim()
        self.enter_search()

    def rescale_trim(self):
        gain = (self.calibration_trim + TRIM_MIDPOINT) * (self.calibration_n / self.n) ** 3
        code = int(round(gain - TRIM_MIDPOINT))
        if not 0 <= code < TRIM_CODES:
            self.trim_out_of_range = True
            self.highpass = False
            code = min(max(code, 0), TRIM_CODES - 1)
        self.trim = code
        self.controls.trim = code

    # --------------------------------------------------------------------------
    # clk_div side
    # --------------------------------------------------------------------------

    def shaped_word(self):
        if self.pattern_on:
            half = (self.pattern_count // PATTERN_HALF_CYCLES) % 2
            return PATTERN_WORD if half == 0 else -PATTERN_WORD
        if self.burst_words is not None and self.burst_count < len(self.burst_words) * WORD_PERIOD:
            return int(self.burst_words[self.burst_count // WORD_PERIOD])
        return 0

    def divider_edge(self, time):
        word = self.shaped_word()
        self.word = word

        # mode change near a zero word
        if self.mode_request is not None and abs(word) <= MODE_SWITCH_WORDS:
            self.highpass = self.mode_request
            self.mode_request = None

        # The search offset would drive the DAC to full scale, so the DAC
        # stays at code zero while it is on.
        total_word = word + self.search_offset
        highpass = self.highpass and not self.search_offset
        datapath = self.datapath
        modulus, code = datapath.step(self.n_int, self.n_frac, total_word,
                                      highpass_enable=highpass, dac_delay=self.dac_delay)

        # known MASH phase of the next edge, in 2^-20 cycles
        aligned_total = self.totals[0]
        self.totals.append(datapath.total)
        self.edge_known_phase = self.known_phase
        if self.exact:
            division = aligned_total / mash.ONE
        else:
            division = mash.division(modulus)
            self.known_phase += (division << mash.FRACTION_BITS) - aligned_total

        if self.pattern_on:
            position = self.pattern_count % (2 * PATTERN_HALF_CYCLES)
            quarter = position * 4 // (2 * PATTERN_HALF_CYCLES)
            self.pattern_sign_line.append(1 if quarter in (1, 2) else -1)
            self.pattern_count += 1
        if self.burst_words is not None:
            self.burst_count += 1
        return division, code

    # --------------------------------------------------------------------------
    # clk_ref side
    # --------------------------------------------------------------------------

    def enter_search(self):
        self.sequence = "BAND_SEARCH"
        self.search_bit = 3
        self.search_band = 0
        self.count = 0
        self.locked = False
        self.controls.preset = True
        self.controls.pump_enable = False
        self.search_offset = SEARCH_OFFSET_WORDS

    def enter_release(self, band):
        """Release at a given band with no search, as the loop bench's runs start."""
        self.controls.band = band
        self.search_offset = 0
        self.count = 0
        self.sequence = "RELEASE"

    def step(self, period=None):
        controls = self.controls
        sequence = self.sequence

        # band search trial: restart for a cycle, then 128 counted cycles
        if sequence == "BAND_SEARCH":
            if self.count == 0:
                controls.band = self.search_band | (1 << self.search_bit)
                controls.restart = True
                self.search_edges = 0
        elif sequence == "RELEASE":
            # The divider restarts once more on the release edge, so the
            # loop closes from a small phase error.
            controls.restart = self.count == 0

        reference_time = self.state.time
        edges, lead, in_window = plant_cycle(self.model, self.state, controls,
                                             self.divider_edge, period)

        if sequence == "BIAS":
            self.count += 1
            if self.count >= BIAS_CYCLES:
                if self.forced_band is None:
                    self.enter_search()
                else:
                    self.enter_release(self.forced_band)

        elif sequence == "BAND_SEARCH":
            # The step after the 128th counted cycle compares the 128th
            # reference edge. The logic samples its count on the falling
            # reference edge after it, so edges up to half a period past
            # that edge count; counting only those before it put a band
            # that cannot reach the channel ahead of the right one.
            if self.count == 0:
                controls.restart = False
            elif self.count <= SEARCH_CYCLES:
                self.search_edges += len(edges)
            else:
                self.search_edges += sum(1 for edge in edges
                                         if edge <= reference_time + 0.5 * self.model.period)
            self.count += 1
            if self.count > SEARCH_CYCLES + 1:
                fast = self.search_edges > SEARCH_CYCLES or (self.search_edges == SEARCH_CYCLES and not lead)
                if not fast:
                    self.search_band |= 1 << self.search_bit
                self.search_bit -= 1
                self.count = 0
                if self.search_bit < 0:
                    controls.band = self.search_band
                    self.search_offset = 0
                    self.sequence = "RELEASE"

        elif sequence == "RELEASE":
            if self.count == 0:
                controls.preset = False
                controls.pump_enable = True
                controls.icp = self.icp_table[controls.band]
                controls.restart = False
                self.count = 1
            else:
                self.sequence = "LOCK_DETECT"
                self.lock_count = 0

        elif sequence == "LOCK_DETECT":
            self.lock_count = self.lock_count + 1 if in_window else 0
            if self.lock_count >= LOCK_CYCLES:
                self.locked = True
                self.loss_count = 0
                if self.trim_valid:
                    self.sequence = "READY"
                else:
                    self.enter_train()

        elif sequence == "TRAIN":
            self.train_step(lead)

        if self.locked:
            self.loss_count = 0 if in_window else self.loss_count + 1
            if self.loss_count >= LOSS_CYCLES:
                self.lock_lost = True
                self.enter_search()
        return edges, lead, in_window

    # --------------------------------------------------------------------------
    # Gain trim
    # --------------------------------------------------------------------------

    def enter_train(self):
        self.sequence = "TRAIN"
        self.train_cycles = 0
        self.accumulator = 0
        self.used = 0
        self.step_size = TRIM_FIRST_STEP
        self.last_direction = 0
        self.block_count = 0
        self.block_start = self.trim
        self.decisions = []

    def start_pattern(self):
        self.controls.icp = ICP_TRAINING_CODE
        self.pattern_on = True
        self.pattern_count = 0
        self.offset = self.edge_known_phase

    def train_step(self, lead):
        # The lock detector fires while the loop is still settling, and at an
        # eighth of the current that residue drives the phase out of the
        # window, so the pump stays at full current for a while first.
        self.train_cycles += 1
        if self.train_cycles <= TRAIN_SETTLE_CYCLES:
            if self.train_cycles == TRAIN_SETTLE_CYCLES:
                self.start_pattern()
            return
        if self.state.t_err is None:
            return
        phase = self.edge_known_phase
        lead_sign = 1 if lead else -1
        predicted = 1 if phase > self.offset else -1
        surprise = (lead_sign - predicted) // 2

        # offset tracker in every cycle
        self.offset -= OFFSET_STEP * surprise
        if self.train_cycles <= TRAIN_SETTLE_CYCLES + TRIM_OFFSET_CYCLES:
            return
        if abs(phase - self.offset) > self.window:
            return

        # correlation in the window
        self.accumulator += surprise * self.pattern_sign_line[0]
        self.used += 1
        if self.used < self.decision_used:
            return

        # A late edge while the pattern's zero-mean phase is positive means the
        # high-pass gain is short, so a positive sum raises the trim. Against
        # the zero-mean phase a gain that is too large makes the edge lag in
        # the first part of the positive half-period, not lead.
        direction = sign(self.accumulator) * self.trim_sign
        self.accumulator = 0
        self.used = 0
        if direction == 0:
            self.decisions.append(self.trim)
            return
        if self.last_direction and direction != self.last_direction and self.step_size > 1:
            self.step_size //= 2
        self.last_direction = direction

        if (self.trim == 0 and direction < 0) or (self.trim == TRIM_CODES - 1 and direction > 0):
            self.out_of_range()
            return
        code = min(max(self.trim + direction * self.step_size, 0), TRIM_CODES - 1)
        self.trim = code
        self.controls.trim = code
        self.decisions.append(code)

        # A settled block ends the training on the mean of its codes, halves
        # up, as the last code alone dithers a code or two about the match.
        if self.step_size == 1:
            self.block_count += 1
            self.block_codes.append(code)
            if self.block_count >= TRIM_SETTLE_BLOCK:
                if abs(self.trim - self.block_start) <= TRIM_SETTLE_MOVE:
                    self.trim = block_mean(self.block_codes)
                    self.controls.trim = self.trim
                    self.finish_train()
                    return
                self.block_count = 0
                self.block_start = self.trim
                self.block_codes = []
        else:
            self.block_start = self.trim

    def finish_train(self):
        self.trim_valid = True
        self.calibration_n = self.n
        self.calibration_trim = self.trim
        self.pattern_on = False
        self.controls.icp = self.icp_table[self.controls.band]
        self.sequence = "READY"

    def out_of_range(self):
        self.trim_out_of_range = True
        self.pattern_on = False
        self.highpass = False
        self.controls.icp = self.icp_table[self.controls.band]
        self.sequence = "READY"

    # --------------------------------------------------------------------------
    # Runs
    # --------------------------------------------------------------------------

    def frequency(self):
        """Oscillator frequency from the filter and DAC state, without the MASH."""
        model = self.model
        f_band = model.band_frequency(self.controls.band, self.state.v[2])
        return f_band + model.kmod_at(f_band) * self.state.vmod

    def run(self, cycles, record=False, until=None, period=None):
        """Step reference cycles, optionally recording each one."""
        # A row holds the state at a reference edge and that edge's comparison.
        rows = [] if record else None
        state = self.state
        for _ in range(cycles):
            if record:
                edge = (state.time, state.v[2], self.frequency(), state.absolute_phase())
            self.step(period)
            if record:
                rows.append(edge + (state.t_err if state.t_err is not None else math.nan,
                                    self.edge_known_phase / mash.ONE, self.word))
            if until is not None and until(self):
                break
        return rows

    def start_burst(self, bits):
        self.burst_words = gmsk.shaped_words(bits)
        self.burst_count = 0

    def request_mode(self, two_point):
        self.mode_request = bool(two_point)


def records(rows):
    """Recorded rows as arrays keyed by name."""
    names = ("time", "vtune", "frequency", "phase", "t_err", "known_phase", "word")
    data = np.array(rows, dtype=float).reshape(-1, len(names))
    return {name: data[:, index] for index, name in enumerate(names)}


def lock(plant, carrier, seed=1, cycles=4000, **options):
    """A loop run from power-up through band search to lock at a carrier."""
    loop = Loop(plant, carrier, seed=seed, **options)
    loop.run(BIAS_CYCLES + 5 * (SEARCH_CYCLES + 1) + cycles,
             until=lambda item: item.sequence in ("READY", "TRAIN"))
    if not loop.locked:
        raise RuntimeError(f"no lock at {carrier / 1e6:.1f} MHz")
    return loop


# ------------------------------------------------------------------------------
# Locked phase record
# ------------------------------------------------------------------------------

def linear_table(times, charges, span=1.5e-9, points=7):
    """A line through a table's zero with the table's own slope there."""
    zero = loop_gain.lock_offset(times, charges)
    current = loop_gain.pump_current(times, charges)
    grid = zero + np.linspace(-span, span, points)
    return grid.tolist(), (current * (grid - zero)).tolist()


def locked_phase(plant, carrier, cycles, settle=4096, linear=False, noise=None, seed=1):
    """Carrier phase (rad) at each reference edge of a locked run, with no modulation.

    The loop locks with the matched trim, settles, and then records cycles
    reference edges. linear=True puts a line in place of each charge table
    once the loop has locked, and noise is a pair of per-cycle sequences
    (edge jitter, oscillator phase steps) taken in from lock on.
    """
    model = Model(plant)
    trim = int(round(model.matched_trim(2 * carrier)))
    loop = lock(plant, carrier, seed=seed, trim=trim)
    if linear:
        loop.model.charge_full = linear_table(*loop.model.charge_full)
        loop.model.charge_training = linear_table(*loop.model.charge_training)
    if noise is not None:
        loop.model.set_device_noise(*noise)
    loop.run(settle)
    data = records(loop.run(cycles, record=True))
    excess = (data["phase"] - data["phase"][0]) - (loop.n_word / mash.ONE) * np.arange(cycles)
    return math.pi * excess, loop
