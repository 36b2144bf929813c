#!/usr/bin/env python3
# ==============================================================================
# loop.py              closed-loop settling and cycle runs
# ==============================================================================

import json
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from ngspice_run import (BenchError, corner, deck_head, level, run_deck, run_parallel, static_levels,  # noqa: E402
                         trtol_override)
from model_bench import MODULUS_LATENCY, dac_delay_for, dac_step_bench, filter_bench  # noqa: E402
import lead_trim  # noqa: E402

# ------------------------------------------------------------------------------
# Loop constants
# ------------------------------------------------------------------------------

F_REF = 130e6
T_REF = 1 / F_REF
STEPS = 2 ** 20
PRESET_BAND = 8
WORD_STEP = 1092                  # 135.4 kHz at the oscillator, the GMSK peak
CHANNEL_STEP = 3226               # 400 kHz at the oscillator, one carrier channel
# The channel steps down, so the time error it gives meets the phase step's
# positive tail and the run settles sooner.
CHANNELS = -3                     # channel step of the settling run
PHASE_STEP = 0.5e-9
CYCLE_OFFSET = 200e-12              # from the PFD time error in lock
DAC_LSB_STEPS = 8                 # one DAC code is eight divider steps
TRIM_NOMINAL = 42

T_RESET = 1e-9                    # datapath reset released, preroll follows
T_RELEASE = 0.05e-6               # preset and pump hold
SETTLE_LONGEST = 640              # reference cycles of the settling run at most
SWITCH_EARLIEST = 96              # cycles after release before the channel step
SWITCH_SHARE = 0.15               # phase error left at the channel step, of the phase step
END_AFTER_SWITCH = 64             # cycles after the channel step at least
DRIFT_BUDGET = 10e-12             # model drift left at the run's end, half the lock limit
T_STEP = 0.1e-6                   # two-point, low-pass and reference runs
STEP_SAMPLED = 2                  # cycles from the step input to the datapath's first sample of it
LOCK_SPAN = (0.35, 0.90)          # vtune that band search leaves, for the lowest loop gain
PEAK_MARGIN = 0.3e-6              # step runs end this long after the low-pass peak at the lowest gain
TIMING_SHARE = 0.05               # timing term of the two-point difference left at the end, of its peak
STEP_MODEL_CYCLES = 520           # model step runs, about 4 us
OFFSETS = (-1150e-12, -750e-12, -350e-12)   # clk_div from clk_ref, about the bleed's lock point
OFFSET_CYCLES = 64                # bias and steer settle over the first 27 at fast
OFFSET_READ = 24
TREND_CYCLES = 64                 # settled cycles read for the time error's rms
AVERAGE_CYCLES = 8                # vtune averaging for the residual
PREROLL = 300                     # datapath cycles before clk_div takes over
BOUNDARY_START = 64               # first divider edge, in oscillator cycles
BOUNDARY_BITS = 17
CYCLE_WINDOW = (14e-9, 88e-9)     # first to tenth divider edge of the cycle run, about

# Largest time steps. The half set serves the convergence record. The
# oscillator fit and the cycle run share one step, because the trapezoidal
# rule runs the LC tank slow by about (wh)^2/12 and the fit must carry it.
# The offset runs' zero of net charge moves by 17 ps from a 50 to a 25 ps
# cap and by 2 ps from 25 to 12.5 ps (failure note 4.43), and the step
# runs must resolve some 30 uV of vtune between two runs, so both run
# finer than the settling run.
STEP_CAPS = {
    "full": {"settle": 100e-12, "step": 50e-12, "offset": 25e-12, "oscillator": 5e-12, "align": 20e-12},
    "half": {"settle": 50e-12, "step": 25e-12, "offset": 12.5e-12, "oscillator": 2.5e-12, "align": 10e-12},
}
NOMINAL_BAND_STEP = 33e6          # oscillator, between band centres
# kit cells of the loop decks, beside sg13g2_buf_1
LOOP_CELLS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_dlygate4sd3_1", "sg13g2_dfrbp_1"]
# The settling run and the cycle run are the bench's serial paths; each step
# run takes about half their CPU time, so on a busy machine the step runs yield.
SIDE_NICE = 5

# ------------------------------------------------------------------------------
# Block benches at the corner
# ------------------------------------------------------------------------------

def oscillator_with_loads(band):
    """Oscillator, coil and the first divider cells as tank loads, vmod behind 10 kOhm.

    The first 2/3 cell hangs on the tank through the chain's own input
    coupling, so the fitted oscillator sees the load of the cycle run.
    """
    bands = " ".join(level((band >> bit) & 1) for bit in range(4))
    return f"""vmsrc vmsrc 0 0.6
xrmod vmsrc vmod 0 rppd w=0.5u l=19.4u
xvco tank_p tank_n vtune vmod {bands} vdd 0 vco
xcoil tank_p tank_n 0 coil
xrbt vdd ck_bias 0 rppd w=0.5u l=18.5u
xrbb ck_bias 0 0 rppd w=0.5u l=27.7u
xccp tank_p ck_p cap_cmim w=13u l=13u
xccn tank_n ck_n cap_cmim w=13u l=13u
xrcp ck_bias ck_p 0 rppd w=0.5u l=19u
xrcn ck_bias ck_n 0 rppd w=0.5u l=19u
xfirst ck_p ck_n one zero zero zero f_out_p f_out_n f_mod_p f_mod_n vdd 0 div23_cml
xdiv2 tank_p tank_n d2_p d2_n vdd 0 div2_cml
xwf1 f_out_p 0 cparasitic c=10f
xwf2 f_out_n 0 cparasitic c=10f
xwf3 f_mod_p 0 cparasitic c=10f
xwf4 f_mod_n 0 cparasitic c=10f
xwd1 d2_p 0 cparasitic c=10f
xwd2 d2_n 0 cparasitic c=10f
"""


def oscillator_bench(setup, band=PRESET_BAND, name="osc_fit"):
    """Oscillator frequency against vtune and vmod at the preset band.

    vtune is driven directly, so the varactors' lift of vtune during the
    build-up cannot enter the reading. The step is the cycle run's own.
    """
    vdd = setup["vdd"]
    step = setup["caps"]["oscillator"]
    points = [(round(0.3 + 0.1 * k, 2), 0.6) for k in range(7)] + [(0.6, 0.4), (0.6, 0.8)]
    text = deck_head(setup, "oscillator at the preset band")
    text += static_levels(vdd)
    text += f"""
vtsrc vtune 0 0.6
{oscillator_with_loads(band)}.ic v(tank_p)=0.62 v(tank_n)=0.58 v(xdiv2.master_p)=1.2 v(xdiv2.master_n)=0.8
.control
"""
    for index, (vtune, vmod) in enumerate(points):
        text += (f"alter vtsrc dc={vtune}\nalter vmsrc dc={vmod}\n"
                 f"tran {step:.4g} 9n 3n {step:.4g}\n"
                 f"wrdata point{index}.txt v(tank_p)-v(tank_n)\n"
                 f"destroy all\n")
    text += ".endc\n.end\n"
    folder, cpu, _ = run_deck(setup, name, text)
    frequencies = []
    for index in range(len(points)):
        t, v = measure.read_wrdata(os.path.join(folder, f"point{index}.txt"))
        frequencies.append(measure.frequency(t, v))
    return points, np.array(frequencies), cpu


def build_up_bench(setup, vlock, window, name="build_up"):
    """The oscillator started from rest with vtune behind the filter's R3 and C3, as in the cycle run.

    The varactors lift vtune as the oscillation builds up, and their AC-coupled
    gates settle over some 40 ns, so the frequency over the cycle run's
    window differs from that of a driven, settled vtune by about 2 MHz at
    typ. vtune starts 50 mV low, near the lift at typ, and the reading is
    the mean frequency and mean vtune over the window, with the lift for
    the cycle run's start.
    """
    vdd = setup["vdd"]
    step = setup["caps"]["oscillator"]
    text = deck_head(setup, "oscillator build-up behind the loop filter's vtune network")
    text += static_levels(vdd)
    text += f"""
vtsrc vcp 0 {vlock}
xr3 vcp vtune 0 rppd w=1u l=161.3u
xc3 vtune 0 cap_cmim w=14.1u l=14.1u
xwvtn vtune 0 cparasitic c=30f
{oscillator_with_loads(PRESET_BAND)}.ic v(tank_p)=0.62 v(tank_n)=0.58 v(xdiv2.master_p)=1.2 v(xdiv2.master_n)=0.8 v(vtune)={vlock - 0.05}
.tran {step:.4g} {window[1] + 1e-9} 0 {step:.4g}
.control
run
wrdata build_up.txt v(tank_p)-v(tank_n) v(vtune) v(vcp)
.endc
.end
"""
    folder, cpu, _ = run_deck(setup, name, text)
    t, v = measure.read_wrdata(os.path.join(folder, "build_up.txt"))
    if t[-1] < window[1]:
        raise BenchError(f"{name} ends at {t[-1] * 1e9:.1f} ns, before its window closes")
    inside = (t >= window[0]) & (t <= window[1])
    frequency = measure.frequency(t[inside], v[inside, 0])
    vtune = measure.charge(t[inside], v[inside, 1]) / (t[inside][-1] - t[inside][0])
    return frequency, vtune, (t, v[:, 1], v[:, 2]), cpu


def fit_oscillator(points, frequencies):
    """Cubic in vtune about 0.6 V, linear in vmod."""
    vtune = np.array([p[0] for p in points[:7]])
    coefficients = np.polyfit(vtune - 0.6, frequencies[:7], 3)
    k3, k2, k1, f0 = coefficients
    kmod = (frequencies[8] - frequencies[7]) / (points[8][1] - points[7][1])
    residual = frequencies[:7] - np.polyval(coefficients, vtune - 0.6)
    if k1 <= 0:
        raise BenchError("oscillator frequency falls with vtune")
    if kmod == 0:
        raise BenchError("modulation varactor has no gain")
    return {"f0": f0, "k1": k1, "k2": k2, "k3": k3, "kmod": kmod,
            "fit_error_hz": float(np.max(np.abs(residual)))}


def dac_bench(setup):
    """DAC output at codes +-128 for trims 0, 42 and 127, and at code zero."""
    vdd = setup["vdd"]
    text = deck_head(setup, "dac gain against trim")
    for bit in range(9):
        text += f"vc{bit} c{bit}_src 0 0\nxc{bit} c{bit} c{bit}_src vdd 0 sg13g2_buf_1\n"
    for bit in range(7):
        text += f"vt{bit} t{bit}_src 0 0\nxt{bit} t{bit} t{bit}_src vdd 0 sg13g2_buf_1\n"
    text += static_levels(vdd)
    text += ("xdac " + " ".join(f"c{bit}" for bit in range(9)) + " "
             + " ".join(f"t{bit}" for bit in range(7)) + " one vmod vdd 0 dac\n"
             "xcv vmod 0 cap_cmim w=4.5u l=4.5u\n.control\n")
    cases = []
    for trim in (0, TRIM_NOMINAL, 127):
        for code in (128, -128, 0):
            cases.append((trim, code))
    for trim, code in cases:
        bits = code & 0x1FF
        for bit in range(9):
            text += f"alter vc{bit} dc={vdd * ((bits >> bit) & 1)}\n"
        for bit in range(7):
            text += f"alter vt{bit} dc={vdd * ((trim >> bit) & 1)}\n"
        text += f"op\necho \"dac {trim} {code} $&v(vmod)\"\ndestroy all\n"
    text += ".endc\n.end\n"
    folder, cpu, _ = run_deck(setup, "dac_fit", text)
    found = {}
    for line in open(os.path.join(folder, "dac_fit.log")):
        match = re.match(r"dac (\d+) (-?\d+) (\S+)", line)
        if match:
            found[(int(match.group(1)), int(match.group(2)))] = float(match.group(3))
    if len(found) != len(cases):
        raise BenchError(f"dac bench gave {len(found)} of {len(cases)} points")
    lsb = {trim: (found[(trim, 128)] - found[(trim, -128)]) / 256 for trim in (0, TRIM_NOMINAL, 127)}
    return lsb, found[(TRIM_NOMINAL, 0)], cpu


def lead_code(setup):
    """The window's trim code as the logic's calibration sets it at this corner."""
    text = deck_head(setup, "lead delay calibration") + static_levels(setup["vdd"])
    text += lead_trim.calibration_deck(setup["vdd"])
    folder, cpu, _ = run_deck(setup, "lead_cal", text)
    try:
        code = lead_trim.check_log(os.path.join(folder, "ring_trials.txt"))
    except (OSError, ValueError) as error:
        raise BenchError(f"lead delay calibration: {error}") from error
    return code, cpu


def alignment_bench(setup):
    """Delays of clk_ref after the reference sine and of clk_div after the model's crossing.

    clk_ref carries the PFD and its window detector, held. The model's
    boundary is held, so it crosses once, at a known time. The squarer's
    input bias over its last cycle is returned against the sine's phase,
    in cycles, for the cycle run's initial condition.
    """
    vdd = setup["vdd"]
    model = os.path.join(ROOT, "benches/models/vco_divider_model.spice")
    frequency, crossing = 27 * F_REF, 6.5 * T_REF
    code, cal_cpu = lead_code(setup)
    trims = " ".join(level(bit) for bit in lead_trim.code_bits(code))
    text = deck_head(setup, "reference and divider edge alignment")
    text += f"""
vref ref_src 0 sin(0.6 0.3 {F_REF})
rref ref_src ref_in 50
xsq ref_in clk_ref vdd 0 ref_squarer
{static_levels(vdd)}xpfd clk_ref clk_div zero up dn vdd 0 pfd
xwindow clk_ref clk_div up dn zero lead in_window {trims} zero cal_clk vdd 0 pfd_window
.include {model}
vtune vtune 0 0.6
vmod vmod 0 0.6
vboundary boundary 0 {BOUNDARY_START}
vhighpass highpass 0 0
xosc vtune vmod boundary highpass clk_div_model update vdd 0 vco_divider_model
+ f0={frequency} k1=0 kmod=0 phase0={BOUNDARY_START - frequency * crossing}
xdivbuf clk_div clk_div_model vdd 0 sg13g2_buf_1
xload clk_div_load clk_div vdd 0 sg13g2_buf_1
.tran 5p {12 * T_REF} 0 {setup['caps']['align']:.4g}
.control
run
wrdata align.txt v(clk_ref) v(clk_div) v(xsq.bias_in)
.endc
.end
"""
    folder, cpu, _ = run_deck(setup, "align", text)
    t, v = measure.read_wrdata(os.path.join(folder, "align.txt"))

    # the squarer's self-bias settles over about ten cycles, so read it late
    ref_edges = measure.crossing_times(t, v[:, 0], vdd / 2)
    if ref_edges.size < 11:
        raise BenchError(f"alignment run gave {ref_edges.size} reference edges, 11 needed")
    ref_delay = np.median(ref_edges[-3:] % T_REF)
    last = t >= t[-1] - T_REF
    squarer_bias = ((t[last] / T_REF) % 1.0, v[last, 2])
    div_edges = measure.crossing_times(t, v[:, 1], vdd / 2)
    if div_edges.size != 1:
        raise BenchError(f"alignment run gave {div_edges.size} divider edges, 1 expected")
    return ref_delay, div_edges[0] - crossing, squarer_bias, cpu + cal_cpu


def offset_bench(setup, ref_delay, vlock, mash_times):
    """PFD time error at which the pump gives no net charge, and the charge slope.

    clk_div comes from a source through a kit buffer, its edges moved by the
    MASH phase of the channel (mash_times, one a cycle) about three offsets
    from clk_ref, so that the pump sees the swing it sees in lock and the
    zero carries what the swing does to the mean charge. The filter starts
    at the lock voltage. Each run is read over its last OFFSET_READ cycles,
    once the squarer's input and the pump's cascode biases have settled, and
    the middle run's bias levels start the settling and cycle runs.
    """
    vdd = setup["vdd"]
    if len(mash_times) < OFFSET_CYCLES:
        raise BenchError(f"{len(mash_times)} MASH edges for {OFFSET_CYCLES} offset cycles")
    mash_times = np.asarray(mash_times[:OFFSET_CYCLES]) - np.mean(mash_times[:OFFSET_CYCLES])
    runs = {}
    for index, offset in enumerate(OFFSETS):
        delay = (ref_delay + offset) % T_REF + T_REF
        points = []
        for edge in delay + np.arange(OFFSET_CYCLES) * T_REF + mash_times:
            points += [(edge, 0.0), (edge + 50e-12, vdd), (edge + T_REF / 2, vdd), (edge + T_REF / 2 + 50e-12, 0.0)]
        pwl = " ".join(f"{time:.6e} {value:g}" for time, value in [(0.0, 0.0)] + points)
        text = deck_head(setup, f"pump charge at a fixed offset {offset * 1e12:.0f} ps", LOOP_CELLS)
        text += parameter_lines(front_parameters(TRIM_NOMINAL, 4, 0.0, with_dac=0))
        text += f""".include {os.path.join(ROOT, 'benches', 'loop_front.sp')}
{trtol_override(setup)}vpreset preset_src 0 0
xpreset preset preset_src vdd 0 sg13g2_buf_1
venable enable_src 0 {vdd}
xenable enable enable_src vdd 0 sg13g2_buf_1
vdiv div_src 0 pwl({pwl})
xdivbuf clk_div div_src vdd 0 sg13g2_buf_1
.ic v(vtune)={vlock} v(vcp)={vlock} v(xlf.zero)={vlock}
.tran 10p {(OFFSET_CYCLES + 2.5) * T_REF} 0 {setup['caps']['offset']:.4g}
.control
run
wrdata offset.txt v(clk_ref) v(clk_div) i(vprobe) v(xcp.vcas) v(xcp.pcas)
.endc
.end
"""
        runs[f"offset{index}"] = (run_deck, (setup, f"offset{index}", text))
    results = run_parallel(runs)
    errors, charges, cpu, biases = [], [], 0.0, {}
    for name, (folder, seconds, _) in sorted(results.items()):
        cpu += seconds
        t, v = measure.read_wrdata(os.path.join(folder, "offset.txt"))
        div = measure.crossing_times(t, v[:, 1], vdd / 2)
        if div.size != OFFSET_CYCLES:
            raise BenchError(f"{name} gave {div.size} divider edges, {OFFSET_CYCLES} sent")
        ref = measure.crossing_times(t, v[:, 0], vdd / 2)
        ref = ref[(ref > 2 * T_REF) & (ref < min(t[-1] - T_REF, div[-1] + T_REF / 2))][-OFFSET_READ:]
        if ref.size < OFFSET_READ:
            raise BenchError(f"{name} gave {ref.size} reference edges to read, {OFFSET_READ} needed")
        error = measure.pfd_time_errors(ref, div)
        sent = np.array([np.argmin(np.abs(div - (edge + value))) for edge, value in zip(ref, error)])
        window = (t >= ref[0] - T_REF / 2) & (t < ref[-1] + T_REF / 2)
        errors.append(np.mean(error - mash_times[sent]))
        charges.append(measure.charge(t[window], v[window, 2]) / ref.size)
        if name == "offset1":
            last = t >= ref[-1] - T_REF / 2
            biases = {"xcp.vcas": float(np.mean(v[last, 3])), "xcp.pcas": float(np.mean(v[last, 4]))}
    order = np.argsort(errors)
    points = (np.array(errors)[order], np.array(charges)[order])
    return charge_zero(*points), np.polyfit(*points, 1)[0], points, biases, cpu


def trend_rms(values, cycles=None):
    """rms of the last cycles values about their own quadratic trend."""
    cycles = TREND_CYCLES if cycles is None else cycles
    values = np.asarray(values, dtype=float)
    if values.size < cycles or not np.all(np.isfinite(values[-cycles:])):
        raise BenchError(f"{values.size} values, {cycles} finite ones needed for the trend")
    index = np.arange(cycles)
    tail = values[-cycles:]
    return float(np.std(tail - np.polyval(np.polyfit(index, tail, 2), index)))


def charge_zero(errors, charges):
    """Time error of zero net charge, interpolated between the two points that bracket it."""
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.size < 2 or np.any(np.diff(errors) <= 0):
        raise BenchError("charge points must rise in time error")
    if np.any(np.diff(charges) <= 0):
        raise BenchError("pump charge does not rise with the PFD time error")
    if not charges[0] <= 0 <= charges[-1]:
        raise BenchError(f"no zero of net charge between {errors[0] * 1e12:.0f} and {errors[-1] * 1e12:.0f} ps")
    return float(np.interp(0.0, charges, errors))


def matched_trim(lsb, kmod):
    """Trim that makes one DAC code move the oscillator by eight divider steps.

    This stands in for the LMS trim, which is not built yet: it uses the
    benched DAC and varactor gains directly.
    """
    target = DAC_LSB_STEPS * F_REF / STEPS / kmod
    trims = np.array(sorted(lsb))
    gains = np.array([lsb[trim] for trim in trims])
    slope, offset = np.polyfit(trims, gains, 1)
    trim = int(round((target - offset) / slope))
    if not 0 <= trim <= 127:
        raise BenchError(f"matched trim {trim} lies outside 0 to 127 (target LSB {target * 1e3:.3f} mV)")
    return trim, target


# ------------------------------------------------------------------------------
# Logic in the loop
# ------------------------------------------------------------------------------

def channel_word(n):
    integer = int(np.floor(n))
    fraction = int(round((n - integer) * STEPS))
    if fraction == STEPS:
        integer, fraction = integer + 1, 0
    return integer, fraction


def compile_logic(folder, parameters, top="loop_cosim", bench=None):
    sources = [os.path.join(ROOT, "rtl", name) for name in ("mash111.sv", "mod_datapath.sv")]
    sources.append(os.path.join(ROOT, "benches/models/loop_cosim.sv"))
    if bench:
        sources.append(bench)
    image = os.path.join(folder, top + ".vvp")
    command = ["iverilog", "-g2012", "-o", image]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    result = subprocess.run(command + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog: " + result.stderr.strip())
    # d_cosim only warns when its image is missing and then drives every output low
    if not os.path.isfile(image):
        raise BenchError(f"no {top}.vvp in {folder}")
    return image


def mash_start(folder, parameters, edges=0):
    """MASH phase of the first clk_div edge after the preroll, in oscillator cycles.

    An Icarus run of the same wrapper and parameters repeats the preroll of
    the loop decks exactly. The phase is taken against its mean over the
    preroll's last 256 edges. With edges given, the moduli in force after
    that many edges from the first are returned too.
    """
    os.makedirs(folder, exist_ok=True)
    names = ("N_A_INT", "N_A_FRAC", "N_B_INT", "N_B_FRAC", "WORD_A", "WORD_B", "PREROLL")
    image = compile_logic(folder, {name: parameters[name] for name in names if name in parameters},
                          top="tb_loop_cosim", bench=os.path.join(ROOT, "verif/tb_loop_cosim.sv"))
    result = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("vvp: " + result.stderr.strip())
    _, _, moduli, live = measure.read_edges(os.path.join(folder, "edges.txt"))
    preroll = np.nonzero(~live)[0]
    first_live = np.nonzero(live & (np.arange(live.size) > preroll[-1]))[0]
    if preroll.size < 256 or first_live.size == 0:
        raise BenchError("preroll run is too short to take the MASH phase")
    n_mean = parameters["N_A_INT"] + (parameters["N_A_FRAC"] + parameters["WORD_A"]) / STEPS
    span = moduli[preroll[-256]:first_live[0] + 1]
    phase = np.concatenate(([0.0], np.cumsum(span[:-1] - n_mean)))
    if not edges:
        return phase[-1] - phase[:-1].mean()
    following = moduli[first_live[0]:][:edges]
    if following.size < edges:
        raise BenchError(f"preroll run gave {following.size} edges after the preroll, {edges} needed")
    return phase[-1] - phase[:-1].mean(), following


def bits(name, value, count):
    """The .param values name_b0 to name_b(count-1) of an integer setting."""
    if not 0 <= value < 1 << count:
        raise BenchError(f"{name} {value} does not fit in {count} bits")
    return {f"{name}_b{bit}": (value >> bit) & 1 for bit in range(count)}


def front_parameters(trim, icp_code, ref_phase, with_dac=1):
    """The .param values of loop_front.sp."""
    return dict(f_ref=F_REF, ref_phase=ref_phase, **bits("icp", icp_code, 3), with_dac=with_dac,
                **bits("trim", trim, 7))


def parameter_lines(parameters):
    """One .param line a value: integers as they are, every other number in full."""
    lines = []
    for name, value in parameters.items():
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise BenchError(f".param {name} is not a number: {value!r}")
        text = str(int(value)) if isinstance(value, (int, np.integer)) else repr(float(value))
        if not np.isfinite(float(value)):
            raise BenchError(f".param {name} is {text}")
        lines.append(f".param {name}={text}\n")
    return "".join(lines)


def filled(setup, title, deck, parameters):
    """A plain deck of benches/ filled through .param lines."""
    return (deck_head(setup, title, LOOP_CELLS) + parameter_lines(parameters)
            + f".include {os.path.join(ROOT, 'benches', deck)}\n" + trtol_override(setup) + ".end\n")


SETTLING_RUNS = {
    # kind: (DAC path live, ideal high-pass point)
    "settle":    (False, False),
    "two_point": (True,  False),
    "low_pass":  (False, False),
    "reference": (False, True),
}


def settling_deck(setup, fit, plan, kind):
    """Fitted oscillator and divider, every other block on transistors (loop_settle.sp).

    The settling run starts with the reference PHASE_STEP late and steps
    the channel at switch_at; the step runs step the word at T_STEP from
    lock. The DAC code moves in the two-point run only. The pump's cascode
    biases start at their level under switching, from the offset runs.
    """
    dac_live, ideal = SETTLING_RUNS[kind]
    delay = PHASE_STEP if kind == "settle" else 0.0
    parameters = front_parameters(plan["trim"], plan["icp_code"], -360.0 * delay / T_REF)
    parameters.update(modulus_high=1.0, divider_model=1, code_live=int(dac_live), **bits("code", 0, 9),
                      t_release=T_RELEASE, t_reset=T_RESET,
                      step_at=plan["switch_at"] if kind == "settle" else T_STEP,
                      f0=fit["f0"], k1=fit["k1"], k2=fit["k2"], k3=fit["k3"], kmod=fit["kmod"],
                      fhp=WORD_STEP * F_REF / STEPS if ideal else 0.0, phase0=plan["phase0"],
                      cvar=plan["varactor"], vcas=plan["biases"]["xcp.vcas"], pcas=plan["biases"]["xcp.pcas"],
                      t_end=plan["ends"][kind],
                      t_cap=setup["caps"]["settle" if kind == "settle" else "step"])
    return filled(setup, f"settling run, {kind}", "loop_settle.sp", parameters)


def cycle_deck(setup, plan, prefix, nudge=0.0):
    """Every block on transistors, ten reference cycles from lock (loop_cycle.sp).

    The word is constant, so the DAC code is held at its static levels from
    the start. vtune starts below the lock voltage by the build-up shift,
    which the varactors add as the oscillation grows. The prefix holds the
    pump and runs before the offset runs give its biases, so it skips their
    .ic, though ngspice still reads the values given.
    """
    phase = -360.0 * plan["ref_delay"] / T_REF
    # The squarer's input starts where it sits in steady state at the sine's
    # starting phase, so its delay does not settle through the ten cycles.
    sine_phase, squarer_bias = plan["squarer_bias"]
    order = np.argsort(sine_phase)
    bias = np.interp((phase / 360.0) % 1.0, sine_phase[order], squarer_bias[order], period=1.0) + nudge
    biases = {"xcp.vcas": 0.0, "xcp.pcas": 0.0} if prefix else plan["biases"]
    parameters = front_parameters(plan["trim"], plan["icp_code"], phase)
    parameters.update(modulus_high=setup["vdd"], divider_model=0, code_live=0, **bits("code", WORD_STEP >> 3, 9),
                      **bits("band", PRESET_BAND, 4), enable_at=plan["enable_at"], restart_at=plan["restart_at"],
                      t_reset=T_RESET, vtune0=plan["vlock"] - plan["lift"], vlock=plan["vlock"],
                      squarer_bias=float(bias), prefix=int(prefix),
                      vcas=biases["xcp.vcas"], pcas=biases["xcp.pcas"],
                      t_end=plan["cycle_prefix_end"] if prefix else plan["cycle_end"],
                      t_step=setup["caps"]["oscillator"])
    return filled(setup, "cycle run, every block on transistors", "loop_cycle.sp", parameters)


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def edges_with_records(folder, div_edges):
    """Edge records of the live divider edges given, in order."""
    times, boundary, moduli, live = measure.read_edges(os.path.join(folder, "edges.txt"))
    times, boundary, moduli = times[live], boundary[live], moduli[live]
    index = measure.pair_records(div_edges, times)
    return boundary[index], moduli[index], index


def settle_edges(folder, vdd, div_delay):
    """clk_ref edges and divider edges of a settling run, and its trace.

    The divider edge is read on the fitted model's ramp, which is linear in
    time between two time points, and moved by the benched delay of its
    buffer. clk_ref is a transistor edge, read where ngspice's time points
    are dense.
    """
    t, v = measure.read_wrdata(os.path.join(folder, "settle.txt"))
    ref_edges = measure.crossing_times(t, v[:, 0], vdd / 2)
    div_edges = measure.crossing_times(t, v[:, 1], vdd / 2) + div_delay
    return ref_edges, div_edges, t, v[:, 2]


def error_record(folder, vdd, div_delay, n_before, n_after, switch, start, end):
    """Time errors less the MASH phase at every reference edge from start to end.

    Moduli read before switch count against n_before, the rest against
    n_after. The record's constant does not matter, because every figure
    taken from it is read against its own mean. The raw time errors and the
    MASH phase in seconds come with it, for the lock point.
    """
    ref_edges, div_edges, _, _ = settle_edges(folder, vdd, div_delay)
    edges = ref_edges[(ref_edges > start) & (ref_edges < end - T_REF)]
    errors = measure.pfd_time_errors(edges, div_edges)
    paired = np.array([div_edges[np.argmin(np.abs(div_edges - edge))] for edge in edges])
    _, moduli, _ = edges_with_records(folder, paired)
    n = np.where(paired < switch, n_before, n_after)
    phase = np.concatenate(([0.0], np.cumsum(moduli[:-1] - n[:-1]))) / (n * F_REF)
    return errors - phase, edges, errors, phase


def loop_plant(setup, fit, vmod_zero, lsb, pole_delay, dac_delay, icp, charge_points, filter_values):
    """The model's plant from this bench's own block runs at the corner.

    Only the preset band is benched here. The other bands are its curve moved
    by whole nominal steps, which the model never selects because its runs
    are released at the preset band as the settling runs are. The charge
    table is the offset bench's three points, and the model carries it on at
    the pump current beyond them. The training entries are those points
    scaled by the pump's code ratio of 3 to 24; no training current is
    benched here, and the step responses run at full current only.
    """
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise BenchError("not run by signoff: SIGNOFF_TEMP unset")
    vtune = np.round(np.arange(0.3, 0.9 + 1e-9, 0.1), 2)
    preset = (np.polyval([fit["k3"], fit["k2"], fit["k1"], fit["f0"]], vtune - 0.6)
              + fit["kmod"] * (vmod_zero - 0.6))
    bands = [{"band": band, "vtune": vtune.tolist(),
              "f_osc": (preset + (band - PRESET_BAND) * NOMINAL_BAND_STEP).tolist()} for band in range(16)]
    trims = sorted(lsb)
    errors, charges = charge_points
    return {
        "corner": setup["name"], "vdd": setup["vdd"], "temp": float(temp),
        "f_ref": F_REF, "bands": bands, "kmod": fit["kmod"],
        "dac": {"trim": [int(trim) for trim in trims], "lsb_v": [lsb[trim] for trim in trims],
                "pole_hz": 1 / (2 * np.pi * pole_delay), "delay_cycles": int(dac_delay)},
        "pump": {"icp_full": icp, "icp_training": icp / 8,
                 "charge_full": {"t_err": errors.tolist(), "q": charges.tolist()},
                 "charge_training": {"t_err": errors.tolist(), "q": (charges / 8).tolist()}},
        "filter": {name: filter_values[name] for name in ("c1", "r2", "c2", "r3", "c3")},
    }


def settled_cycles(errors, first, budget=DRIFT_BUDGET, hold=64, step=8):
    """First cycle count from which the lock drift of errors stays within budget.

    The drift is that of the lock rows, two 32-cycle means, read every step
    cycles from first on. It must stay within the budget for a further hold
    cycles, or to the end of the record. None when it never does.
    """
    counts = range(first, len(errors) + 1, step)
    drift = {cycles: measure.lock_drift(errors[:cycles]) for cycles in counts}
    for cycles in counts:
        if all(value <= budget for later, value in drift.items() if cycles <= later <= cycles + hold):
            return cycles, drift[cycles]
    return None, drift[counts[-1]]


def settle_schedule(plant, carrier):
    """Cycles from release to the channel step and to the end of the settling run.

    The channel steps once the model's phase error has come within
    SWITCH_SHARE of the phase step for good, and the run ends where the
    model's drift, phase tail and channel step together, has fallen to
    DRIFT_BUDGET.
    """
    phase = stepped_response(plant, carrier, SETTLE_LONGEST, PHASE_STEP)
    outside = np.nonzero(np.abs(phase - phase[-32:].mean()) > SWITCH_SHARE * PHASE_STEP)[0]
    switch = max(SWITCH_EARLIEST, int(outside[-1]) + 1 if outside.size else 0)
    record = stepped_response(plant, carrier, SETTLE_LONGEST, PHASE_STEP, CHANNELS * CHANNEL_STEP, switch)
    cycles, drift = settled_cycles(record[switch:], END_AFTER_SWITCH, hold=32)
    total = SETTLE_LONGEST if cycles is None else switch + cycles
    return switch, total, drift


def stepped_response(plant, carrier, cycles, offset, words=0, switch=0):
    """The model's time error less the MASH phase, from lock, after the reference moves by offset.

    words, when given, steps the channel switch cycles later, where the
    datapath first samples the new channel. A positive offset moves the
    reference later, so the time error falls.
    """
    import events
    import mash
    import time_rows

    loop = time_rows.locked_loop(plant, carrier, trim=time_rows.matched_code(events.Model(plant)),
                                 band=PRESET_BAND)
    before = loop.run(time_rows.STEP_BEFORE_CYCLES - 1, record=True)
    before += loop.run(1, record=True, period=loop.model.period + offset)
    after = loop.run(switch, record=True) if switch else []
    loop.n_frac += words
    loop.n_int += loop.n_frac >> mash.FRACTION_BITS
    loop.n_frac &= mash.FRACTION_MASK
    after += loop.run(cycles - switch, record=True)
    return time_rows.step_record(loop, before, after)["t_err_less_mash"][time_rows.STEP_BEFORE_CYCLES:]


def lowest_gain(fit, v_lock, span=LOCK_SPAN):
    """Lowest loop gain over the lock span against the gain at v_lock, and the vtune where it lies.

    Every band runs the same pump code, so only Kvco moves the gain.
    """
    vtune = np.linspace(span[0], span[1], 111)
    kvco = fit["k1"] + 2 * fit["k2"] * (vtune - 0.6) + 3 * fit["k3"] * (vtune - 0.6) ** 2
    at_lock = fit["k1"] + 2 * fit["k2"] * (v_lock - 0.6) + 3 * fit["k3"] * (v_lock - 0.6) ** 2
    if at_lock <= 0 or np.any(kvco <= 0):
        raise BenchError("the fitted Kvco is not positive over the lock span")
    lowest = int(np.argmin(kvco))
    return float(kvco[lowest] / at_lock), float(vtune[lowest])


def scaled_pump(plant, gain):
    """The plant with its pump's charge tables and currents scaled by gain."""
    pump = dict(plant["pump"], icp_full=plant["pump"]["icp_full"] * gain,
                icp_training=plant["pump"]["icp_training"] * gain)
    for name in ("charge_full", "charge_training"):
        pump[name] = {"t_err": list(plant["pump"][name]["t_err"]),
                      "q": [gain * value for value in plant["pump"][name]["q"]]}
    return dict(plant, pump=pump)


def ideal_dac(plant, carrier):
    """The plant with a DAC that steps the oscillator by exactly WORD_STEP, on the modulus edge.

    The DAC code carries the word less its three low bits, so the LSB is
    raised to make up the four words they drop.
    """
    import events
    import mash

    model = events.Model(plant)
    lsb = 8 * model.step_hz / model.kmod_at(2 * carrier) * WORD_STEP / (8 * (WORD_STEP >> 3))
    dac = dict(plant["dac"], lsb_v=[lsb] * len(plant["dac"]["trim"]), pole_hz=1e15,
               delay_cycles=mash.MODULUS_LATENCY - 1)
    return dict(plant, dac=dac)


def model_step_traces(plant, carrier, trim, cycles=STEP_MODEL_CYCLES):
    """vtune of the model's two-point, low-pass and reference runs, AVERAGE_CYCLES means.

    The three runs share the MASH sequence, as the bench's do. Each trace
    starts AVERAGE_CYCLES cycles before the word reaches the datapath.
    """
    import events
    import time_rows

    traces = {}
    for kind in ("two_point", "low_pass", "reference"):
        loop = time_rows.locked_loop(ideal_dac(plant, carrier) if kind == "reference" else plant, carrier,
                                     trim=trim, band=PRESET_BAND)
        loop.highpass = kind != "low_pass"
        rows = loop.run(AVERAGE_CYCLES, record=True)
        loop.burst_words = [WORD_STEP] * (cycles // events.WORD_PERIOD + 2)
        loop.burst_count = 0
        rows += loop.run(cycles, record=True)
        vtune = events.records(rows)["vtune"]
        traces[kind] = np.convolve(vtune, np.ones(AVERAGE_CYCLES) / AVERAGE_CYCLES, mode="valid")
    return traces


def timing_term(traces, epsilon):
    """Two-point less reference without the gain error's share of the low-pass step, and that step."""
    low_pass = traces["low_pass"] - traces["reference"]
    return traces["two_point"] - traces["reference"] + epsilon * low_pass, low_pass


def settled_from(values, share):
    """Index from which abs(values) stays below share of its peak."""
    magnitude = np.abs(np.asarray(values, dtype=float))
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)) or magnitude.max() <= 0:
        raise BenchError("the timing term is empty, not finite or zero")
    above = np.nonzero(magnitude >= share * magnitude.max())[0]
    return int(above[-1]) + 1


def step_window(plant, carrier, trim, gain):
    """Time from the step to the end of the step runs, from the model, and the figures behind it.

    The low-pass peak is taken with the pump scaled to the corner's lowest
    loop gain, the timing term at the run's own gain. The window ends
    PEAK_MARGIN after that peak, or later if the timing term is still above
    TIMING_SHARE of its peak there, and on a whole reference cycle.
    """
    import events

    # gain error of the DAC path, with the code's dropped low bits
    epsilon = (1 + events.Model(plant).mismatch(trim, 2 * carrier)) * 8 * (WORD_STEP >> 3) / WORD_STEP - 1
    own = model_step_traces(plant, carrier, trim)
    low = model_step_traces(scaled_pump(plant, gain), carrier, trim)
    offset = STEP_SAMPLED + (AVERAGE_CYCLES - 1) / 2 - AVERAGE_CYCLES
    times = (np.arange(own["two_point"].size) + offset) * T_REF
    after = times >= STEP_SAMPLED * T_REF

    timing, low_pass = timing_term(own, epsilon)
    _, low_pass_low = timing_term(low, epsilon)
    peak_own = times[after][np.argmax(np.abs(low_pass[after]))]
    peak_low = times[after][np.argmax(np.abs(low_pass_low[after]))]
    settled = times[after][min(settled_from(timing[after], TIMING_SHARE), int(after.sum()) - 1)]
    end = np.ceil(max(peak_low + PEAK_MARGIN, settled) / T_REF - 1e-9) * T_REF
    if end >= times[-1] - PEAK_MARGIN:
        raise BenchError(f"the model's step runs do not settle within {times[-1] * 1e6:.1f} us")
    tail = np.abs(timing[after & (times >= end)]).max() / np.abs(timing[after]).max()
    return {"end": float(end), "peak_low": float(peak_low), "peak_own": float(peak_own),
            "settled": float(settled), "fraction": float(tail), "epsilon": float(epsilon)}


def window_peak(grid, trace, name):
    """Time and value of the largest excursion of a trace, which must lie before the window's last point."""
    trace = np.asarray(trace, dtype=float)
    if trace.size < 2 or trace.size != len(grid) or not np.all(np.isfinite(trace)):
        raise BenchError(f"the {name} trace is short, garbled or off its grid")
    index = int(np.argmax(np.abs(trace)))
    if index == trace.size - 1:
        raise BenchError(f"the {name} peaks at the window's last point ({grid[index] * 1e6:.3f} us), "
                         "so its peak lies beyond the run")
    return float(grid[index]), float(trace[index])


def lock_point(errors, phase, cycles=32):
    """Mean time error less the MASH phase over the last cycles, the phase centred on its mean there.

    The phase is counted from an arbitrary edge, so its level is taken out
    and only its swing within the window is removed.
    """
    errors, phase = np.asarray(errors, dtype=float), np.asarray(phase, dtype=float)
    if errors.size != phase.size or errors.size < cycles:
        raise BenchError(f"{errors.size} time errors and {phase.size} phases, {cycles} of each needed")
    tail = phase[-cycles:]
    level = np.mean(errors[-cycles:] - (tail - tail.mean()))
    if not np.isfinite(level):
        raise BenchError("the lock point is not finite")
    return float(level)


def model_agreement(plant, carrier, run, switch):
    """Model against the settling run's phase and channel steps, each in percent of its step.

    Run and model are taken from the first reference edge with the pump
    enabled and less their mean over the last 32 cycles. The model starts
    from the run's own first time error against that mean, so a run placed
    off its lock point is compared with the same start, and steps the
    channel on the run's cycle. The phase step is the model's offset that
    gives that first error; the channel step's size is the model's peak
    time error for the channel step alone. The phase part ends at the
    channel step.
    """
    words = CHANNELS * CHANNEL_STEP
    start = run[0] - run[-32:].mean()

    # The final mean still holds the two steps' tails, which partly cancel,
    # so the model's offset is found again until its own first error
    # against its own final mean equals the run's.
    offset = -start
    for _ in range(3):
        model = stepped_response(plant, carrier, len(run), offset, words, switch)[:len(run)]
        offset += model[0] - model[-32:].mean() - start
    run, model = run - run[-32:].mean(), model - model[-32:].mean()
    alone = stepped_response(plant, carrier, len(run) - switch, 0.0, words)
    steps = {"phase": -offset, "channel": np.max(np.abs(alone - alone[-32:].mean()))}
    settled = {"phase": (run[:switch], model[:switch]), "channel": (run[switch:], model[switch:])}
    phase = measure.step_agreement(*settled["phase"], steps["phase"])
    channel = measure.step_agreement(*settled["channel"], steps["channel"])
    return phase, channel, settled, steps


def averaged(t, v, span):
    """Mean of v over a sliding span, on a uniform grid."""
    grid = np.arange(t[0], t[-1], span / 64)
    samples = np.interp(grid, t, v)
    kernel = np.ones(64) / 64
    return grid, np.convolve(samples, kernel, mode="same")


def step_response(run, reference, end, start=T_STEP):
    """vtune of a step run and of the reference run, both averaged, from the step to end, and their grid.

    The two runs share the circuit, the stimulus and the MASH sequence, so
    their difference holds only what the high-pass point leaves unmatched.
    """
    span = AVERAGE_CYCLES * T_REF
    grid = np.arange(start, end - span, span / 64)
    traces = []
    for source in (run, reference):
        fine, vtune = averaged(source["t"], source["vtune"], span)
        traces.append(np.interp(grid, fine, vtune))
    return traces[0], traces[1], grid


def cycle_edges(folder, vdd):
    t, v = measure.read_wrdata(os.path.join(folder, "cycle.txt"))
    return t, v, measure.crossing_times(t, v[:, 0], vdd / 2), measure.crossing_times(t, v[:, 1], vdd / 2)


def cycle_figures(folder, vdd, plan):
    t, v, ref_edges, div_edges = cycle_edges(folder, vdd)
    ref_in_run = ref_edges[(ref_edges > plan["enable_at"]) & (ref_edges < plan["cycle_end"] - T_REF / 2)][:10]
    if ref_in_run.size < 10:
        raise BenchError(f"cycle run holds {ref_in_run.size} reference cycles, 10 needed")
    errors = measure.pfd_time_errors(ref_in_run, div_edges)

    # time errors less the MASH phase, against the mean that the preroll gives
    paired = np.array([div_edges[np.argmin(np.abs(div_edges - edge))] for edge in ref_in_run])
    _, moduli, index = edges_with_records(folder, paired)
    phase = plan["mash_start"] + np.concatenate(([0.0], np.cumsum(moduli[:-1] - plan["n_mean"])))
    if index[0] != 0 or abs(paired[0] - plan["first_div"]) > 5e-12:
        raise BenchError("the cycle run's first paired edge is not the first edge after the preroll")
    corrected = errors - phase / (plan["n_mean"] * F_REF)

    # Pump charge of exactly the ten pulses: the window closes half a cycle
    # after the tenth pair of edges, before the eleventh pulse starts.
    closing = max(ref_in_run[-1], paired[-1]) + T_REF / 2
    if closing > t[-1]:
        raise BenchError("the cycle run ends inside its tenth pump pulse's window")
    window = (t >= plan["enable_at"]) & (t <= closing)
    net = measure.charge(t[window], v[window, 3])
    ratio = measure.correction_ratio(net, plan["icp_nominal"], errors - plan["lock_offset"])

    # oscillator count against the modulus sent
    osc_edges = measure.crossing_times(t, v[:, 2], 0.0)
    counted = div_edges[(div_edges > plan["restart_at"]) & (div_edges < t[-1])]
    sampled = []
    for start, stop in zip(counted[:-1], counted[1:]):
        sample = np.argmin(np.abs(t - (start + plan["modulus_sample"])))
        bits = v[sample, 5:9] > vdd / 2
        sampled.append(16 + int(sum(int(bit) << k for k, bit in enumerate(bits))))
    wrong, counts = measure.count_errors(osc_edges, counted, sampled)

    power = measure.supply_power(t[window], -v[window, 4], vdd)
    walk = np.polyfit(np.arange(corrected.size), corrected, 1)[0]
    return {"errors": errors, "corrected": corrected, "net_charge": net, "ratio": ratio, "wrong": wrong,
            "counts": counts, "moduli": sampled, "power": power, "walk": walk}


def build_up_lift(t, vtune, vcp, filter_values, span=2e-9):
    """Rise of vtune that the varactors give as the oscillation builds up.

    vtune's charge leaves only through R3 into vcp. That charge is added
    back on vtune's capacitance (C3 with its wire and the varactor) to give
    the lift as if R3 were open. vtune carries the tank's ripple, so its
    level is the mean over the last span, taken at the span's middle.
    """
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(vcp))):
        raise ValueError("vtune or vcp holds a value that is not finite")
    last = t >= t[-1] - span
    level = measure.charge(t[last], vtune[last]) / (t[last][-1] - t[last][0])
    before = t <= t[-1] - span / 2
    lost = measure.charge(t[before], vtune[before] - vcp[before]) / filter_values["r3"]
    return float(level - vtune[0] + lost / filter_values["c3"])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def cycle_prefix(setup, plan, parameters):
    """A short prefix finds the first divider edge after restart.

    The pump is held in the prefix, so it needs neither the lock offset nor
    the pump's biases, and it runs beside the offset runs. The datapath
    starts from the same preroll in the prefix and the run, so the divider
    edges of the run repeat it.
    """
    vdd = setup["vdd"]
    plan = dict(plan, restart_at=6e-9, ref_delay=0.0, enable_at=1.0,
                cycle_prefix_end=6e-9 + 1.1 * T_REF, modulus_sample=T_REF / 2)
    plan["n_mean"] = parameters["N_A_INT"] + (parameters["N_A_FRAC"] + parameters["WORD_A"]) / STEPS
    plan["mash_start"] = mash_start(os.path.join(setup["dir"], "cycle_snapshot"), parameters)
    for name in ("cycle_prefix", "cycle"):
        os.makedirs(os.path.join(setup["dir"], name), exist_ok=True)
        compile_logic(os.path.join(setup["dir"], name), parameters)
    prefix, prefix_cpu, _ = run_deck(setup, "cycle_prefix", cycle_deck(setup, plan, True))

    _, _, _, div_edges = cycle_edges(prefix, vdd)
    first_div = div_edges[div_edges > plan["restart_at"]]
    if first_div.size == 0:
        raise BenchError("no divider edge after restart in the cycle prefix")
    plan["first_div"] = first_div[0]
    plan["enable_at"] = first_div[0] - 2e-9
    plan["cycle_end"] = first_div[0] + 9.5 * T_REF + 1e-9
    return plan, prefix_cpu


def cycle_after_prefix(setup, plan):
    """The cycle run, with the reference placed CYCLE_OFFSET beyond the lock offset.

    The offset is counted from the mean edge that the prefix's first
    divider edge and its MASH phase give.
    """
    mean_edge = plan["first_div"] - plan["mash_start"] / (plan["n_mean"] * F_REF)
    plan = dict(plan, ref_delay=(mean_edge - plan["lock_offset"] - CYCLE_OFFSET - plan["squarer_delay"]) % T_REF)
    folder, cycle_cpu = run_cycle(setup, plan)
    return folder, cycle_cpu, plan


def run_cycle(setup, plan):
    """The cycle run, nudging the squarer's initial input if its operating point fails.

    With the input held, the operating point can fail to converge where the
    PFD's flip-flops sit at a metastable level (seen at fast). A 10 mV
    nudge moves the squarer's delay by a few picoseconds.
    """
    for nudge in (0.0, 0.01, -0.01):
        try:
            folder, cpu, _ = run_deck(setup, "cycle", cycle_deck(setup, plan, False, nudge))
        except BenchError:
            log = open(os.path.join(setup["dir"], "cycle", "cycle.log")).read()
            if "operating point could not be simulated" not in log:
                raise
            continue
        plan["nudge"] = nudge
        return folder, cpu
    raise BenchError("the cycle run's operating point failed at every nudge")


def fit_frequency(fit, vtune):
    """The fitted oscillator's frequency at vtune, with vmod at 0.6 V."""
    return np.polyval([fit["k3"], fit["k2"], fit["k1"], fit["f0"]], vtune - 0.6)


def levelled_fit(points, frequencies, built, v_preset):
    """The driven fit with its level at the lock voltage moved to the build-up run's.

    Returns the fit and the shift. The fit's shape comes from the driven
    points, its level from the build-up run, which the cycle run repeats.
    """
    built_frequency, built_vtune = built
    fit = fit_oscillator(points, frequencies)
    slope = fit["k1"] + 2 * fit["k2"] * (built_vtune - 0.6) + 3 * fit["k3"] * (built_vtune - 0.6) ** 2
    driven = fit_frequency(fit, v_preset)
    shift = built_frequency + slope * (v_preset - built_vtune) - driven
    fit["f0"] += shift
    return fit, shift


def main():
    setup = corner()
    options = sys.argv[1:]
    half = "--half-step" in options
    if "--trtol" in options:
        setup["trtol"] = float(options[options.index("--trtol") + 1])
    setup["caps"] = STEP_CAPS["half" if half else "full"]
    vdd = setup["vdd"]
    v_preset = vdd / 2
    cpu = {}

    # Block benches. The halved run keeps the chosen steps' oscillator fit,
    # so its settling runs see the same fitted oscillator and channel, and
    # fits again at its own step for its cycle run only.
    chosen = dict(setup, caps=STEP_CAPS["full"])
    window = (CYCLE_WINDOW[0], CYCLE_WINDOW[1])
    jobs = {"osc": (oscillator_bench, (chosen,)), "dac": (dac_bench, (setup,)),
            "build_up": (build_up_bench, (chosen, v_preset, window)),
            "align": (alignment_bench, (setup,)),
            "dac_step": (dac_step_bench, (setup, TRIM_NOMINAL)),
            "filter": (filter_bench, (setup,))}
    if half:
        jobs["osc_half"] = (oscillator_bench, (setup, PRESET_BAND, "osc_fit_half"))
        jobs["build_up_half"] = (build_up_bench, (setup, v_preset, window, "build_up_half"))
    blocks = run_parallel(jobs)
    points, frequencies, cpu["osc_fit"] = blocks["osc"]
    lsb, vmod_zero, cpu["dac_fit"] = blocks["dac"]
    ref_delay, div_delay, squarer_bias, cpu["align"] = blocks["align"]
    pole_delay, cpu["dac_step"] = blocks["dac_step"]
    filter_values, cpu["filter"] = blocks["filter"]
    built_frequency, built_vtune, built_trace, cpu["build_up"] = blocks["build_up"]
    fit, shift = levelled_fit(points, frequencies, (built_frequency, built_vtune), v_preset)
    lift = build_up_lift(*built_trace, filter_values)
    print(f"# build-up run: {built_frequency / 1e6:.2f} MHz at mean vtune {built_vtune:.4f} V over "
          f"{window[0] * 1e9:.0f} to {window[1] * 1e9:.0f} ns, {shift / 1e6:+.2f} MHz from the driven fit "
          f"at {v_preset:.3f} V, lift {lift * 1e3:.1f} mV")

    # The halved cycle run keeps the channel and locks where its own
    # oscillator gives the chosen fit's frequency.
    cycle_lock, cycle_lift = v_preset, lift
    if half:
        points_half, frequencies_half, cpu["osc_fit_half"] = blocks["osc_half"]
        frequency_half, vtune_half, trace_half, cpu["build_up_half"] = blocks["build_up_half"]
        fit_half, _ = levelled_fit(points_half, frequencies_half, (frequency_half, vtune_half), v_preset)
        moved = fit_frequency(fit_half, v_preset) - fit_frequency(fit, v_preset)
        cycle_lock = v_preset - moved / fit_half["k1"]
        cycle_lift = build_up_lift(*trace_half, filter_values)
        print(f"# halved cycle run: its oscillator runs {moved / 1e6:+.2f} MHz from the chosen fit, so it "
              f"locks at {cycle_lock:.4f} V, lift {cycle_lift * 1e3:.1f} mV")

    # channel where the preset voltage locks, and its MASH edges
    frequency = (fit_frequency(fit, v_preset)
                 + fit["kmod"] * (vmod_zero - 0.6))
    n_a = channel_word(frequency / F_REF)
    n_b = channel_word(frequency / F_REF + CHANNELS * CHANNEL_STEP / STEPS)
    a = dict(N_A_INT=n_a[0], N_A_FRAC=n_a[1], N_B_INT=n_a[0], N_B_FRAC=n_a[1], WORD_A=0, WORD_B=0,
             PREROLL=PREROLL, BOUNDARY_START=BOUNDARY_START)
    start, moduli = mash_start(os.path.join(setup["dir"], "settle_snapshot"), a, edges=OFFSET_CYCLES)
    n_mean = n_a[0] + n_a[1] / STEPS
    mash_times = (start + np.concatenate(([0.0], np.cumsum(moduli[:-1] - n_mean)))) / frequency

    # matched trim and DAC delay
    trim, target = matched_trim(lsb, fit["kmod"])
    dac_delay = dac_delay_for(pole_delay)

    # The offset runs and the cycle run's prefix, side by side. The prefix
    # holds the pump, so it needs nothing that the offset runs give.
    cycle = dict(a, WORD_A=WORD_STEP, WORD_B=WORD_STEP, DAC_DELAY=dac_delay, MODULUS_AHEAD=1)
    prefix_plan = {"trim": trim, "icp_code": 4, "icp_nominal": 100e-6, "vlock": cycle_lock, "lift": cycle_lift,
                   "squarer_bias": squarer_bias}
    early = run_parallel({"offset": (offset_bench, (setup, ref_delay, v_preset, mash_times)),
                          "prefix": (cycle_prefix, (setup, prefix_plan, cycle))})
    lock_offset, charge_slope, charge_points, biases, cpu["offset"] = early["offset"]
    cycle_plan, cpu["cycle_prefix"] = early["prefix"]
    print(f"# PFD time error in lock {lock_offset * 1e12:.1f} ps less the MASH phase, "
          f"pump gain {charge_slope * 1e6:.1f} uA")
    print("# offset runs, time error less the MASH phase (ps) and net charge a cycle (fC): "
          + ", ".join(f"{error * 1e12:.1f} {charge * 1e15:.2f}" for error, charge in zip(*charge_points)))
    for (vtune, vmod), point in zip(points, frequencies):
        print(f"# oscillator band {PRESET_BAND} vtune {vtune:.2f} vmod {vmod:.2f}: {point / 1e6:.2f} MHz")
    print(f"kvco_mhz_per_v = {fit['k1'] / 1e6:.2f}")
    print(f"kmod_mhz_per_v = {fit['kmod'] / 1e6:.3f}")
    print(f"fit_error_mhz = {fit['fit_error_hz'] / 1e6:.3f}")

    print(f"# channel N = {n_a[0]} + {n_a[1]}/2^20, vmod at code zero {vmod_zero:.4f} V")
    print(f"# matched trim {trim} for {target * 1e3:.4f} mV a code (stands in for the LMS)")
    print(f"# DAC pole delay {pole_delay * 1e9:.2f} ns, dac_delay {dac_delay}: the varactor step lies "
          f"{(MODULUS_LATENCY - 1 - dac_delay) * T_REF * 1e9 - pole_delay * 1e9:+.2f} ns from the modulus edge")
    print(f"dac_trim = {trim}")
    print(f"dac_delay = {dac_delay}")

    # run lengths from the model's step responses at this corner
    plant = loop_plant(setup, fit, vmod_zero, lsb, pole_delay, dac_delay, charge_slope, charge_points,
                       filter_values)
    with open(os.path.join(setup["dir"], "plant.json"), "w") as handle:
        json.dump(plant, handle, indent=1)
    switch, total, model_drift = settle_schedule(plant, frequency / 2)
    ref_edge = (ref_delay + PHASE_STEP) % T_REF
    first = int(np.ceil((T_RELEASE + 0.2e-9 - ref_edge) / T_REF))
    edge_times = ref_edge + (first + np.arange(total + 2)) * T_REF
    # The datapath samples the new channel two divider edges after the step
    # input rises, through the wrapper's synchronizer.
    switch_at = edge_times[switch - 2] - T_REF / 2
    print(f"# settling run: channel step {CHANNELS} channels at cycle {switch} ({switch_at * 1e6:.3f} us), "
          f"end at cycle {total} ({edge_times[total] * 1e6:.2f} us), where the model's drift is "
          f"{model_drift * 1e12:.1f} ps")

    # step runs' window from the model at this corner
    gain, gain_vtune = lowest_gain(fit, v_preset)
    step_plan = step_window(plant, frequency / 2, trim, gain)
    step_end = T_STEP + step_plan["end"]
    ends = {"settle": edge_times[total] + T_REF / 2, "two_point": step_end, "low_pass": step_end,
            "reference": step_end}
    print(f"# model low-pass peak {step_plan['peak_own'] * 1e6:.2f} us after the step at the run's loop gain, "
          f"{step_plan['peak_low'] * 1e6:.2f} us at the lowest, {gain:.2f} of it (Kvco at {gain_vtune:.2f} V); "
          f"timing term below {TIMING_SHARE * 100:.0f}% of its peak from {step_plan['settled'] * 1e6:.2f} us, "
          f"DAC path gain error {step_plan['epsilon'] * 100:+.2f}%")
    print(f"# step runs end {step_plan['end'] * 1e6:.2f} us after the step ({step_end * 1e6:.2f} us)")
    print(f"# model timing term of the two-point difference from the window's end on: "
          f"{step_plan['fraction'] * 100:.1f}% of its peak at most")

    # settling and step runs
    a["DAC_DELAY"] = dac_delay
    parameters = {
        "settle": dict(a, N_B_INT=n_b[0], N_B_FRAC=n_b[1]),
        "two_point": dict(a, WORD_B=WORD_STEP),
        "low_pass": dict(a, WORD_B=WORD_STEP),
        "reference": dict(a, WORD_B=WORD_STEP),
    }
    # first edge at the lock offset from its reference edge, less its MASH phase
    first_crossing = (ref_delay - div_delay + lock_offset) % T_REF + T_REF + start / frequency
    plan = {"trim": trim, "icp_code": 4, "icp_nominal": 100e-6, "vlock": v_preset,
            "squarer_delay": ref_delay, "squarer_bias": squarer_bias,
            "lock_offset": lock_offset, "phase0": BOUNDARY_START - frequency * first_crossing,
            "biases": biases, "ends": ends, "switch_at": switch_at, "lift": lift,
            "varactor": filter_values["varactor"]}
    jobs = {}
    for kind, values in parameters.items():
        folder = os.path.join(setup["dir"], "settle_" + kind)
        os.makedirs(folder, exist_ok=True)
        compile_logic(folder, values)
        jobs[kind] = (run_deck, (setup, "settle_" + kind, settling_deck(setup, fit, plan, kind),
                                 0 if kind == "settle" else SIDE_NICE))

    jobs["cycle"] = (cycle_after_prefix, (setup, dict(cycle_plan, lock_offset=lock_offset, biases=biases,
                                                      squarer_delay=ref_delay)))
    results = run_parallel(jobs)
    for name in parameters:
        cpu["settle_" + name] = results[name][1]
    folder, cpu["cycle"], plan = results["cycle"]

    # lock
    n_value = {name: values[f"N_{name}_INT"] + values[f"N_{name}_FRAC"] / STEPS
               for name, values in (("A", parameters["settle"]), ("B", parameters["settle"]))}
    record, edges, raw_errors, mash_phase = error_record(
        results["settle"][0], vdd, div_delay, n_value["A"], n_value["B"],
        switch_at + (MODULUS_LATENCY + 2) * T_REF, T_RELEASE, ends["settle"])
    if record.size < total:
        raise BenchError(f"settling run holds {record.size} reference cycles, {total} planned")
    record = record[:total]
    drift = measure.lock_drift(record)
    level = lock_point(raw_errors[:total], mash_phase[:total])
    print(f"# settling run: mean time error over the last 32 cycles {level * 1e12:.2f} ps less the MASH phase "
          f"centred on its mean there, rms {trend_rms(record) * 1e12:.2f} ps about a quadratic trend over the last "
          f"{TREND_CYCLES} cycles")
    print(f"lock_drift_ps = {drift * 1e12:.3f}")

    # two-point step against the reference run
    traces = {}
    for kind in ("two_point", "low_pass", "reference"):
        _, _, t, vtune = settle_edges(results[kind][0], vdd, div_delay)
        traces[kind] = {"t": t, "vtune": vtune}
    two_point, reference, grid = step_response(traces["two_point"], traces["reference"], step_end)
    low_pass, _, _ = step_response(traces["low_pass"], traces["reference"], step_end)
    # A peak beyond the window stops the bench, but only once the other
    # figures are printed, so that a run of the convergence record keeps them.
    window_stop = None
    try:
        low_peak, low_value = window_peak(grid, low_pass - reference, "low-pass step")
        two_peak, two_value = window_peak(grid, two_point - reference, "two-point difference")
    except BenchError as error:
        window_stop = error
    else:
        residual = measure.two_point_residual(two_point, low_pass, reference, reference)
        print(f"# low-pass step excursion {low_value * 1e3:+.3f} mV at {(low_peak - T_STEP) * 1e6:.2f} us after "
              f"the step, two-point {two_value * 1e3:+.3f} mV at {(two_peak - T_STEP) * 1e6:.2f} us, "
              f"read to {(grid[-1] - T_STEP) * 1e6:.2f} us")
        print(f"two_point_residual_pct = {residual:.2f}")

    # model beside the settling run
    phase_error, channel_error, settled, steps = model_agreement(plant, frequency / 2, record, switch)
    print(f"# first time error against the final mean {(record[0] - record[-32:].mean()) * 1e12:.1f} ps, "
          f"{steps['phase'] * 1e12:.1f} ps from the model's lock")
    for name, (run, model) in settled.items():
        print(f"# {name} step, run and model less their final means (ps), every 16th cycle:")
        print("#   run   " + " ".join(f"{value * 1e12:.0f}" for value in run[::16]))
        print("#   model " + " ".join(f"{value * 1e12:.0f}" for value in model[::16]))
    print(f"# channel step's peak time error in the model {steps['channel'] * 1e12:.1f} ps")
    run_tail, model_tail = settled["channel"]
    count = min(TREND_CYCLES, run_tail.size)
    print(f"# settled time error less the MASH phase, rms about a quadratic trend over the last "
          f"{count} cycles: run {trend_rms(run_tail, count) * 1e12:.2f} ps, "
          f"model {trend_rms(model_tail, count) * 1e12:.2f} ps")
    print(f"phase_step_error_pct = {phase_error:.2f}")
    print(f"frequency_step_error_pct = {channel_error:.2f}")

    # cycle run
    cycle = cycle_figures(folder, vdd, plan)
    print(f"# cycle run started with vtune {plan['lift'] * 1e3:.2f} mV below lock for the build-up lift")
    print(f"# cycle run time errors (ps): {' '.join(f'{e * 1e12:.0f}' for e in cycle['errors'])}")
    expected = plan["lock_offset"] + CYCLE_OFFSET
    print(f"# cycle run time errors less the MASH phase (ps), {expected * 1e12:.0f} expected: "
          f"{' '.join(f'{e * 1e12:.0f}' for e in cycle['corrected'])}")
    # the model's own correction from the same offset, for the walk that the pump does not explain
    model = stepped_response(plant, frequency / 2, 12, -CYCLE_OFFSET)[:10]
    model_walk = np.polyfit(np.arange(model.size), model, 1)[0]
    print(f"# cycle run walk {cycle['walk'] * 1e12:+.2f} ps a cycle, the model's {model_walk * 1e12:+.2f} ps")
    if plan["nudge"]:
        print(f"# cycle run started with the squarer's input nudged by {plan['nudge'] * 1e3:+.0f} mV")
    print(f"cycle_start_error_ps = {np.max(np.abs(cycle['corrected'] - expected)) * 1e12:.1f}")
    print(f"# cycle run counts {list(cycle['counts'])} moduli {cycle['moduli']}")
    print(f"count_errors = {cycle['wrong']}")
    print(f"correction_ratio = {cycle['ratio']:.3f}")
    print(f"power_mw = {cycle['power'] * 1e3:.2f}")
    for name, seconds in cpu.items():
        print(f"# cpu {name} {seconds:.0f} s")
    print(f"# cpu total {sum(cpu.values()) / 60:.1f} min")
    if window_stop is not None:
        raise window_stop


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
