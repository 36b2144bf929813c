# ==============================================================================
# time_rows.py         time-domain figures of the model at one corner
# ==============================================================================

import collections
import concurrent.futures
import math
import os
import sys
import time

import numpy as np

import events
import gmsk
import mash
import noise
import plant as plant_module


# ------------------------------------------------------------------------------
# Run lengths
# ------------------------------------------------------------------------------

SETTLE_CYCLES       = 5200
SETTLE_LIMIT_HZ     = 178.0
LOCK_CYCLES         = 2000
TRIM_STARTS         = (0, 42, 127)
TRIM_SEED           = 1
TRIM_LIMIT_CYCLES   = 1_200_000
DEVICE_JITTER_S     = 1e-12
BURST_BITS          = 148
BURST_SEED          = 7
MEASURED_BITS       = (3, 147)
DELAY_SEARCH_CYCLES = 24
SWITCH_BIT          = 74
SPUR_CARRIERS       = (1754.8e6, 1755.2e6)
NOISE_SETTLE_CYCLES = 2000
SPUR_CYCLES         = 1 << 17
SPUR_BAND_HZ        = (10e3, 1.0e6)
STEP_CYCLES         = 390
STEP_BEFORE_CYCLES  = 64
CALIBRATION         = 1747.5e6


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def matched_code(model, carrier=CALIBRATION):
    return int(round(model.matched_trim(2 * carrier)))


def locked_loop(plant, carrier, settle=LOCK_CYCLES, **options):
    loop = events.lock(plant, carrier, **options)
    loop.run(settle)
    return loop


def cycle_frequency(rows):
    """Oscillator frequency averaged over each reference cycle, from the phase."""
    data = events.records(rows)
    return data["time"][1:], np.diff(data["phase"]) / np.diff(data["time"])


def carrier_phase(rows, n_ratio):
    """Carrier phase in radians against an unmodulated carrier at n_ratio."""
    data = events.records(rows)
    cycles = np.arange(len(data["phase"]))
    excess = (data["phase"] - data["phase"][0]) - n_ratio * cycles
    return data["time"], math.pi * excess


def random_bits(count, seed=BURST_SEED):
    return np.random.default_rng(seed).integers(0, 2, count)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

class NotSettled(RuntimeError):
    """The loop was still outside the settling band at the end of the run."""


def settle_time(plant, start, target, seed=1):
    """Time (s) from a channel write to the last cycle outside 178 Hz.

    The divider takes the exact fractional ratio, so the cycle-averaged
    frequency carries none of the MASH's own phase wander, which would move
    it by tens of kilohertz from cycle to cycle.
    """
    model = events.Model(plant)
    loop = locked_loop(plant, start, seed=seed, divider="exact", trim=matched_code(model),
                       calibration=CALIBRATION)
    loop.write_channel(target)
    written = loop.state.time
    rows = loop.run(SETTLE_CYCLES, record=True)
    times, frequency = cycle_frequency(rows)
    error = np.abs(frequency / 2 - target)
    outside = np.nonzero(error > SETTLE_LIMIT_HZ)[0]
    if outside.size and outside[-1] == len(error) - 1:
        raise NotSettled(f"no settling to {target / 1e6:.1f} MHz within {SETTLE_CYCLES} cycles")
    last = times[outside[-1]] if outside.size else written
    return last - written, loop


def settle_rows(plant, seed=1):
    """Both band-end jumps. A jump that does not settle within the run gets
    no figure but a note, so the row fails for want of a value while the
    other rows of the model are still computed."""
    rows, bands = [], []
    for label, start, target in (("1710 to 1785 MHz", 1710e6, 1785e6), ("1785 to 1710 MHz", 1785e6, 1710e6)):
        try:
            taken, loop = settle_time(plant, start, target, seed)
        except NotSettled as error:
            rows.append((label, f"not settled: {error}"))
            continue
        rows.append((label, round(taken * 1e6, 2)))
        bands.append(str(loop.controls.band))
    return rows + [("bands", ", ".join(bands))]


# ------------------------------------------------------------------------------
# Gain trim
# ------------------------------------------------------------------------------

def train(plant, seed, start=42, carrier=CALIBRATION, jitter_s=DEVICE_JITTER_S, **options):
    """A loop locked at the calibration channel and trimmed from a start code."""
    loop = events.lock(plant, carrier, seed=seed, jitter_s=jitter_s, **options)
    loop.trim = start
    loop.controls.trim = start
    cycles = 0
    while loop.sequence == "TRAIN" and cycles < TRIM_LIMIT_CYCLES:
        loop.step()
        cycles += 1
    if loop.sequence == "TRAIN":
        raise RuntimeError(f"trim still running after {TRIM_LIMIT_CYCLES} cycles")
    if not (loop.trim_valid or loop.trim_out_of_range):
        raise RuntimeError(f"training left for {loop.sequence} after {cycles} cycles"
                           + (", lock lost" if loop.lock_lost else ""))
    return loop, cycles


def trained(plant, start):
    """What one training from a start code leaves: a failure or None, its code, its cycles and period.

    A training that never ends (no lead decision inside the MASH swing) or
    loses lock is a failure of the row, not of the bench.
    """
    try:
        loop, cycles = train(plant, TRIM_SEED, start=start)
    except RuntimeError as error:
        return str(error), None, 0, 1 / float(plant["f_ref"])
    failure = "trim_out_of_range" if loop.trim_out_of_range else None
    return failure, loop.calibration_trim, cycles, loop.model.period


def scaled_code(code, trained_at, carrier):
    """Trim code carried from one carrier to another by the (N_cal/N)^3 rule, halves up."""
    gain = (code + events.TRIM_MIDPOINT) * (trained_at / carrier) ** 3
    return int(math.floor(gain - events.TRIM_MIDPOINT + 0.5))


def training_channels(plant, carrier):
    """Channels whose trim the logic keeps for a carrier: those of its own lock band.

    The band's lowest and highest raster channel, the carrier itself and the
    calibration channel if it lies in the band.
    """
    band = plant_module.search_band(plant, 2 * carrier)
    lowest, highest = plant_module.band_channels(plant)[band]
    found = {lowest, highest, carrier}
    if plant_module.search_band(plant, 2 * CALIBRATION) == band:
        found.add(CALIBRATION)
    return sorted(found)


def carried_mismatch(model, offset, trained_at, carrier):
    """Mismatch at a carrier after training at another channel of its band.

    The training leaves the code offset (trained less matched) that it left
    at the calibration channel, and the code is then scaled by the cube rule.
    """
    trained = int(round(model.matched_trim(2 * trained_at) + offset))
    code = scaled_code(trained, trained_at, carrier)
    if not (0 <= trained < events.TRIM_CODES and 0 <= code < events.TRIM_CODES):
        return code, math.nan
    return code, model.mismatch(code, 2 * carrier)


def worse(first, second):
    """The larger of two figures, or NaN if either is NaN."""
    if math.isnan(first) or math.isnan(second):
        return math.nan
    return max(first, second)


def trim_rows(plant):
    # The logic scales a trim by (N_cal/N)^3 only within the band it was
    # trained in and trains again in another band, so each channel is judged
    # after training at every channel of its own band that can precede it.
    model = events.Model(plant)
    matched = model.matched_trim(2 * CALIBRATION)
    judged = plant_module.kmod_channels(plant)
    sources = {carrier: training_channels(plant, carrier) for carrier in judged}
    worst = {carrier: 0.0 for carrier in judged}
    notes = []
    # The trainings from the three start codes share nothing, so they run
    # side by side, each in a process of its own.
    workers = min(len(TRIM_STARTS), int(os.environ.get("MODEL_BENCH_WORKERS", len(TRIM_STARTS))))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(trained, [plant] * len(TRIM_STARTS), TRIM_STARTS))
    for start, (failure, trained_code, cycles, period) in zip(TRIM_STARTS, results):
        if failure:
            notes.append((f"start {start}", failure))
            worst = {carrier: math.nan for carrier in worst}
            continue
        offset = trained_code - matched
        figures = []
        for carrier, channels in sources.items():
            found = [carried_mismatch(model, offset, trained_at, carrier) for trained_at in channels]
            code, mismatch = max(found, key=lambda item: math.inf if math.isnan(item[1]) else abs(item[1]))
            figures.append(f"{carrier / 1e6:g} MHz code {code} {100 * mismatch:+.2f} %")
            worst[carrier] = worse(worst[carrier], abs(100 * mismatch))
        duration = cycles * period * 1e6
        notes.append((f"start {start}", f"trim {trained_code} in {duration:.0f} us, "
                                        f"{100 * model.mismatch(trained_code, 2 * CALIBRATION):+.2f} % "
                                        f"at {CALIBRATION / 1e6:g} MHz; worst " + ", ".join(figures)))
    notes.append(("matched trim at 1747.5 MHz", f"{matched:.2f}"))
    notes.append(("scheme", "trim scaled by (N_cal/N)^3 within its band and trained again in another band, "
                            "as the logic does; each channel judged after training at its band's ends"))
    worst_rows = [(f"{carrier / 1e6:g} MHz, worst of start codes", round(value, 2))
                  for carrier, value in worst.items()]
    return worst_rows + notes


# ------------------------------------------------------------------------------
# GMSK
# ------------------------------------------------------------------------------

def noisy_loop(plant, carrier, seed=1, **options):
    """A locked loop carrying the plant's device noise as per-cycle sequences."""
    loop = locked_loop(plant, carrier, seed=seed, **options)
    loop.model.set_device_noise(*noise.device_sequences(plant, carrier))
    loop.run(NOISE_SETTLE_CYCLES)
    return loop


def burst_run(plant, bits, two_point=True, switch_bit=None, device_noise=False, seed=1,
              carrier=CALIBRATION):
    model = events.Model(plant)
    locking = noisy_loop if device_noise else locked_loop
    loop = locking(plant, carrier, seed=seed, trim=matched_code(model))
    loop.highpass = two_point
    loop.start_burst(bits)
    total = (len(bits) + gmsk.SPAN_BITS) * gmsk.CYCLES_PER_BIT
    rows = []
    if switch_bit is not None:
        rows += loop.run(switch_bit * gmsk.CYCLES_PER_BIT, record=True)
        loop.request_mode(not two_point)
        total -= switch_bit * gmsk.CYCLES_PER_BIT
    rows += loop.run(total, record=True)
    return loop, rows


def phase_error(plant, bits, two_point=True, device_noise=True, seed=1):
    """rms phase error (deg) over the measured bits, delay found by search.

    The MASH, folded by the charge tables, and the plant's device noise run
    in the same burst.
    """
    loop, rows = burst_run(plant, bits, two_point=two_point, device_noise=device_noise, seed=seed)
    times, phase = carrier_phase(rows, loop.n_word / mash.ONE)
    times = times - times[0]
    bit_time = gmsk.CYCLES_PER_BIT / loop.model.f_ref
    first, last = MEASURED_BITS
    span = (times >= first * bit_time) & (times <= last * bit_time)

    def error(delay_cycles):
        ideal = gmsk.ideal_phase(bits, times[span] - delay_cycles / loop.model.f_ref)
        return gmsk.rms_phase_error_deg(times[span], phase[span], ideal)

    # delay by a coarse then a fine search, in reference cycles
    coarse = min((error(delay), delay) for delay in np.arange(0.0, DELAY_SEARCH_CYCLES, 1.0))
    fine = min((error(delay), delay) for delay in coarse[1] + np.arange(-1.0, 1.0001, 0.1))
    return fine[0], fine[1] / loop.model.f_ref


def gmsk_rows(plant, seed=1):
    bits = random_bits(BURST_BITS)
    two_point, delay = phase_error(plant, bits, True, seed=seed)
    low_pass, delay_low = phase_error(plant, bits, False, seed=seed)
    return ([("two-point", round(two_point, 3)), ("delay (ns)", f"{delay * 1e9:.2f}")],
            [("low-pass", round(low_pass, 3)), ("delay (ns)", f"{delay_low * 1e9:.2f}")])


def mode_switch_rows(plant):
    """Largest carrier frequency change that a mode switch makes in a burst.

    A run that switches mode at bit 74 is compared with a run that stays in
    the first mode. Both share one MASH sequence, so the difference of their
    cycle-averaged frequencies holds the switch alone.
    """
    bits = random_bits(BURST_BITS)
    rows = []
    worst = 0.0
    for two_point, name in ((True, "two-point to low-pass"), (False, "low-pass to two-point")):
        loop, switched = burst_run(plant, bits, two_point, switch_bit=SWITCH_BIT)
        if loop.mode_request is not None or loop.highpass == two_point:
            raise RuntimeError(f"{name}: the mode did not change")
        _, steady = burst_run(plant, bits, two_point)
        _, f_switched = cycle_frequency(switched)
        _, f_steady = cycle_frequency(steady)
        difference = np.abs(f_switched - f_steady) / 2
        rows.append((f"{name} (kHz)", round(np.max(difference) / 1e3, 2)))
        worst = max(worst, np.max(difference))
    return rows


# ------------------------------------------------------------------------------
# Fractional spur
# ------------------------------------------------------------------------------

def phase_spectrum(phase, f_ref):
    """Single-tone level (dBc) of each bin of a carrier phase record.

    A flat-top window keeps a tone between bins within 0.1 dB, and a tone
    of phase amplitude beta reads 20 log(beta / 2), the level of each of its
    sidebands.
    """
    phase = np.asarray(phase, dtype=float)
    count = phase.size
    cycles = np.arange(count)
    trend = np.polyfit(cycles, phase, 1)
    phase = phase - np.polyval(trend, cycles)

    angle = 2 * np.pi * cycles / count
    window = (0.21557895 - 0.41663158 * np.cos(angle) + 0.277263158 * np.cos(2 * angle)
              - 0.083578947 * np.cos(3 * angle) + 0.006947368 * np.cos(4 * angle))
    spectrum = np.fft.rfft(phase * window)
    amplitude = 2 * np.abs(spectrum) / window.sum()
    frequency = np.fft.rfftfreq(count, 1 / f_ref)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / 2)
    return frequency, level


def largest_spur(frequency, level, band=SPUR_BAND_HZ):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside):
        raise ValueError("no spectrum bin inside the spur band")
    index = np.flatnonzero(inside)[np.argmax(level[inside])]
    return frequency[index], level[index]


def spur_rows(plant, seed=1, carriers=SPUR_CARRIERS):
    rows = []
    for carrier in carriers:
        loop = noisy_loop(plant, carrier, seed=seed, trim=matched_code(events.Model(plant)))
        record = loop.run(SPUR_CYCLES, record=True)
        _, phase = carrier_phase(record, loop.n_word / mash.ONE)
        frequency, level = phase_spectrum(phase, loop.model.f_ref)
        offset, worst = largest_spur(frequency, level)
        inside = (frequency >= SPUR_BAND_HZ[0]) & (frequency <= SPUR_BAND_HZ[1])
        label = f"{carrier / 1e6:g} MHz"
        rows += [(label, round(worst, 1)),
                 (f"{label} offset (kHz)", f"{offset / 1e3:.1f}"),
                 (f"{label} median bin (dBc)", f"{float(np.median(level[inside])):.1f}")]
    rows.append(("resolution (kHz)", f"{plant['f_ref'] / SPUR_CYCLES / 1e3:.3f}"))
    rows.append(("noise", "MASH through the charge tables with the plant's device noise, fixed seed"))
    return rows


# ------------------------------------------------------------------------------
# Step responses
# ------------------------------------------------------------------------------

def step_record(loop, before, after):
    """Responses against time from the step, less their means before it."""
    data = events.records(before + after)
    frequency = 2 * loop.carrier
    less_mash = data["t_err"] - data["known_phase"] / frequency
    count = len(before)
    return {"time": data["time"] - data["time"][count],
            "t_err": data["t_err"] - np.mean(data["t_err"][:count]),
            "t_err_less_mash": less_mash - np.mean(less_mash[:count]),
            "vtune": data["vtune"] - np.mean(data["vtune"][:count])}


def phase_step_response(plant, step_s=0.5e-9, carrier=CALIBRATION, cycles=STEP_CYCLES, seed=1, band=None):
    """Time error and vtune after the reference moves later by step_s, from lock.

    t_err_less_mash takes out the known MASH phase of each edge, as the loop
    bench does with its moduli. Every trace is taken less its mean over the
    cycles before the step. A given band skips the band search.
    """
    loop = locked_loop(plant, carrier, seed=seed, trim=matched_code(events.Model(plant)), band=band)
    before = loop.run(STEP_BEFORE_CYCLES - 1, record=True)
    before += loop.run(1, record=True, period=loop.model.period + step_s)
    after = loop.run(cycles, record=True)
    return step_record(loop, before, after)


def frequency_step_response(plant, words=3226, carrier=CALIBRATION, cycles=STEP_CYCLES, seed=1, band=None):
    """Time error and vtune after the channel word steps by words, from lock."""
    loop = locked_loop(plant, carrier, seed=seed, trim=matched_code(events.Model(plant)), band=band)
    before = loop.run(STEP_BEFORE_CYCLES, record=True)
    loop.n_frac += words
    loop.n_int += loop.n_frac >> mash.FRACTION_BITS
    loop.n_frac &= mash.FRACTION_MASK
    after = loop.run(cycles, record=True)
    return step_record(loop, before, after)


def settle_fraction(record, fraction=0.1, key="t_err_less_mash", average=16):
    """Time after which the averaged response stays within a fraction of its peak."""
    values = np.convolve(record[key], np.ones(average) / average, mode="valid")
    final = np.mean(values[-average:])
    deviation = np.abs(values - final)
    limit = fraction * np.max(deviation)
    outside = np.flatnonzero(deviation > limit)
    return record["time"][outside[-1] + average - 1] if outside.size else 0.0


def step_rows(plant):
    phase = phase_step_response(plant)
    frequency = frequency_step_response(plant)
    after = phase["time"] >= 0
    return ([("first time error (ps)", f"{1e12 * phase['t_err_less_mash'][after][0]:.1f}"),
             ("within 10 % (us)", f"{settle_fraction(phase) * 1e6:.2f}")],
            [("vtune step (mV)", f"{1e3 * np.mean(frequency['vtune'][-32:]):.3f}"),
             ("within 10 % (us)", f"{settle_fraction(frequency, key='vtune') * 1e6:.2f}")])


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def plain(rows):
    return [(label, float(value) if isinstance(value, np.floating) else value)
            for label, value in rows]


def time_rows(plant, seed=1):
    rows = collections.OrderedDict()
    rows["settle_us"] = settle_rows(plant, seed)
    rows["gain_mismatch_pct"] = trim_rows(plant)
    rows["mode_switch_khz"] = mode_switch_rows(plant)
    rows["gmsk_phase_error_deg"], rows["gmsk_phase_error_low_pass_deg"] = gmsk_rows(plant, seed)
    rows["fractional_spur_dbc"] = spur_rows(plant, seed)
    rows["phase_step_response"], rows["frequency_step_response"] = step_rows(plant)
    return collections.OrderedDict((name, plain(figures)) for name, figures in rows.items())


if __name__ == "__main__":
    if len(sys.argv) > 1:
        corner = plant_module.load_plant(sys.argv[1])
    else:
        corner = plant_module.typical_plant()
    started = time.process_time()
    for name, figures in time_rows(corner).items():
        for label, value in figures:
            print(f"{name:32s} {label:32s} {value}")
    print(f"cpu_s {time.process_time() - started:.1f}")
