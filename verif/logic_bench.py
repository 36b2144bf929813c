# ==============================================================================
# logic_bench.py       logic top closed around the phase-domain model
# ==============================================================================

import copy
import heapq
import json
import math
import os
import sys
import time
import traceback

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import events   # noqa: E402
import gmsk     # noqa: E402
import mash     # noqa: E402
import plant as plant_module   # noqa: E402


# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

F_REF            = 130e6
REF_PS           = 1e12 / F_REF
HALF_REF_PS      = 3846
PLANT_DELAY_PS   = 2000
CALL_AHEAD_PS    = 1600
READ_DELAY_PS    = 1
DIV_HIGH_PS      = 2500

ADDR_CHANNEL     = 0x0
ADDR_CONTROL     = 0x1
ADDR_ICP_LOW     = 0x2
ADDR_ICP_HIGH    = 0x3
ADDR_TRIM        = 0x4
ADDR_WINDOW      = 0x5
ADDR_STATUS      = 0x6
ADDR_DAC_DELAY   = 0x7
ADDR_LEAD_TRIM   = 0x8

CONTROL_START    = 0x01
CONTROL_LOW_PASS = 0x02
CONTROL_MOD      = 0x04

STATE_IDLE       = 0
STATE_BIAS       = 1
STATE_RELEASE    = 3
STATE_TRAIN      = 5
STATE_READY      = 6
STATE_LOSS       = 7

STATUS_TIMEOUT   = 0x20
LEAD_RECALIBRATE = 0x100

VTUNE_LOW        = 0.35
VTUNE_HIGH       = 0.85
PHASE_ERROR_DEG  = 5.0
TRIM_TOLERANCE   = 0.03
HOLDOVER_HZ      = 1e6
LOSS_EDGES       = 2
MODE_WORDS       = 200

# The product window is +-0.007 oscillator cycles, which uses about one
# reference cycle in 300 and needs some 70,000 cycles a decision. The bench
# opens it to +-0.25 cycles so a decision takes about 1,500 cycles.
BENCH_WINDOW     = 262144

SETTLE_CYCLES    = 1500
BURST_BITS       = 16
BURST_SEED       = 7
SWEEP_SEED       = 12

# The ring starts and stops this long after the clk_ref edge that moves its
# enable, through the kit buffers.
RING_DELAY_PS      = 300

LEAD_CODES         = 32
TRAIN_LIMIT_CYCLES = 2097152


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def carrier_phase(phases, n, start_cycle=0):
    """Carrier phase in radians from oscillator phases at reference edges.

    phases are absolute oscillator phases in cycles, one a reference cycle,
    and n is the channel's division ratio. The carrier is half the oscillator.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 3 or not np.all(np.isfinite(phases)):
        raise ValueError("oscillator phases must be 3 or more finite values")
    if not (math.isfinite(n) and n > 0):
        raise ValueError(f"division ratio must be positive, not {n!r}")
    cycles = start_cycle + np.arange(phases.size)
    return math.pi * (phases - n * cycles)


def burst_phase_error_deg(times, phase, bits, delays):
    """Smallest rms phase error over candidate delays, and the delay.

    times are seconds from the first bit's request, phase the carrier phase
    in radians at those times, delays the candidate latencies in seconds.
    """
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if len(bits) == 0:
        raise ValueError("burst has no bits")
    if len(delays) == 0:
        raise ValueError("no delay to try")
    best = None
    for delay in delays:
        shifted = times - delay
        ideal = gmsk.ideal_phase(bits, shifted)
        error = gmsk.rms_phase_error_deg(shifted, phase, ideal)
        if best is None or error < best[0]:
            best = (error, delay)
    return best


def fitted_burst_error_deg(times, phase, bits):
    """rms phase error with the latency found coarse then fine, in reference cycles."""
    period = 1 / F_REF
    span = (gmsk.SPAN_BITS + 2) * gmsk.CYCLES_PER_BIT
    coarse = burst_phase_error_deg(times, phase, bits, [c * period for c in range(0, span, 30)])
    centre = int(round(coarse[1] / period))
    fine = [c * period for c in range(max(centre - 30, 0), centre + 31)]
    return burst_phase_error_deg(times, phase, bits, fine)


def edges_between(edge_times, start, stop):
    """clk_div edges in (start, stop], edge_times rising."""
    if stop < start:
        raise ValueError("the interval ends before it starts")
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edge times must be finite")
    if np.any(np.diff(edges) < 0):
        raise ValueError("edge times must rise")
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def worst_deviation(values, centre=0.0):
    """The value furthest from centre, keeping its sign."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("no finite values")
    return max(values, key=lambda value: abs(value - centre))


def scaled_trim(code, n_calibration, n):
    """Trim code for a new channel, or None outside 0..127."""
    if not (0 <= code < events.TRIM_CODES) or n <= 0 or n_calibration <= 0:
        raise ValueError("trim code or division ratio out of range")
    gain = (code + events.TRIM_MIDPOINT) * (n_calibration / n) ** 3
    scaled = math.floor(gain - events.TRIM_MIDPOINT + 0.5)
    if not 0 <= scaled < events.TRIM_CODES:
        return None
    return scaled


def channel_register(carrier):
    n_int, n_frac = mash.channel_word(2 * carrier / F_REF)
    return (n_int << mash.FRACTION_BITS) | n_frac


# ------------------------------------------------------------------------------
# Calibration ring
# ------------------------------------------------------------------------------

def check_ring(ring):
    """A ring table checked: codes rising from 0 to 31, periods rising and finite."""
    for key in ("corner", "source", "code", "period_ps"):
        if key not in ring:
            raise ValueError(f"ring table has no {key!r}")
    codes = ring["code"]
    periods = ring["period_ps"]
    if len(codes) != len(periods) or len(codes) < 2:
        raise ValueError("ring table needs two or more codes, each with a period")
    if not all(isinstance(code, int) and not isinstance(code, bool) for code in codes):
        raise ValueError("ring codes must be whole numbers")
    if codes[0] != 0 or codes[-1] != LEAD_CODES - 1 or any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError(f"ring codes must rise from 0 to {LEAD_CODES - 1}")
    periods = [float(period) for period in periods]
    if not all(math.isfinite(period) and period > 0 for period in periods):
        raise ValueError("ring periods must be positive and finite")
    if any(b <= a for a, b in zip(periods, periods[1:])):
        raise ValueError("ring period must rise with the code")
    return {**ring, "period_ps": periods}


def load_ring(path):
    with open(path) as handle:
        return check_ring(json.load(handle))


def ring_period_ps(ring, code):
    """Ring period at a trim code, linear between the table's codes."""
    if isinstance(code, bool) or not 0 <= code < LEAD_CODES or int(code) != code:
        raise ValueError(f"no lead trim code {code!r}")
    return float(np.interp(code, ring["code"], ring["period_ps"]))


def ideal_lead_code(ring, period_ps=REF_PS):
    """The code, with its fraction, at which the ring runs at period_ps."""
    codes, periods = ring["code"], ring["period_ps"]
    if not periods[0] <= period_ps <= periods[-1]:
        raise ValueError(f"{period_ps:.0f} ps lies outside the ring's "
                         f"{periods[0]:.0f} to {periods[-1]:.0f} ps")
    return float(np.interp(period_ps, periods, codes))


def ring_file(corner):
    return os.path.join(CASES, f"lead_ring_{corner}.json")


# ------------------------------------------------------------------------------
# Plants
# ------------------------------------------------------------------------------

def bench_plant(kmod_scale=1.0, pump_scale=1.0):
    """Typical plant with Kmod and both pump currents scaled."""
    plant = copy.deepcopy(plant_module.typical_plant())
    plant["kmod"] *= kmod_scale
    pump = plant["pump"]
    pump["icp_full"] *= pump_scale
    pump["icp_training"] *= pump_scale
    for name in ("charge_full", "charge_training"):
        pump[name]["q"] = [value * pump_scale for value in pump[name]["q"]]
    return plant


def matched_code(model, carrier):
    return int(round(model.matched_trim(2 * carrier)))


# ------------------------------------------------------------------------------
# Bench around the logic top
# ------------------------------------------------------------------------------

class Bench:
    """The logic top and the plant, one plant call a reference cycle.

    Plant time t maps to simulator time base + PLANT_DELAY_PS + t. The call
    for reference edge k runs 1 ps after the logic has taken that edge, so
    it sees the controls as the analog blocks do. A divider edge that comes
    before reference edge k is predicted from the plant's phase once the
    previous edge's modulus is in, and clocked into the logic ahead of
    time, and the call then takes the logic's modulus and DAC code after
    it. An edge after the reference edge returns the present values, and
    the logic's values after it are put into the plant before the next
    prediction. Edges that miss either path are counted as stale.
    """

    def __init__(self, dut, plant, jitter_s=0.0, seed=1, ring="typ", lead_shift=0.0):
        from cocotb.utils import get_sim_time

        self.dut = dut
        self.handles = {}
        self.driven = {}
        self.get_sim_time = get_sim_time
        self.model = events.Model(plant, jitter_s=jitter_s, seed=seed, lead_shift=lead_shift)
        self.state = events.PlantState(self.model.filter_preset)
        self.controls = events.Controls(preset=True, pump_enable=False)
        self.base = (int(get_sim_time("ps")) // 1000 + 10) * 1000

        self.queue = []
        self.serial = 0
        self.call_index = 0
        self.reference_gap = (0, 0)
        self.clk_div_high = False
        self.div_serial = 0

        # plant results and divider readouts
        self.results = {}
        self.patch = None
        self.readouts = []
        self.early = []
        self.div_payload = None
        self.late_pending = 0
        self.predicted = -1
        self.stale_edges = 0
        self.clamped_edges = 0

        # records
        self.edge_times = []
        self.phases = []
        self.vtunes = []
        self.frequencies = []
        self.monitors = []
        self.edge_monitors = []

        # register and bit traffic
        self.writes = []
        self.write_active = False
        self.bits = []
        self.bit_index = 0
        self.tx_valid = False
        self.first_bit_call = None

        # calibration ring, None for one that never runs
        self.ring = load_ring(ring_file(ring)) if isinstance(ring, str) else ring
        self.ring_next = None
        self.ring_edges = 0
        self.ring_cycles = 0

        for name in ("clk_ref", "clk_div", "lead", "in_window", "tx_data", "tx_valid",
                     "reg_we", "reg_addr", "reg_wdata", "rst_n"):
            self.drive(name, 0)
        self.drive("lead_cal_clk", 1)

        self.push(self.call_time(0), "call", 0)
        self.push(self.reference_time(0), "ref_rise", 0)

    # times
    def reference_time(self, k):
        return self.base + PLANT_DELAY_PS + int(round(k * REF_PS))

    def call_time(self, k):
        return self.reference_time(k) + READ_DELAY_PS

    def to_sim(self, plant_time):
        return self.base + PLANT_DELAY_PS + int(round(plant_time * 1e12))

    def push(self, when, kind, payload=None):
        self.serial += 1
        heapq.heappush(self.queue, (when, self.serial, kind, payload))

    # signals
    def read(self, name, signed=False):
        return self.peek(name, signed)

    def handle(self, path):
        handle = self.handles.get(path)
        if handle is None:
            handle = self.dut
            for part in path.split("."):
                handle = getattr(handle, part)
            self.handles[path] = handle
        return handle

    def drive(self, name, value):
        """Write an input only when it changes, as each write costs a callback."""
        if self.driven.get(name) != value:
            self.driven[name] = value
            self.handle(name).value = value

    def peek(self, path, signed=False):
        value = self.handle(path).value
        if not hasattr(value, "to_unsigned"):
            return int(value)
        return value.to_signed() if signed else value.to_unsigned()

    def write(self, address, value):
        self.writes.append((address, value))

    def start_burst(self, bits):
        self.bits = list(bits)
        self.bit_index = 0
        self.first_bit_call = None

    # --------------------------------------------------------------------------
    # Event loop
    # --------------------------------------------------------------------------

    async def run(self, cycles, until=None):
        """Run reference cycles, or fewer once until(bench) holds after a call."""
        from cocotb.triggers import Timer

        stop = self.call_index + cycles
        while True:
            when, _, kind, payload = self.queue[0]
            if kind == "call" and payload >= stop:
                return False
            heapq.heappop(self.queue)
            now = int(self.get_sim_time("ps"))
            if when > now:
                await Timer(when - now, unit="ps")
            if kind == "call":
                self.plant_call(payload)
                if until is not None and until(self):
                    return True
            elif kind == "ref_rise":
                self.reference_rise(payload)
            elif kind == "ref_fall":
                self.reference_fall(payload)
            elif kind == "div_rise":
                await self.divider_rise(payload)
            elif kind == "div_fall":
                if payload == self.div_serial and self.clk_div_high:
                    self.divider_fall()
            elif kind == "ring":
                self.ring_edges += payload
                self.drive("lead_cal_clk", payload)

    async def run_until(self, condition, limit):
        """Run until condition holds, at most limit cycles; the cycles used or None."""
        first = self.call_index
        met = await self.run(limit, until=condition)
        return self.call_index - first if met else None

    # --------------------------------------------------------------------------
    # Plant call
    # --------------------------------------------------------------------------

    def divider_readout(self, edge_time):
        if self.readouts:
            modulus, code = self.readouts.pop(0)
            self.early.append(True)
            return mash.division(modulus), code
        self.early.append(False)
        return self.state.division, self.state.dac_code

    def apply_patch(self, start):
        edge_time, apply_from, modulus, code, trim, band = self.patch
        self.patch = None
        model, state = self.model, self.state
        state.division = mash.division(modulus)
        change = (code - state.dac_code) * model.lsb(trim)
        rest = start - apply_from
        if change and rest > 0:
            decay = math.exp(-rest / model.dac_tau)
            f_band = model.band_frequency(band, state.v[2])
            state.vmod += change * (1 - decay)
            state.phase += model.kmod_at(f_band) * change * (rest - model.dac_tau * (1 - decay))
        state.dac_code = code
        state.dac_target = code * model.lsb(trim)

    def predict(self, k):
        """Clock in the divider edges that come before reference edge k."""
        model, state = self.model, self.state
        self.predicted = k
        if self.patch is not None:
            self.apply_patch(k / F_REF)
        if state.held or state.phase < state.division:
            return
        band = self.read("band")
        vtune = model.filter_preset if self.read("vtune_preset") else state.v[2]
        f_band = model.band_frequency(band, vtune)
        frequency = f_band + model.kmod_at(f_band) * state.vmod
        phase = state.phase
        now = int(self.get_sim_time("ps"))
        while phase >= state.division:
            phase -= state.division
            when = max(self.to_sim(k / F_REF - phase / frequency), now + 1)
            self.push(when, "div_rise", (None, None, None, None, "early"))
            now = when

    def plant_call(self, k):
        state, controls = self.state, self.controls
        start = k * (1 / F_REF)

        controls.band = self.read("band")
        controls.icp = self.read("icp")
        controls.preset = bool(self.read("vtune_preset"))
        controls.restart = bool(self.read("div_restart"))
        controls.pump_enable = bool(self.read("pump_enable")) and self.reference_present(k)
        controls.trim = self.read("dac_trim")
        self.ring_cycle(k)

        # an early edge may still be high at its reference edge
        self.take_readout()
        if self.patch is not None:
            self.stale_edges += 1
            self.apply_patch(start)

        self.early = []
        state.time = start
        edges, lead, in_window = events.plant_cycle(self.model, state, controls,
                                                    self.divider_readout)
        if self.readouts:
            self.stale_edges += len(self.readouts)
            self.readouts = []
        late = [edge for edge, early in zip(edges, self.early) if not early]
        if len(late) > 1:
            self.stale_edges += len(late) - 1

        # divider edges after the reference edge into the simulator
        now = int(self.get_sim_time("ps"))
        for index, edge in enumerate(late):
            when = self.to_sim(edge)
            if when <= now:
                self.clamped_edges += 1
                when = now + 1
            apply_from = max(edge, start)
            last = "last" if index == len(late) - 1 else ""
            self.late_pending = 1
            self.push(when, "div_rise", (edge, apply_from, controls.trim, controls.band, last))
            now = when

        self.results[k] = (lead, in_window)
        self.phases.append(state.absolute_phase())
        self.vtunes.append(state.v[2])
        f_band = self.model.band_frequency(controls.band, state.v[2])
        self.frequencies.append(f_band + self.model.kmod_at(f_band) * state.vmod)
        self.call_index = k + 1
        self.push(self.call_time(k + 1), "call", k + 1)
        for monitor in self.monitors:
            monitor(self, k)

    def ring_cycle(self, k):
        """Ring cycles begun in this reference cycle.

        lead_cal moves only on a clk_ref edge, so its level after edge k
        holds for the whole cycle. The ring rests high, each cycle begins
        with a fall of lead_cal_clk, and a cycle begun before the enable
        falls still ends in a rise.
        """
        if not self.read("lead_cal"):
            self.ring_next = None
            return
        self.ring_cycles += 1
        if self.ring is None:
            return
        period = ring_period_ps(self.ring, self.read("lead_trim"))
        if self.ring_next is None:
            self.ring_next = self.reference_time(k) + RING_DELAY_PS
        stop = self.reference_time(k + 1) + RING_DELAY_PS
        while self.ring_next < stop:
            self.push(int(round(self.ring_next + period / 2)), "ring", 0)
            self.push(int(round(self.ring_next + period)), "ring", 1)
            self.ring_next += period

    # --------------------------------------------------------------------------
    # Clocks
    # --------------------------------------------------------------------------

    def reference_present(self, k):
        first, last = self.reference_gap
        return not first <= k < last

    def reference_rise(self, k):
        if self.reference_present(k):
            if self.tx_valid and self.read("tx_request"):
                if self.first_bit_call is None:
                    self.first_bit_call = k
                self.bit_index += 1
            self.drive("clk_ref", 1)
        self.push(self.reference_time(k) + HALF_REF_PS, "ref_fall", k)
        self.push(self.reference_time(k + 1), "ref_rise", k + 1)

    def reference_fall(self, k):
        self.drive("clk_ref", 0)
        if not self.late_pending and self.predicted < k + 1:
            self.predict(k + 1)
        lead, in_window = self.results.pop(k, (False, False))
        if not self.reference_present(k):
            lead = in_window = False
        self.drive("lead", int(lead))
        self.drive("in_window", int(in_window))

        # one register write a cycle, strobed for one cycle
        if self.write_active:
            self.drive("reg_we", 0)
            self.write_active = False
        elif self.writes and self.reference_present(k + 1):
            address, value = self.writes.pop(0)
            self.drive("reg_addr", address)
            self.drive("reg_wdata", value)
            self.drive("reg_we", 1)
            self.write_active = True

        # bits
        if self.bit_index < len(self.bits):
            self.drive("tx_valid", 1)
            self.drive("tx_data", int(self.bits[self.bit_index]))
            self.tx_valid = True
        else:
            self.drive("tx_valid", 0)
            self.tx_valid = False

    async def divider_rise(self, payload):
        from cocotb.triggers import Timer

        if self.clk_div_high:
            self.divider_fall()
            await Timer(READ_DELAY_PS, unit="ps")
        self.drive("clk_div", 1)
        self.clk_div_high = True
        self.div_serial += 1
        self.div_payload = payload
        now = int(self.get_sim_time("ps"))
        self.edge_times.append(now)
        self.push(now + DIV_HIGH_PS, "div_fall", self.div_serial)

    def divider_fall(self):
        self.take_readout()
        self.drive("clk_div", 0)
        self.clk_div_high = False
        for monitor in self.edge_monitors:
            monitor(self, self.edge_times[-1])

    def take_readout(self):
        """Take the logic's modulus and DAC code after the last rising edge."""
        if self.div_payload is None:
            return
        edge, apply_from, trim, band, last = self.div_payload
        self.div_payload = None
        modulus, code = self.read("modulus"), self.read("dac_code", signed=True)
        if last == "early":
            self.readouts.append((modulus, code))
        elif last:
            self.patch = (edge, apply_from, modulus, code, trim, band)
            self.late_pending = 0
            k = self.call_index
            if self.predicted < k and int(self.get_sim_time("ps")) < self.reference_time(k) - CALL_AHEAD_PS:
                self.predict(k)

    # --------------------------------------------------------------------------
    # Sequences
    # --------------------------------------------------------------------------

    async def reset(self, cycles=8):
        self.drive("rst_n", 0)
        await self.run(cycles)
        self.drive("rst_n", 1)
        await self.run(4)

    async def settle_writes(self):
        while self.writes or self.write_active:
            await self.run(1)

    async def read_register(self, address):
        """A register's value, two reference cycles after its address is set."""
        await self.settle_writes()
        self.drive("reg_addr", address)
        await self.run(2)
        return self.peek("reg_rdata")

    def sequencer_state(self):
        return self.peek("sequencer.state")

    def carrier_error(self, first, last, n):
        return carrier_phase(self.phases[first:last], n, first)


# ------------------------------------------------------------------------------
# Scenarios
# ------------------------------------------------------------------------------

class Result:
    def __init__(self, name, description):
        self.name = name
        self.description = description
        self.passed = False
        self.figures = {}
        self.notes = []
        self.cycles = 0

    def check(self, condition, note):
        if not condition:
            self.notes.append(note)
        return condition

    def as_dict(self):
        return {"name": self.name, "description": self.description, "passed": self.passed,
                "figures": self.figures, "notes": self.notes, "cycles": self.cycles}


def burst_bits(count=BURST_BITS, seed=BURST_SEED):
    return [int(bit) for bit in np.random.default_rng(seed).integers(0, 2, count)]


async def power_up(bench, carrier, control=CONTROL_START, window=BENCH_WINDOW, trim=None):
    """Reset, training window, an optional trim register value, channel and start."""
    await bench.reset()
    bench.write(ADDR_WINDOW, window)
    if trim is not None:
        bench.write(ADDR_TRIM, trim)
    bench.write(ADDR_CHANNEL, channel_register(carrier))
    bench.write(ADDR_CONTROL, control)
    await bench.settle_writes()


async def lock_with_forced_trim(bench, carrier, result, code=None, control=CONTROL_START):
    """Power-up with the trim written valid during RELEASE, so TRAIN is skipped."""
    await power_up(bench, carrier, control=control)
    used = await bench.run_until(lambda b: b.sequencer_state() == STATE_RELEASE, 3000)
    if not result.check(used is not None, "no RELEASE"):
        return None
    band = bench.read("band")
    if code is None:
        code = matched_code(bench.model, carrier)
    bench.write(ADDR_TRIM, 0x80 | code)
    used = await bench.run_until(lambda b: b.sequencer_state() == STATE_READY, 4000)
    result.figures["lock_cycles"] = bench.call_index
    if not result.check(used is not None, "no READY after forced trim"):
        return None
    await bench.run(SETTLE_CYCLES)
    return band


async def run_burst(bench, result, carrier, bits, tail=4):
    """Send a burst and return its rms phase error, with lock kept."""
    n = 2 * carrier / F_REF
    losses = []
    bench.monitors.append(lambda b, k: losses.append(k) if not b.read("locked") else None)
    bench.start_burst(bits)
    await bench.run((len(bits) + gmsk.SPAN_BITS + tail) * gmsk.CYCLES_PER_BIT)
    bench.monitors.pop()
    first = bench.first_bit_call
    if not result.check(first is not None, "no bit taken"):
        return None
    last = len(bench.phases)
    phase = bench.carrier_error(first, last, n)
    times = (np.arange(last - first) + 1) / F_REF
    error, delay = fitted_burst_error_deg(times, phase, bits)
    result.figures["rms_phase_deg"] = round(error, 3)
    result.figures["latency_cycles"] = int(round(delay * F_REF))
    result.check(not losses, f"lock dropped in {len(losses)} cycles of the burst")
    result.check(error < PHASE_ERROR_DEG, f"rms phase error {error:.2f} deg")
    return error


async def scenario_power_up(dut, result, carrier, train):
    bench = Bench(dut, bench_plant(), seed=11)
    if train:
        await power_up(bench, carrier)
        used = await bench.run_until(lambda b: b.read("locked") == 1, 4000)
        result.check(used is not None, "no lock")
        lock_vtune = bench.vtunes[-1]
        done = await bench.run_until(lambda b: b.sequencer_state() == STATE_READY, 90000)
        result.check(done is not None, "no READY after training")
        bench.write(ADDR_CONTROL, CONTROL_START | CONTROL_MOD)
        await bench.settle_writes()
    else:
        band = await lock_with_forced_trim(bench, carrier, result,
                                           control=CONTROL_START | CONTROL_MOD)
        if band is None:
            return
        lock_vtune = bench.vtunes[-1]
    code = bench.read("dac_trim")
    mismatch = bench.model.mismatch(code, bench.frequencies[-1])
    result.figures.update(band=bench.read("band"), lock_vtune=round(lock_vtune, 4), trim=code,
                          mismatch=round(mismatch, 4), out_of_range=bench.read("trim_out_of_range"))
    result.check(VTUNE_LOW <= lock_vtune <= VTUNE_HIGH, "lock vtune outside 0.35 to 0.85 V")
    result.check(not bench.read("trim_out_of_range"), "trim_out_of_range")
    result.check(abs(mismatch) <= TRIM_TOLERANCE, f"mismatch {mismatch:+.3f}")
    await run_burst(bench, result, carrier, burst_bits(8))
    result.figures["mode"] = bench.read("mode")
    result.check(bench.read("mode") == 0, "burst not in two-point mode")
    result.cycles = bench.call_index
    result.figures["stale_edges"] = bench.stale_edges


async def search_channels(bench, picks):
    """Power-up at the first carrier, then a channel write for each next one.

    Gives (carrier, band, vtune) for every carrier, with vtune taken as
    locked rises, and band and vtune None where no lock came in 4000 cycles.
    """
    await power_up(bench, picks[0], window=events.TRIM_WINDOW)
    records = []
    for index, carrier in enumerate(picks):
        if index:
            bench.write(ADDR_CHANNEL, channel_register(carrier))
            await bench.settle_writes()
            await bench.run(2)
        used = await bench.run_until(lambda b: b.read("locked") == 1, 4000)
        if used is None:
            records.append((carrier, None, None))
        else:
            records.append((carrier, bench.read("band"), bench.vtunes[-1]))
    return records


async def scenario_band_sweep(dut, result, count):
    bench = Bench(dut, bench_plant(), seed=12)
    channels = plant_module.raster()
    picks = [channels[int(round(i * (len(channels) - 1) / (count - 1)))] for i in range(count)]
    vtunes = []
    off_model = []
    for carrier, band, vtune in await search_channels(bench, picks):
        if not result.check(vtune is not None, f"no lock at {carrier / 1e6:.1f} MHz"):
            continue
        vtunes.append(vtune)
        if band != plant_module.search_band(bench.model.plant, 2 * carrier):
            off_model.append(carrier)
        result.check(VTUNE_LOW <= vtune <= VTUNE_HIGH,
                     f"vtune {vtune:.3f} V at {carrier / 1e6:.1f} MHz")
    result.figures["channels"] = len(picks)
    result.figures["locked"] = len(vtunes)
    result.figures["bands_off_model"] = len(off_model)
    if vtunes:
        result.figures["vtune_min"] = round(min(vtunes), 4)
        result.figures["vtune_max"] = round(max(vtunes), 4)
    result.cycles = bench.call_index


async def scenario_channel_hop(dut, result):
    bench = Bench(dut, bench_plant(), seed=13)
    calibration = 1747.5e6
    band = await lock_with_forced_trim(bench, calibration, result)
    if band is None:
        return
    code = bench.read("dac_trim")
    result.figures["trim_1747.5"] = code
    for carrier in (1710e6, 1785e6):
        bench.write(ADDR_CHANNEL, channel_register(carrier))
        await bench.settle_writes()
        used = await bench.run_until(lambda b: b.read("locked") == 1, 4000)
        if not result.check(used is not None, f"no lock at {carrier / 1e6:.1f} MHz"):
            continue
        expected = scaled_trim(code, 2 * calibration / F_REF, 2 * carrier / F_REF)
        got = bench.read("dac_trim")
        mismatch = bench.model.mismatch(got, bench.frequencies[-1])
        label = f"{carrier / 1e6:g}"
        result.figures[f"trim_{label}"] = got
        result.figures[f"mismatch_{label}"] = round(mismatch, 4)
        result.check(got == expected, f"trim {got} at {label} MHz, {expected} expected")
        result.check(abs(mismatch) <= TRIM_TOLERANCE, f"mismatch {mismatch:+.3f} at {label} MHz")
        # the hop goes back to the calibration channel's code only by scaling
        bench.write(ADDR_CHANNEL, channel_register(calibration))
        await bench.settle_writes()
        await bench.run_until(lambda b: b.read("locked") == 1, 4000)
    result.cycles = bench.call_index


async def scenario_reference_loss(dut, result):
    bench = Bench(dut, bench_plant(), seed=14)
    carrier = 1747.5e6
    band = await lock_with_forced_trim(bench, carrier, result, control=CONTROL_START | CONTROL_MOD)
    if band is None:
        return
    trim = bench.read("dac_trim")
    bench.start_burst(burst_bits(24))
    await bench.run(4 * gmsk.CYCLES_PER_BIT)

    # stop the reference for 10 us
    stopped = bench.call_index + 1
    gap = int(round(10e-6 * F_REF))
    missing = bench.reference_time(stopped)
    bench.reference_gap = (stopped, stopped + gap)
    f_before = bench.frequencies[-1]
    down = {}
    ref_lost = []

    # The first divider edge without a reference edge sets DN, which stays
    # on until the pump is cut. Its charge goes into the filter in one piece
    # at the next plant call.
    def watch_edges(b, edge):
        if edge > missing and "start" not in down:
            down["start"] = edge
        if "start" in down and "cut" not in down and not b.read("pump_enable"):
            down["cut"] = edge

    def watch_cycles(b, k):
        if "cut" in down and "charge" not in down:
            model = b.model
            width = (down["cut"] - down["start"]) * 1e-12
            current = model.icp_full * (1 + (b.controls.icp - events.ICP_NOMINAL_CODE) * events.ICP_CODE_STEP)
            charge = model.compliance(-current * width, b.state.v[0])
            b.state.v[0] += charge / model.c1
            down["charge"] = charge
        if b.read("ref_lost"):
            ref_lost.append(k)

    bench.edge_monitors.append(watch_edges)
    bench.monitors.append(watch_cycles)
    # The holdover error is taken at the end of the gap, once the DN charge
    # has spread onto C2. The peak, while it sits on C1, is only reported.
    await bench.run(gap + 1)
    f_peak = worst_deviation(bench.frequencies[stopped:], f_before) - f_before
    f_holdover = bench.frequencies[-1] - f_before
    bench.edge_monitors.clear()

    restart_seen = []
    bench.monitors.append(lambda b, k: restart_seen.append(k) if b.read("div_restart") else None)
    relock = await bench.run_until(lambda b: b.read("locked") == 1 and b.call_index > stopped + 1400, 4000)
    bench.monitors.clear()

    edges = edges_between(bench.edge_times, missing, down["cut"]) if "cut" in down else None
    result.figures.update(edges_to_cut=edges, down_charge_pc=round(down["charge"] * 1e12, 3) if "charge" in down else None,
                          ref_lost=bool(ref_lost), holdover_hz=round(f_holdover), peak_hz=round(f_peak),
                          relock_cycles=relock, trim_before=trim, trim_after=bench.read("dac_trim"),
                          band_after=bench.read("band"))
    result.check(edges is not None and edges <= LOSS_EDGES, f"pump cut after {edges} clk_div edges")
    result.check(bool(ref_lost), "ref_lost never set")
    result.check(abs(f_holdover) < HOLDOVER_HZ, f"holdover error {f_holdover / 1e3:.0f} kHz")
    result.check(bool(restart_seen), "no divider restart on return")
    result.check(relock is not None, "no relock")
    result.check(bench.read("dac_trim") == trim, "trim moved")
    result.cycles = bench.call_index


async def scenario_lock_loss(dut, result):
    bench = Bench(dut, bench_plant(), seed=15)
    carrier = 1785e6
    band = await lock_with_forced_trim(bench, carrier, result)
    if band is None:
        return
    await bench.run(500)
    # a 3 ns phase hit at the oscillator throws the edge out of the window
    bench.state.phase += 3e-9 * bench.frequencies[-1]
    lost = await bench.run_until(lambda b: b.read("lock_lost") == 1, 200)
    relock = await bench.run_until(lambda b: b.read("locked") == 1, 5000)
    result.figures.update(lost_after=lost, relock_cycles=relock, band_after=bench.read("band"),
                          lock_vtune=round(bench.vtunes[-1], 4))
    result.check(lost is not None, "lock_lost not set")
    result.check(relock is not None, "no relock")
    result.check(VTUNE_LOW <= bench.vtunes[-1] <= VTUNE_HIGH, "relock vtune out of range")
    result.cycles = bench.call_index


async def scenario_trim(dut, result, kmod_scale, start_code, pump_scale, seed):
    plant = bench_plant(kmod_scale, pump_scale)
    bench = Bench(dut, plant, jitter_s=1e-12, seed=seed)
    await power_up(bench, 1747.5e6, trim=start_code)
    used = await bench.run_until(lambda b: b.read("locked") == 1, 4000)
    if not result.check(used is not None, "no lock"):
        return
    band = bench.read("band")
    target = bench.model.matched_trim(bench.frequencies[-1])
    done = await bench.run_until(lambda b: b.sequencer_state() == STATE_READY, 90000)
    code = bench.read("dac_trim")
    mismatch = bench.model.mismatch(code, bench.frequencies[-1])
    result.figures.update(band=band, start=start_code, matched=round(target, 1), trim=code,
                          mismatch=round(mismatch, 4), valid=bench.peek("trim.trim_valid"),
                          out_of_range=bench.read("trim_out_of_range"),
                          train_cycles=done)
    result.check(done is not None, "training did not end")
    result.check(not bench.read("trim_out_of_range"), "trim_out_of_range")
    result.check(abs(mismatch) <= TRIM_TOLERANCE, f"mismatch {mismatch:+.3f}")
    result.cycles = bench.call_index


async def scenario_trim_impossible(dut, result):
    # Kmod at 2.5 times puts the match below code 0.
    bench = Bench(dut, bench_plant(kmod_scale=2.5), jitter_s=1e-12, seed=16)
    await power_up(bench, 1747.5e6)
    used = await bench.run_until(lambda b: b.read("locked") == 1, 4000)
    if not result.check(used is not None, "no lock"):
        return
    done = await bench.run_until(lambda b: b.sequencer_state() == STATE_READY, 90000)
    await bench.run(8)
    code = bench.read("dac_trim")
    result.figures.update(trim=code, out_of_range=bench.read("trim_out_of_range"),
                          mode=bench.read("mode"), train_cycles=done,
                          dac_enable=bench.read("dac_enable"))
    result.check(done is not None, "training did not end")
    result.check(bench.read("trim_out_of_range") == 1, "trim_out_of_range not set")
    result.check(bench.read("mode") == 1, "low-pass mode not selected")
    result.check(code == 0, f"trim left at {code}, the match lies below code 0")
    result.cycles = bench.call_index


async def scenario_mode_switch(dut, result):
    bench = Bench(dut, bench_plant(), seed=17)
    carrier = 1747.5e6
    band = await lock_with_forced_trim(bench, carrier, result,
                                       control=CONTROL_START | CONTROL_MOD)
    if band is None:
        return
    switches = []
    codes_after = []

    def watch(b, k):
        mode = b.peek("low_pass_div")
        if mode and not switches:
            switches.append(abs(b.peek("word", signed=True)))
        if switches:
            codes_after.append(b.read("dac_code", signed=True))

    bench.monitors.append(watch)
    bench.start_burst(burst_bits(24))
    await bench.run(6 * gmsk.CYCLES_PER_BIT)
    bench.write(ADDR_CONTROL, CONTROL_START | CONTROL_MOD | CONTROL_LOW_PASS)
    lost = []
    bench.monitors.append(lambda b, k: lost.append(k) if not b.read("locked") else None)
    await bench.run(6 * gmsk.CYCLES_PER_BIT)
    bench.monitors.clear()
    result.figures.update(switched=bool(switches), word_at_switch=switches[0] if switches else None,
                          mode=bench.read("mode"), dac_enable=bench.read("dac_enable"),
                          nonzero_dac_after=sum(1 for code in codes_after[8:] if code))
    result.check(bool(switches), "mode did not switch")
    result.check(bool(switches) and switches[0] <= MODE_WORDS, "switched away from a zero word")
    result.check(bench.read("mode") == 1, "mode status not low-pass")
    result.check(bench.read("dac_enable") == 1, "DAC not held enabled")
    result.check(not any(codes_after[8:]), "DAC code not zero in low-pass mode")
    result.check(not lost, "lock dropped at the switch")
    result.cycles = bench.call_index


async def scenario_integer_burst(dut, result, carrier):
    bench = Bench(dut, bench_plant(), seed=18)
    band = await lock_with_forced_trim(bench, carrier, result,
                                       control=CONTROL_START | CONTROL_MOD)
    if band is None:
        return
    clipped = []
    bench.monitors.append(lambda b, k: clipped.append(k) if b.peek("n_clipped") else None)
    await run_burst(bench, result, carrier, burst_bits())
    bench.monitors.clear()
    result.figures["n_clipped"] = len(clipped)
    result.check(not clipped, "datapath clipped N")
    result.cycles = bench.call_index


async def scenario_register_writes(dut, result):
    bench = Bench(dut, bench_plant(), seed=19)
    carrier = 1747.6e6
    band = await lock_with_forced_trim(bench, carrier, result,
                                       control=CONTROL_START | CONTROL_MOD)
    if band is None:
        return
    trim = bench.read("dac_trim")
    writes = [(ADDR_WINDOW, events.TRIM_WINDOW), (ADDR_ICP_LOW, 0x924924), (ADDR_ICP_HIGH, 0x924924),
              (ADDR_DAC_DELAY, bench.model.dac_delay), (ADDR_STATUS, 0x6),
              (ADDR_CONTROL, CONTROL_START | CONTROL_MOD)]

    def burst_writes(b, k):
        if b.first_bit_call is not None and k % 200 == 0 and k > b.first_bit_call + 500:
            b.write(*writes[(k // 200) % len(writes)])

    bench.monitors.append(burst_writes)
    await run_burst(bench, result, carrier, burst_bits())
    bench.monitors.clear()
    await bench.settle_writes()
    result.figures["trim_after"] = bench.read("dac_trim")
    result.check(bench.read("dac_trim") == trim, "trim moved")
    result.check(bench.read("mode") == 0, "mode left two-point")
    result.cycles = bench.call_index


# ------------------------------------------------------------------------------
# Lead delay calibration and TRAIN time-out
# ------------------------------------------------------------------------------

# A decision 770 ps from the pump's zero leaves every training cycle on one
# side, so no decision is ever made.
STUCK_LEAD_SHIFT = 770e-12


async def calibrate(bench, result, carrier=1747.5e6):
    """Power-up through BIAS; the reference cycles spent in BIAS, or None."""
    bias = []
    bench.monitors.append(lambda b, k: bias.append(k) if b.sequencer_state() == STATE_BIAS else None)
    await power_up(bench, carrier)
    left = await bench.run_until(lambda b: b.sequencer_state() not in (STATE_IDLE, STATE_BIAS), 2000)
    bench.monitors.pop()
    if not result.check(left is not None, "BIAS did not end"):
        return None
    return len(bias)


async def scenario_lead_calibration(dut, result, corner):
    bench = Bench(dut, bench_plant(), seed=20, ring=corner)
    ideal = ideal_lead_code(bench.ring)
    bias_cycles = await calibrate(bench, result)
    if bias_cycles is None:
        return
    code = bench.read("lead_trim")
    register = await bench.read_register(ADDR_LEAD_TRIM)
    locked = await bench.run_until(lambda b: b.read("locked") == 1, 4000)
    result.figures.update(corner=corner, ideal_code=round(ideal, 2), lead_trim=code,
                          register=hex(register), bias_cycles=bias_cycles,
                          enable_cycles=bench.ring_cycles, ring_edges=bench.ring_edges,
                          lock_cycles=locked)
    result.check(abs(code - ideal) <= 1, f"lead_trim {code} against {ideal:.2f}")
    result.check(register == code, f"LEAD_TRIM reads {register:#x}")
    result.check(bench.ring_cycles == 5 * 64, f"ring enabled for {bench.ring_cycles} cycles")
    result.check(not bench.read("lead_cal"), "ring still enabled")
    result.check(locked is not None, "no lock after the calibration")
    result.cycles = bench.call_index


async def scenario_lead_calibration_dead_ring(dut, result):
    bench = Bench(dut, bench_plant(), seed=21, ring=None)
    bias_cycles = await calibrate(bench, result)
    if bias_cycles is None:
        return
    code = bench.read("lead_trim")
    locked = await bench.run_until(lambda b: b.read("locked") == 1, 4000)
    result.figures.update(lead_trim=code, bias_cycles=bias_cycles, lock_cycles=locked)
    result.check(code == 0, f"lead_trim {code}, a ring with no edges reads as slow")
    result.check(locked is not None, "the sequence stopped after the calibration")
    result.cycles = bench.call_index


async def scenario_lead_code_held(dut, result):
    bench = Bench(dut, bench_plant(), seed=22)
    ideal = ideal_lead_code(bench.ring)
    band = await lock_with_forced_trim(bench, 1747.5e6, result)
    if band is None:
        return
    code = bench.read("lead_trim")
    enabled = bench.ring_cycles

    # 10 us without a reference, in lock
    stopped = bench.call_index + 1
    gap = int(round(10e-6 * F_REF))
    bench.reference_gap = (stopped, stopped + gap)
    await bench.run(gap + 1)
    relock = await bench.run_until(lambda b: b.read("locked") == 1 and b.call_index > stopped + 1400, 4000)
    held = bench.read("lead_trim")
    enabled_after = bench.ring_cycles

    # a recalibration on request, back to READY with the trim kept
    bench.write(ADDR_LEAD_TRIM, LEAD_RECALIBRATE)
    await bench.settle_writes()
    bias = await bench.run_until(lambda b: b.sequencer_state() == STATE_BIAS, 8)
    ready = await bench.run_until(lambda b: b.sequencer_state() == STATE_READY, 6000)
    result.figures.update(lead_trim=code, after_loss=held, relock_cycles=relock,
                          enable_cycles_in_loss=enabled_after - enabled,
                          recalibrated=bench.read("lead_trim"), recalibration_to_ready=ready,
                          ideal_code=round(ideal, 2))
    result.check(relock is not None, "no relock after the loss")
    result.check(held == code, f"lead_trim {code} became {held}")
    result.check(enabled_after == enabled, "ring enabled by the loss")
    result.check(bias is not None, "no BIAS after the request")
    result.check(ready is not None, "no READY after the recalibration")
    result.check(abs(bench.read("lead_trim") - ideal) <= 1, "recalibrated code off")
    result.check(bench.ring_cycles - enabled_after == 5 * 64, "recalibration did not run 5 trials")
    result.cycles = bench.call_index


async def scenario_lead_loss_in_bias(dut, result):
    bench = Bench(dut, bench_plant(), seed=23)
    ideal = ideal_lead_code(bench.ring)
    await power_up(bench, 1747.5e6)
    await bench.run(150)
    if not result.check(bench.sequencer_state() == STATE_BIAS, "not in BIAS"):
        return

    # 2 us without a reference in the middle of a trial
    states = []
    stopped = bench.call_index + 1
    gap = int(round(2e-6 * F_REF))
    bench.reference_gap = (stopped, stopped + gap)
    bench.monitors.append(lambda b, k: states.append(b.sequencer_state())
                          if not states or states[-1] != b.sequencer_state() else None)
    locked = await bench.run_until(lambda b: b.read("locked") == 1, 6000)
    bench.monitors.pop()
    code = bench.read("lead_trim")
    result.figures.update(states=" ".join(str(state) for state in states), lead_trim=code,
                          ideal_code=round(ideal, 2), enable_cycles=bench.ring_cycles,
                          lock_cycles=locked)
    result.check(states[:3] == [STATE_BIAS, STATE_LOSS, STATE_BIAS], "BIAS not run again on return")
    result.check(abs(code - ideal) <= 1, f"lead_trim {code} against {ideal:.2f}")
    result.check(locked is not None, "no lock")
    result.cycles = bench.call_index


async def scenario_train_timeout(dut, result):
    bench = Bench(dut, bench_plant(), jitter_s=1e-12, seed=24, lead_shift=STUCK_LEAD_SHIFT)
    carrier = 1747.5e6
    await power_up(bench, carrier)
    used = await bench.run_until(lambda b: b.read("locked") == 1, 4000)
    if not result.check(used is not None, "no lock"):
        return
    entered = await bench.run_until(lambda b: b.sequencer_state() == STATE_TRAIN, 8)
    if not result.check(entered is not None, "no TRAIN"):
        return

    # 2^21 cycles would take hours here, so the timer is moved to 2000
    # cycles short of its limit once the pattern runs.
    await bench.run(1100)
    bench.handle("sequencer.train_time").value = TRAIN_LIMIT_CYCLES - 2000
    done = await bench.run_until(lambda b: b.sequencer_state() == STATE_READY, 4000)
    trim = bench.read("dac_trim")
    await bench.run(300)
    status = await bench.read_register(ADDR_STATUS)
    result.figures.update(ready_after=done, trim=trim, status=hex(status & 0xFFFF),
                          mode=bench.read("mode"), out_of_range=bench.read("trim_out_of_range"),
                          icp=bench.read("icp"))
    result.check(done is not None and done > 1900, "TRAIN did not run to its limit")
    result.check(bool(status & STATUS_TIMEOUT), "train_timeout not set")
    result.check(bench.read("mode") == 1, "low-pass mode not selected")
    result.check(not bench.read("trim_out_of_range"), "trim_out_of_range set")
    result.check(bench.read("icp") == 4, "pump not back at full current")
    if done is None:
        return

    # modulation goes on in low-pass mode, and the bit stays until cleared
    codes = []
    bench.write(ADDR_CONTROL, CONTROL_START | CONTROL_MOD)
    await bench.settle_writes()
    bench.monitors.append(lambda b, k: codes.append(b.read("dac_code", signed=True)))
    await run_burst(bench, result, carrier, burst_bits(8))
    bench.monitors.clear()
    sticky = await bench.read_register(ADDR_STATUS)
    bench.write(ADDR_STATUS, STATUS_TIMEOUT)
    cleared = await bench.read_register(ADDR_STATUS)
    result.figures.update(nonzero_dac=sum(1 for code in codes if code),
                          status_after_burst=hex(sticky & 0xFFFF), status_cleared=hex(cleared & 0xFFFF))
    result.check(not any(codes), "DAC code not zero in low-pass mode")
    result.check(bool(sticky & STATUS_TIMEOUT), "train_timeout not sticky")
    result.check(not cleared & STATUS_TIMEOUT, "train_timeout not cleared by a write")
    result.cycles = bench.call_index


# ------------------------------------------------------------------------------
# Band search over every channel
# ------------------------------------------------------------------------------

def sweep_channels():
    """Every carrier of the 200 kHz raster, 1710.2 to 1784.8 MHz (Hz)."""
    steps = range(plant_module.RASTER_COUNT)
    return [float(round(plant_module.RASTER_FIRST + plant_module.RASTER_STEP * step)) for step in steps]


def deal_channels(channels, workers):
    """Contiguous shares of near-equal length, one a worker, in channel order."""
    channels = list(channels)
    if not channels:
        raise ValueError("no channels to deal")
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ValueError(f"workers must be a count of 1 or more, not {workers!r}")
    count = min(workers, len(channels))
    bounds = [index * len(channels) // count for index in range(count + 1)]
    return [channels[bounds[index]:bounds[index + 1]] for index in range(count)]


def channels_text(channels):
    return ",".join(f"{carrier:.0f}" for carrier in channels)


def parse_channels(text):
    """Carriers (Hz) from a comma-separated list of whole hertz."""
    channels = [float(word) for word in text.split(",") if word.strip()]
    if not channels or not all(math.isfinite(carrier) and carrier > 0 for carrier in channels):
        raise ValueError(f"no carriers in {text!r}")
    return channels


def band_reaches(plant, band, f_osc):
    """True when a band's benched curve spans f_osc."""
    vtune, _ = plant_module.band_curve(plant, band)
    low = plant_module.band_frequency(plant, band, vtune[0])
    high = plant_module.band_frequency(plant, band, vtune[-1])
    return min(low, high) <= f_osc <= max(low, high)


def channel_faults(plant, carrier, band, vtune):
    """Reasons a channel of the sweep fails, empty when it passes."""
    label = f"{carrier / 1e6:.1f} MHz"
    if vtune is None:
        return [f"no lock at {label}"]
    faults = []
    if not band_reaches(plant, band, 2 * carrier):
        faults.append(f"band {band} cannot reach {label}")
    if not VTUNE_LOW <= vtune <= VTUNE_HIGH:
        faults.append(f"vtune {vtune:.3f} V at {label}")
    return faults


async def scenario_band_sweep_all(dut, result):
    plant = plant_module.load_plant(os.environ["LOGIC_PLANT"])
    picks = parse_channels(os.environ["LOGIC_CHANNELS"])
    bench = Bench(dut, plant, seed=SWEEP_SEED)
    rows = []
    for carrier, band, vtune in await search_channels(bench, picks):
        faults = channel_faults(plant, carrier, band, vtune)
        result.notes.extend(faults)
        rows.append({"carrier": carrier, "band": band,
                     "model_band": plant_module.search_band(plant, 2 * carrier),
                     "vtune": None if vtune is None else round(vtune, 4), "faults": faults})
    result.figures["corner"] = plant["corner"]
    result.figures["channels"] = rows
    result.cycles = bench.call_index


# ------------------------------------------------------------------------------
# Scenario table
# ------------------------------------------------------------------------------

# Each start code, each sign of the error and each end of the training gain
# appear once, to keep the bench near five CPU-minutes. Code 42 at nominal
# gain is the power-up at 1747.5 MHz.
TRIM_CASES = [(1.1, 0, 0.7), (0.9, 127, 0.7), (1.1, 42, 1.46), (0.9, 42, 1.46)]


def trim_name(kmod, code, gain):
    return f"trim_{'plus' if kmod > 1 else 'minus'}10_code{code}_gain{gain:g}"


SCENARIOS = {
    "power_up_1747.5":  ("power-up, training with the bench window, 8-bit burst at 1747.5 MHz",
                         lambda dut, r: scenario_power_up(dut, r, 1747.5e6, True)),
    "power_up_1710":    ("power-up, trim written valid in RELEASE, 8-bit burst at 1710 MHz",
                         lambda dut, r: scenario_power_up(dut, r, 1710e6, False)),
    "power_up_1785":    ("power-up, trim written valid in RELEASE, 8-bit burst at 1785 MHz",
                         lambda dut, r: scenario_power_up(dut, r, 1785e6, False)),
    "band_search":      ("band search and lock at 20 of the 374 channels, evenly spread",
                         lambda dut, r: scenario_band_sweep(dut, r, 20)),
    "channel_hop":      ("trim forced at 1747.5 MHz, hops to 1710 and 1785 MHz with (N_cal/N)^3",
                         scenario_channel_hop),
    "reference_loss":   ("reference stopped for 10 us in a burst, DN charge until the pump cut",
                         scenario_reference_loss),
    "lock_loss":        ("3 ns phase hit in lock, lock_lost and relock",
                         scenario_lock_loss),
    "trim_impossible":  ("Kmod x2.5 puts the match below code 0, low-pass fallback",
                         scenario_trim_impossible),
    "mode_switch":      ("two-point to low-pass request during a burst",
                         scenario_mode_switch),
    "burst_1754.8":     ("16-bit burst at 1754.8 MHz", lambda dut, r: scenario_integer_burst(dut, r, 1754.8e6)),
    "burst_1755.0":     ("16-bit burst at 1755.0 MHz, N = 27 exactly",
                         lambda dut, r: scenario_integer_burst(dut, r, 1755.0e6)),
    "burst_1755.2":     ("16-bit burst at 1755.2 MHz", lambda dut, r: scenario_integer_burst(dut, r, 1755.2e6)),
    "register_writes":  ("register writes every 200 cycles during a burst",
                         scenario_register_writes),
    "lead_cal_dead_ring": ("lead delay calibration with a ring that never runs, then lock",
                           scenario_lead_calibration_dead_ring),
    "lead_cal_held":    ("lead delay code through a 10 us reference loss in lock, then a "
                         "recalibration on request", scenario_lead_code_held),
    "lead_cal_loss_in_bias": ("2 us reference loss in the middle of the lead delay calibration",
                              scenario_lead_loss_in_bias),
    "train_timeout":    ("lead decision 770 ps from the pump zero, TRAIN timer moved to 2000 "
                         "cycles short of 2^21, low-pass burst", scenario_train_timeout),
}

for corner in ("typ", "slow", "fast"):
    SCENARIOS[f"lead_cal_{corner}"] = (
        f"lead delay calibration at power-up against the {corner} ring table, then lock",
        lambda dut, r, corner=corner: scenario_lead_calibration(dut, r, corner))

for index, (kmod, code, gain) in enumerate(TRIM_CASES):
    SCENARIOS[trim_name(kmod, code, gain)] = (
        f"Kmod {'+' if kmod > 1 else '-'}10%, start code {code}, pump x{gain:g}, "
        "MASH, 1 ps jitter, -725/-653 ps pump offset, bench window",
        lambda dut, r, case=(kmod, code, gain, 100 + index): scenario_trim(dut, r, *case))

# Too long for CI, so run by name with a plant file and a channel list in
# LOGIC_PLANT and LOGIC_CHANNELS, and the results recorded.
SWEEPS = {
    "band_sweep_all":   ("band search and lock at every channel of the raster, one corner's plant",
                         scenario_band_sweep_all),
}


# ------------------------------------------------------------------------------
# cocotb entry
# ------------------------------------------------------------------------------

try:
    import cocotb
except ImportError:
    cocotb = None

if cocotb is not None:
    @cocotb.test()
    async def logic_scenarios(dut):
        names = [name for name in os.environ.get("LOGIC_SCENARIOS", "").split(",") if name]
        output = os.environ["LOGIC_RESULTS"]
        rows = []
        for name in names:
            description, body = {**SCENARIOS, **SWEEPS}[name]
            result = Result(name, description)
            started = time.process_time()
            try:
                await body(dut, result)
                result.passed = not result.notes
            except Exception as error:
                result.notes.append(f"bench error: {error!r}")
                result.notes.append(traceback.format_exc(limit=3))
                result.passed = False
            result.figures["cpu_s"] = round(time.process_time() - started, 1)
            rows.append(result.as_dict())
            with open(output, "w") as handle:
                json.dump(rows, handle, indent=1)
