#!/usr/bin/env python3
# ==============================================================================
# spur.py              reference spur of the loop in lock
# ==============================================================================

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
from ngspice_run import BenchError, corner, deck_head, run_deck, run_parallel, static_levels  # noqa: E402

# ------------------------------------------------------------------------------
# Spur constants
# ------------------------------------------------------------------------------

F_REF = loop.F_REF
T_REF = loop.T_REF
CHANNELS = {"fractional": 1747.5e6, "integer": 1755.0e6}   # carrier; the oscillator runs at twice
ICP_CODE = 4
SCAN_BANDS = (4, 8, 12)
LOCK_SPAN = (0.35, 0.85)
PREFIX_CYCLES = 36                # the pump's cascode biases settle over the first 20
PREFIX_READ = 16
WARM_CYCLES = 16                  # squarer bias and vtune ripple settle
SPUR_CYCLES = 64
TREND_DEGREE = 2
SAMPLES_PER_CYCLE = 1024
WORKERS = 2

# Largest time steps; the oscillator fit keeps the loop bench's 5 ps in
# both sets, so the halved run sees the same fitted oscillator. At slow the
# halved set moved the spur by 0.06 dB (fractional) and 0.00 dB (integer).
STEP_CAPS = {
    "full": {"spur": 50e-12, "align": 20e-12, "oscillator": 5e-12},
    "half": {"spur": 25e-12, "align": 10e-12, "oscillator": 5e-12},
}

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def window_samples(t, v, start, cycles, f_ref=F_REF, per_cycle=SAMPLES_PER_CYCLE):
    """v on a uniform grid over exactly cycles periods from start, end excluded."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("time and value arrays must match and hold two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a value that is not finite")
    if cycles < 1 or int(cycles) != cycles:
        raise ValueError(f"the window needs a whole number of cycles, not {cycles}")
    stop = start + cycles / f_ref
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")
    grid = start + np.arange(int(cycles) * per_cycle) / (per_cycle * f_ref)
    return grid, np.interp(grid, t, v)


def reference_component(t, v, start, cycles, f_ref=F_REF, degree=TREND_DEGREE):
    """Amplitude of v at f_ref over a whole number of cycles, with its polynomial trend removed.

    The spectrum is taken over exactly cycles periods, so f_ref falls on
    bin cycles and a periodic ripple leaks into no other bin.
    """
    grid, samples = window_samples(t, v, start, cycles, f_ref)
    x = (grid - grid[0]) * f_ref / cycles
    samples = samples - np.polyval(np.polyfit(x, samples, degree), x)
    spectrum = np.fft.rfft(samples)
    return 2 * abs(spectrum[int(cycles)]) / samples.size


def spur_dbc(kvco, amplitude, f_ref=F_REF):
    """Reference sideband of narrow-band FM, beta/2 with beta = Kvco V / f_ref."""
    for name, value in (("Kvco", kvco), ("vtune amplitude", amplitude), ("f_ref", f_ref)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive and finite, not {value}")
    return 20 * np.log10(kvco * amplitude / (2 * f_ref))


def worst_spur(spurs):
    """The channel with the largest spur, and that spur."""
    if not spurs:
        raise ValueError("no channel's spur to compare")
    for name, value in spurs.items():
        if not np.isfinite(value):
            raise ValueError(f"spur of {name} is not finite")
    name = max(spurs, key=spurs.get)
    return name, spurs[name]


def cycle_charges(t, current, up, dn, ref_edges, vdd, step=1e-12):
    """Pump charge of each reference cycle and the PFD's pulse widths, one row a cycle.

    A cycle is the reference period centred on its edge. Its idle current is
    the mean over the half cycle farthest from the edge, and the pulse
    charge is the rest above that idle current within a quarter period of
    the edge. Columns: net charge, idle current, pulse charge, time up is
    high, time dn is high.
    """
    t = np.asarray(t, dtype=float)
    rows = []
    for edge in np.asarray(ref_edges, dtype=float):
        if edge - T_REF / 2 < t[0] or edge + T_REF / 2 > t[-1]:
            raise ValueError(f"the cycle of the edge at {edge * 1e9:.2f} ns lies outside the run")
        grid = edge - T_REF / 2 + (np.arange(int(round(T_REF / step))) + 0.5) * step
        i = np.interp(grid, t, current)
        near = np.abs(grid - edge) < T_REF / 4
        idle = i[~near].mean()
        up_high = near & (np.interp(grid, t, up) > vdd / 2)
        dn_high = near & (np.interp(grid, t, dn) > vdd / 2)
        rows.append((i.sum() * step, idle, (i[near] - idle).sum() * step,
                     up_high.sum() * step, dn_high.sum() * step))
    if not rows:
        raise ValueError("no reference cycle to read")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise ValueError("pump charges hold a value that is not finite")
    return rows


def pulse_parts(pulse, up_time, dn_time, i_up, i_dn):
    """The pulse charge split into the lock offset, up/dn mismatch and the rest.

    The offset part is the longer output's current over its extra time, the
    mismatch part is the difference of the two DC currents over the time
    both are high, and the rest (switch injection, charge sharing and the
    switches' finite edges) is what the DC currents over the PFD's pulse
    widths do not explain.
    """
    for name, value in (("up current", i_up), ("dn current", i_dn)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive, not {value}")
    if min(up_time, dn_time) < 0:
        raise ValueError("a pulse width is negative")
    extra = up_time - dn_time
    offset = i_up * extra if extra > 0 else i_dn * extra
    mismatch = (i_up - i_dn) * min(up_time, dn_time)
    return {"offset": offset, "mismatch": mismatch, "injection": pulse - offset - mismatch}


def lock_estimate(errors, charges, i_up, i_dn):
    """Mean time error at which the pump's net charge a cycle is zero.

    Each cycle's own error less its charge over the pump current of the
    side that conducts, so the loop's drift through the cycles drops out.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size == 0:
        raise ValueError("one charge is needed for every time error")
    if i_up <= 0 or i_dn <= 0:
        raise ValueError("pump currents must be positive")
    slope = np.where(errors < 0, i_dn, i_up)
    return float(np.mean(errors - charges / slope))


# ------------------------------------------------------------------------------
# Block benches at the corner
# ------------------------------------------------------------------------------

def scan_bench(setup, band):
    """Oscillator frequency at vtune and vmod of 0.6 V, one band."""
    step = setup["caps"]["oscillator"]
    text = deck_head(setup, f"oscillator band {band} at 0.6 V")
    text += static_levels(setup["vdd"])
    text += f"""
vtsrc vtune 0 0.6
{loop.oscillator_with_loads(band)}.ic v(tank_p)=0.62 v(tank_n)=0.58 v(xdiv2.master_p)=1.2 v(xdiv2.master_n)=0.8
.tran {step:.4g} 9n 3n {step:.4g}
.control
run
wrdata point.txt v(tank_p)-v(tank_n)
.endc
.end
"""
    folder, cpu, _ = run_deck(setup, f"scan_b{band:02d}", text)
    t, v = measure.read_wrdata(os.path.join(folder, "point.txt"))
    return measure.frequency(t, v), cpu


def alignment_bench(setup):
    """Delays of clk_ref after the reference sine and of clk_div after the model's crossing.

    The PFD carries the same window load as in the spur runs, and the
    model's boundary is held, so it crosses once, at a known time.
    """
    vdd = setup["vdd"]
    models = os.path.join(ROOT, "benches", "models")
    frequency, crossing = 27 * F_REF, 6.5 * T_REF
    text = deck_head(setup, "reference and divider edge alignment", loop.LOOP_CELLS)
    text += f"""
vref ref_src 0 sin(0.6 0.3 {F_REF})
rref ref_src ref_in 50
xsq ref_in clk_ref vdd 0 ref_squarer
{static_levels(vdd)}xpfd clk_ref clk_div one up dn vdd 0 pfd
.include {os.path.join(models, 'pfd_window_load.spice')}
xwindow clk_ref clk_div up dn one vdd 0 pfd_window_load
.include {os.path.join(models, 'vco_divider_model.spice')}
vtune vtune 0 0.6
vmod vmod 0 0.6
vboundary boundary 0 {loop.BOUNDARY_START}
vhighpass highpass 0 0
xosc vtune vmod boundary highpass clk_div_model update vdd 0 vco_divider_model
+ f0={frequency} k1=0 kmod=0 phase0={loop.BOUNDARY_START - frequency * crossing}
xdivbuf clk_div clk_div_model vdd 0 sg13g2_buf_1
.tran 5p {12 * T_REF} 0 {setup['caps']['align']:.4g}
.control
run
wrdata align.txt v(clk_ref) v(clk_div)
.endc
.end
"""
    folder, cpu, _ = run_deck(setup, "align", text)
    t, v = measure.read_wrdata(os.path.join(folder, "align.txt"))

    # the squarer's self-bias settles over about ten cycles, so read it late
    ref_edges = measure.crossing_times(t, v[:, 0], vdd / 2)
    if ref_edges.size < 11:
        raise BenchError(f"alignment run gave {ref_edges.size} reference edges, 11 needed")
    div_edges = measure.crossing_times(t, v[:, 1], vdd / 2)
    if div_edges.size != 1:
        raise BenchError(f"alignment run gave {div_edges.size} divider edges, 1 expected")
    return np.median(ref_edges[-3:] % T_REF), div_edges[0] - crossing, cpu


def choose_band(scan, target):
    """Band whose 0.6 V frequency lies nearest the target, from a scan of a few bands."""
    bands = np.array(sorted(scan))
    frequencies = np.array([scan[band] for band in bands])
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("the oscillator's frequency does not rise with the band code")
    step = np.polyfit(bands, frequencies, 1)[0]
    nearest = bands[np.argmin(np.abs(frequencies - target))]
    band = int(round(nearest + (target - scan[nearest]) / step))
    if not 0 <= band <= 15:
        raise BenchError(f"no band reaches {target / 1e6:.1f} MHz (band {band} needed)")
    return band


def lock_voltage(fit, target):
    """vtune at which the fitted oscillator runs at target, inside the fitted span."""
    roots = np.roots([fit["k3"], fit["k2"], fit["k1"], fit["f0"] - target]) + 0.6
    real = roots[np.abs(roots.imag) < 1e-9].real
    inside = real[(real >= 0.3) & (real <= 0.9)]
    if inside.size != 1:
        raise BenchError(f"{inside.size} lock voltages for {target / 1e6:.2f} MHz within 0.3 to 0.9 V")
    return float(inside[0])


def kvco_at(fit, vtune):
    x = vtune - 0.6
    return fit["k1"] + 2 * fit["k2"] * x + 3 * fit["k3"] * x ** 2


def fitted_channels(setup, scan):
    """The band, fit, lock voltage and Kvco of each channel.

    A channel whose lock voltage falls outside the span the logic accepts
    moves one band and is fitted again.
    """
    fits, cpu, chosen = {}, 0.0, {}
    for name, carrier in CHANNELS.items():
        target = 2 * carrier
        band = choose_band(scan, target)
        for _ in range(3):
            if band not in fits:
                points, frequencies, seconds = loop.oscillator_bench(setup, band, f"osc_fit_b{band:02d}")
                fits[band] = loop.fit_oscillator(points, frequencies)
                cpu += seconds
            fit = fits[band]
            vlock = lock_voltage(fit, target)
            if LOCK_SPAN[0] <= vlock <= LOCK_SPAN[1]:
                break
            band += 1 if vlock > LOCK_SPAN[1] else -1
        else:
            raise BenchError(f"{name} channel finds no band with its lock voltage in {LOCK_SPAN}")
        chosen[name] = {"band": band, "fit": fit}
    return chosen, cpu


def pump_bench(setup, vlocks):
    """Pump output current at each lock voltage: idle, disabled, up and dn held."""
    parameters = dict(loop.bits("icp", ICP_CODE, 3), vlock0=vlocks[0], vlock1=vlocks[1])
    text = (deck_head(setup, "pump currents at the lock voltages", loop.LOOP_CELLS)
            + loop.parameter_lines(parameters)
            + f".include {os.path.join(ROOT, 'benches', 'spur_pump.sp')}\n.end\n")
    folder, cpu, _ = run_deck(setup, "pump_dc", text)
    rows = []
    for line in open(os.path.join(folder, "pump_dc.log")):
        if line.startswith("pump "):
            try:
                rows.append([float(word) for word in line.split()[1:]])
            except ValueError:
                raise BenchError(f"pump_dc: garbled line {line.strip()!r}")
    if len(rows) != 8 or any(len(row) != 5 for row in rows):
        raise BenchError(f"pump_dc gave {len(rows)} operating points, 8 expected")
    currents = []
    for index in range(2):
        idle, off, up, dn = (row[4] for row in rows[4 * index:4 * index + 4])
        currents.append({"idle": idle, "leakage": off, "bleed": idle - off, "up": up - idle, "dn": idle - dn})
        if currents[-1]["up"] <= 0 or currents[-1]["dn"] <= 0:
            raise BenchError(f"pump at {vlocks[index]:.3f} V gives no up or dn current")
    return currents, cpu


# ------------------------------------------------------------------------------
# Loop runs
# ------------------------------------------------------------------------------

def spur_deck(setup, channel, plan, prefix):
    """The loop in lock at one channel (spur.sp)."""
    fit = channel["fit"]
    frequency = channel["n_mean"] * F_REF
    first_crossing = ((plan["ref_delay"] - plan["div_delay"] + channel["error"]) % T_REF + T_REF
                      + channel["mash_start"] / frequency)
    cycles = PREFIX_CYCLES if prefix else WARM_CYCLES + SPUR_CYCLES
    t_enable = first_crossing + plan["div_delay"] - T_REF / 2
    parameters = loop.front_parameters(loop.TRIM_NOMINAL, ICP_CODE, 0.0, with_dac=0)
    parameters.update(modulus_high=1.0, divider_model=1, code_live=0, **loop.bits("code", 0, 9),
                      t_reset=loop.T_RESET, f0=fit["f0"], k1=fit["k1"], k2=fit["k2"], k3=fit["k3"],
                      kmod=fit["kmod"], phase0=loop.BOUNDARY_START - frequency * first_crossing,
                      cvar=plan["varactor"], vlock=channel["vlock"], t_enable=t_enable, prefix=int(prefix),
                      vcas=0.0 if prefix else channel["vcas"], pcas=0.0 if prefix else channel["pcas"],
                      t_end=first_crossing + (cycles + 1.5) * T_REF, t_cap=setup["caps"]["spur"])
    title = f"spur {'prefix' if prefix else 'run'}, {channel['name']} channel"
    return loop.filled(setup, title, "spur.sp", parameters)


def run_channel(setup, channel, plan, prefix):
    name = f"{channel['name']}_{'prefix' if prefix else 'run'}"
    folder = os.path.join(setup["dir"], name)
    os.makedirs(folder, exist_ok=True)
    loop.compile_logic(folder, channel["logic"])
    folder, cpu, _ = run_deck(setup, name, spur_deck(setup, channel, plan, prefix))
    return folder, cpu


def read_run(folder, vdd, div_delay, channel):
    """Reference edges after the first divider edge, with time errors less the MASH phase.

    The MASH phase runs from the snapshot's phase of the first divider edge,
    so the errors read against the mean edge as the run was placed.
    """
    ref_edges, div_edges, t, vtune = loop.settle_edges(folder, vdd, div_delay)
    first = div_edges[0]
    ref_edges = ref_edges[ref_edges > first - T_REF / 2]
    pump_t, pump = measure.read_wrdata(os.path.join(folder, "pump.txt"))
    ref_edges = ref_edges[ref_edges + T_REF / 2 < min(t[-1], pump_t[-1])]
    errors = measure.pfd_time_errors(ref_edges, div_edges)
    paired = np.array([div_edges[np.argmin(np.abs(div_edges - edge))] for edge in ref_edges])
    _, moduli, index = loop.edges_with_records(folder, paired)
    if index[0] != 0 or np.any(np.diff(index) != 1):
        raise BenchError(f"{folder}: divider edges do not pair from the first edge after the preroll")
    phase = channel["mash_start"] + np.concatenate(([0.0], np.cumsum(moduli[:-1] - channel["n_mean"])))
    less_mash = errors - phase / (channel["n_mean"] * F_REF)
    return {"ref": ref_edges, "errors": errors, "less_mash": less_mash, "t": t, "vtune": vtune,
            "pump_t": pump_t, "pump": pump}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    setup = corner()
    half = "--half-step" in sys.argv[1:]
    setup["caps"] = STEP_CAPS["half" if half else "full"]
    vdd = setup["vdd"]
    cpu = {}

    # band scan, alignment and the filter's varactor, side by side
    jobs = {f"scan{band}": (scan_bench, (setup, band)) for band in SCAN_BANDS}
    jobs["align"] = (alignment_bench, (setup,))
    jobs["filter"] = (loop.filter_bench, (setup,))
    blocks = run_parallel(jobs, WORKERS)
    scan = {}
    for band in SCAN_BANDS:
        scan[band], cpu[f"scan_b{band:02d}"] = blocks[f"scan{band}"]
    ref_delay, div_delay, cpu["align"] = blocks["align"]
    filter_values, cpu["filter"] = blocks["filter"]
    print("# band scan at 0.6 V: " + ", ".join(f"band {band} {scan[band] / 1e6:.1f} MHz" for band in SCAN_BANDS))

    # oscillator fit at each channel's band
    chosen, cpu["osc_fit"] = fitted_channels(setup, scan)
    channels = {}
    for name, carrier in CHANNELS.items():
        n_int, n_frac = loop.channel_word(2 * carrier / F_REF)
        n_mean = n_int + n_frac / loop.STEPS
        fit = chosen[name]["fit"]
        vlock = lock_voltage(fit, n_mean * F_REF)
        logic = dict(N_A_INT=n_int, N_A_FRAC=n_frac, N_B_INT=n_int, N_B_FRAC=n_frac, WORD_A=0, WORD_B=0,
                     PREROLL=loop.PREROLL, BOUNDARY_START=loop.BOUNDARY_START, DAC_DELAY=0)
        start = loop.mash_start(os.path.join(setup["dir"], f"{name}_snapshot"), logic)
        channels[name] = {"name": name, "band": chosen[name]["band"], "fit": fit, "n_mean": n_mean,
                          "vlock": vlock, "kvco": kvco_at(fit, vlock), "logic": logic, "mash_start": start}
        print(f"# {name} channel: carrier {carrier / 1e6:.1f} MHz, N = {n_int} + {n_frac}/2^20, band "
              f"{chosen[name]['band']}, lock at {vlock:.4f} V, Kvco {channels[name]['kvco'] / 1e6:.2f} MHz/V "
              f"(fit error {fit['fit_error_hz'] / 1e6:.3f} MHz)")

    # pump currents at the lock voltages, and the first guess of the lock point
    names = list(CHANNELS)
    currents, cpu["pump_dc"] = pump_bench(setup, [channels[name]["vlock"] for name in names])
    for name, current in zip(names, currents):
        channel = channels[name]
        channel["currents"] = current
        side = current["dn"] if current["idle"] > 0 else current["up"]
        channel["error"] = -current["idle"] * T_REF / side
        print(f"# {name} pump at {channel['vlock']:.4f} V: up {current['up'] * 1e6:.2f} uA, "
              f"dn {current['dn'] * 1e6:.2f} uA, idle {current['idle'] * 1e9:+.2f} nA (bleed "
              f"{current['bleed'] * 1e9:+.2f}, disabled {current['leakage'] * 1e9:+.3f}), "
              f"lock point guessed at {channel['error'] * 1e12:.0f} ps")

    # Prefix runs find the lock point and the pump's cascode biases.
    plan = {"ref_delay": ref_delay, "div_delay": div_delay, "varactor": filter_values["varactor"]}
    results = run_parallel({name: (run_channel, (setup, channels[name], plan, True)) for name in names}, WORKERS)
    for name in names:
        channel = channels[name]
        folder, cpu[f"{name}_prefix"] = results[name]
        run = read_run(folder, vdd, div_delay, channel)
        if run["ref"].size < PREFIX_CYCLES:
            raise BenchError(f"{name} prefix holds {run['ref'].size} reference cycles, {PREFIX_CYCLES} needed")
        read = slice(PREFIX_CYCLES - PREFIX_READ, PREFIX_CYCLES)
        rows = cycle_charges(run["pump_t"], run["pump"][:, 0], run["pump"][:, 1], run["pump"][:, 2],
                             run["ref"][read], vdd)
        current = channel["currents"]
        guess = channel["error"]
        raw = run["errors"][read]
        moved = lock_estimate(raw, rows[:, 0], current["up"], current["dn"]) - raw.mean()
        channel["error"] = float(np.mean(run["less_mash"][read])) + moved
        last = run["pump_t"] >= run["pump_t"][-1] - T_REF
        channel["vcas"] = float(np.mean(run["pump"][last, 3]))
        channel["pcas"] = float(np.mean(run["pump"][last, 4]))
        print(f"# {name} prefix: placed at {guess * 1e12:.0f} ps, read {np.mean(run['less_mash'][read]) * 1e12:.1f} ps "
              f"less the MASH phase with {rows[:, 0].mean() * 1e15:+.2f} fC a cycle, lock point "
              f"{channel['error'] * 1e12:.1f} ps")

    # runs in lock, side by side
    results = run_parallel({name: (run_channel, (setup, channels[name], plan, False)) for name in names}, WORKERS)
    spurs = {}
    for name in names:
        channel = channels[name]
        folder, cpu[f"{name}_run"] = results[name]
        run = read_run(folder, vdd, div_delay, channel)
        if run["ref"].size < WARM_CYCLES + SPUR_CYCLES:
            raise BenchError(f"{name} run holds {run['ref'].size} reference cycles, "
                             f"{WARM_CYCLES + SPUR_CYCLES} needed")
        read = slice(WARM_CYCLES, WARM_CYCLES + SPUR_CYCLES)
        start = run["ref"][WARM_CYCLES] - T_REF / 2
        amplitude = reference_component(run["t"], run["vtune"], start, SPUR_CYCLES)
        current = reference_component(run["pump_t"], run["pump"][:, 0], start, SPUR_CYCLES, degree=0)
        spurs[name] = spur_dbc(channel["kvco"], amplitude)
        rows = cycle_charges(run["pump_t"], run["pump"][:, 0], run["pump"][:, 1], run["pump"][:, 2],
                             run["ref"][read], vdd)
        net, idle, pulse, up_time, dn_time = rows.mean(axis=0)
        dc = channel["currents"]
        parts = pulse_parts(pulse, up_time, dn_time, dc["up"], dc["dn"])
        impedance = amplitude / current

        def alone(charge):
            # a narrow pulse of this charge each cycle, through the run's own filter
            value = channel["kvco"] * impedance * abs(charge)
            return f"{20 * np.log10(value):.1f} dBc" if value > 0 else "none"

        less_mash = run["less_mash"][read]
        print(f"# {name} run: {SPUR_CYCLES} cycles from {start * 1e6:.4f} us, time error less the MASH phase "
              f"{less_mash.mean() * 1e12:.1f} ps (placed at {channel['error'] * 1e12:.1f}), drift "
              f"{measure.lock_drift(less_mash) * 1e12:.2f} ps, net charge {net * 1e15:+.3f} fC a cycle")
        print(f"# {name} run: vtune {amplitude * 1e6:.3f} uV at f_ref, pump current {current * 1e6:.3f} uA "
              f"at f_ref, so {impedance:.2f} ohm from pump to vtune; Kvco {channel['kvco'] / 1e6:.2f} MHz/V")
        print(f"# {name} pulses: up {up_time * 1e12:.1f} ps, dn {dn_time * 1e12:.1f} ps, charge "
              f"{pulse * 1e15:+.3f} fC a cycle ({alone(pulse)}): lock offset {parts['offset'] * 1e15:+.3f} fC, "
              f"up/dn mismatch {parts['mismatch'] * 1e15:+.3f} fC ({alone(parts['mismatch'])}), switch "
              f"injection and edges {parts['injection'] * 1e15:+.3f} fC ({alone(parts['injection'])})")
        print(f"# {name} idle current {idle * 1e9:+.1f} nA, {idle * T_REF * 1e15:+.3f} fC a cycle, which the "
              f"lock offset cancels: bleed {dc['bleed'] * T_REF * 1e15:+.3f} fC ({alone(dc['bleed'] * T_REF)}), "
              f"leakage {dc['leakage'] * T_REF * 1e15:+.4f} fC ({alone(dc['leakage'] * T_REF)}), both from the "
              f"pump's operating points at the lock voltage")
        print(f"spur_{name}_dbc = {spurs[name]:.2f}")
        print(f"pulse_charge_{name}_fc = {pulse * 1e15:.3f}")

    worst, value = worst_spur(spurs)
    print(f"# the {worst} channel sets the spur")
    print(f"reference_spur_dbc = {value:.2f}")
    for name, seconds in cpu.items():
        print(f"# cpu {name} {seconds:.0f} s")
    print(f"# cpu total {sum(cpu.values()) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
