#!/usr/bin/env python3
# ==============================================================================
# drift.py             high-pass gain drift against supply and temperature
# ==============================================================================

import math
import os
import sys
import time
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model_bench as bench  # noqa: E402
import plant as plant_model  # noqa: E402
from ngspice_run import BenchError, corner  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

CARRIER          = 1747.5e6
TRIM             = bench.TRIM_NOMINAL   # the model bench's nominal trim, 42
SUPPLY_STEP      = 0.05                 # of the corner's vdd, either side
TEMP_STEP        = 10.0                 # K either side
LMS_SHARE_PCT    = 1.0                  # mismatch that the LMS leaves
TEMP_SLEW        = 1.0                  # K/s, an assumed worst ambient slew
LIMITS           = os.path.join(ROOT, "signoff", "erdm.limits.toml")


# ------------------------------------------------------------------------------
# Figure arithmetic
# ------------------------------------------------------------------------------

def checked(value, name):
    """A finite float, or an error naming the input."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    return float(value)


def symmetric_drift_pct(low, centre, high, step):
    """Relative change (% a unit) from values at centre - step and centre + step."""
    low, centre, high = (checked(value, name) for value, name in ((low, "low"), (centre, "centre"),
                                                                  (high, "high")))
    step = checked(step, "step")
    if centre <= 0 or low <= 0 or high <= 0:
        raise ValueError(f"gains must be positive: {low}, {centre}, {high}")
    if step <= 0:
        raise ValueError(f"step must be positive: {step}")
    return 100 * (high - low) / (2 * step * centre)


def half_code_pct(trims, lsb, trim):
    """Half a trim code as a share of the LSB at trim, from the slope of its neighbours."""
    if len(trims) != len(lsb) or len(trims) < 3:
        raise ValueError("the LSB needs one value a trim and three trims or more")
    trims = [int(value) for value in trims]
    lsb = [checked(value, "lsb") for value in lsb]
    if trims != sorted(trims) or trim not in trims[1:-1]:
        raise ValueError(f"trim {trim} needs benched trims either side")
    index = trims.index(trim)
    slope = (lsb[index + 1] - lsb[index - 1]) / (trims[index + 1] - trims[index - 1])
    if slope <= 0 or lsb[index] <= 0:
        raise ValueError("the LSB does not rise with the trim")
    return 100 * 0.5 * slope / lsb[index]


def drift_budget_pct(limit_pct, lms_pct, half_code):
    """Share of the mismatch row that is left to drift."""
    left = checked(limit_pct, "limit") - checked(lms_pct, "lms share") - checked(half_code, "half code")
    if left <= 0:
        raise ValueError(f"nothing of the {limit_pct} % row is left to drift ({left:.3f} %)")
    return left


def retrain_span(budget_pct, drift_pct_per_unit):
    """Change of supply or temperature after which the drift uses the budget."""
    drift = checked(drift_pct_per_unit, "drift")
    budget = checked(budget_pct, "budget")
    if budget <= 0:
        raise ValueError(f"budget must be positive: {budget}")
    if drift == 0:
        raise ValueError("the drift is exactly zero, so it was not resolved")
    return budget / abs(drift)


def drift_figures(gains, vdd, temp, trims, lsb_nominal, limit_pct,
                  lms_pct=LMS_SHARE_PCT, slew=TEMP_SLEW):
    """The bench's figures from LSB times Kmod at the five conditions.

    gains maps nominal, vdd_low, vdd_high, temp_low and temp_high to
    LSB times Kmod (Hz a code).
    """
    names = ("nominal", "vdd_low", "vdd_high", "temp_low", "temp_high")
    missing = [name for name in names if name not in gains]
    if missing:
        raise ValueError("no gain at " + ", ".join(missing))
    supply_mv = 1e3 * SUPPLY_STEP * checked(vdd, "vdd")
    per_mv = symmetric_drift_pct(gains["vdd_low"], gains["nominal"], gains["vdd_high"], supply_mv)
    per_k = symmetric_drift_pct(gains["temp_low"], gains["nominal"], gains["temp_high"], TEMP_STEP)
    half_code = half_code_pct(trims, lsb_nominal, TRIM)
    budget = drift_budget_pct(limit_pct, lms_pct, half_code)
    kelvin = retrain_span(budget, per_k)
    return {"gain_drift_pct_per_mv": per_mv,
            "gain_drift_pct_per_k": per_k,
            "half_code_pct": half_code,
            "drift_budget_pct": budget,
            "retrain_supply_mv": retrain_span(budget, per_mv),
            "retrain_kelvin": kelvin,
            "retrain_interval_s": kelvin / checked(slew, "slew")}


def mismatch_limit(path=LIMITS):
    for row in tomllib.load(open(path, "rb")).get("spec", []):
        if row.get("name") == "gain_mismatch":
            return float(row["max"])
    raise ValueError(f"no gain_mismatch row in {path}")


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def conditions(vdd, temp):
    return {"nominal":   (vdd, temp),
            "vdd_low":   (vdd * (1 - SUPPLY_STEP), temp),
            "vdd_high":  (vdd * (1 + SUPPLY_STEP), temp),
            "temp_low":  (vdd, temp - TEMP_STEP),
            "temp_high": (vdd, temp + TEMP_STEP)}


def condition_setup(setup, name, vdd, temp):
    """The corner's set-up with its own folder and a header that moves vdd and temperature.

    The signoff header is included unchanged and its .param vdd and .temp are
    overridden after it, because ngspice keeps the last of each.
    """
    folder = os.path.join(setup["dir"], name)
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(f"* {name}: vdd {vdd:.6g} V, {temp:.6g} C\n"
                     f".include {setup['header']}\n"
                     f".param vdd={vdd:.6g}\n"
                     f".options temp={temp:.6g} trtol=1\n"
                     f".temp {temp:.6g}\n")
    return dict(setup, dir=folder, header=header, vdd=vdd, temp=temp)


def lock_band(setup, f_osc, cpu):
    """Band that the search picks at the corner, running only the bands it reads."""
    curves = {}

    def fetch(band):
        if band not in curves:
            curves[band], seconds = bench.band_bench(setup, band)
            cpu["bands"] = cpu.get("bands", 0.0) + seconds
        return {"bands": list(curves.values())}

    plant = fetch(0)
    plant = fetch(bench.BANDS - 1)
    threshold = f_osc + plant_model.band_step(plant) / 2
    code = 0
    for bit in reversed(range(plant_model.BAND_BITS)):
        trial = code | (1 << bit)
        plant = fetch(trial)
        if plant_model.band_frequency(plant, trial, plant_model.PRESET_VTUNE) <= threshold:
            code = trial
    plant = fetch(code)
    if plant_model.search_band(plant, f_osc) != code:
        raise BenchError("the band search disagrees with the model's")
    return code, curves[code]


def kmod_lines(band, vtune, vmod_mid, vdd):
    lines = []
    for side, vmod in enumerate((vmod_mid - bench.KMOD_SPAN, vmod_mid + bench.KMOD_SPAN)):
        lines += [f".csparam bit{bit}at{side} = {level}"
                  for bit, level in enumerate(bench.band_levels(vdd, band).values())]
        lines += [f".csparam vtune{side} = {vtune:.6f}", f".csparam vmod{side} = {vmod:.6f}",
                  f".csparam stop{side} = {bench.KMOD_STOP}"]
    return "\n".join(lines)


def kmod_at(setup, band, vtune, vmod_mid):
    folder, seconds = bench.kmod_deck(setup, kmod_lines(band, vtune, vmod_mid, setup["vdd"]), 0)
    frequencies = []
    for side in range(2):
        t, v = measure.read_wrdata(os.path.join(folder, f"point{side}.txt"))
        read = t <= bench.KMOD_STOP
        frequencies.append(bench.fitted_frequency(t[read], v[read, 0] - v[read, 1], bench.KMOD_SETTLE))
    kmod = bench.gain([vmod_mid - bench.KMOD_SPAN, vmod_mid + bench.KMOD_SPAN], frequencies)
    if kmod <= 0:
        raise BenchError(f"Kmod {kmod / 1e6:.3f} MHz/V in {setup['dir']}: no modulation gain")
    return kmod, float(np.mean(frequencies)), seconds


def run_condition(setup, band, nominal_curve, f_osc):
    """LSB, Kmod and their product at one condition, in the corner's lock band.

    The band is held, as the logic searches only on a channel change, and
    vtune is moved to where the band reaches the channel again.
    """
    cpu = {}
    dac, cpu["dac"] = bench.dac_bench(setup)
    if nominal_curve is None:
        curve, cpu["band"] = bench.band_bench(setup, band)
    else:
        curve = nominal_curve
    vtune = plant_model.lock_vtune({"bands": [curve]}, band, f_osc)
    kmod, f_measured, cpu["kmod"] = kmod_at(setup, band, vtune, dac["zero"])
    lsb = dict(zip(bench.TRIMS, dac["lsb"]))[TRIM]
    return {"vdd": setup["vdd"], "temp": setup["temp"], "vtune": vtune, "vmod_zero": dac["zero"],
            "lsb": lsb, "lsb_all": dac["lsb"], "kmod": kmod, "f_measured": f_measured,
            "gain": lsb * kmod}, cpu


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    setup = corner()
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise BenchError("not run by signoff: SIGNOFF_TEMP unset")
    setup["temp"] = float(temp)
    if os.environ.get("DRIFT_HALF_STEP"):
        bench.KMOD_STEP /= 2
        bench.OSC_STEP /= 2
    limit = mismatch_limit()
    f_osc = 2 * CARRIER
    started = time.time()

    cpu = {}
    points = {}
    for name, (vdd, temp) in conditions(setup["vdd"], setup["temp"]).items():
        local = condition_setup(setup, name, vdd, temp)
        if name == "nominal":
            band, curve = lock_band(local, f_osc, cpu)
        else:
            curve = None
        points[name], seconds = run_condition(local, band, curve, f_osc)
        for key, value in seconds.items():
            cpu[key] = cpu.get(key, 0.0) + value

    nominal = points["nominal"]
    figures = drift_figures({name: point["gain"] for name, point in points.items()}, setup["vdd"],
                            setup["temp"], bench.TRIMS, nominal["lsb_all"], limit)

    print(f"# {setup['name']}: {CARRIER / 1e6:.1f} MHz in band {band}, trim {TRIM} "
          f"(the model bench's nominal), Kmod step {bench.KMOD_STEP * 1e12:.2f} ps, "
          "DAC and oscillator on transistors")
    print("# condition   vdd (V)  temp (C)  vtune (V)  vmod0 (V)  LSB (uV)  Kmod (MHz/V)  "
          "LSB*Kmod (Hz/code)  oscillator (MHz)")
    for name, point in points.items():
        print(f"# {name:10s} {point['vdd']:8.4f} {point['temp']:9.1f} {point['vtune']:10.4f} "
              f"{point['vmod_zero']:10.4f} {point['lsb'] * 1e6:9.3f} {point['kmod'] / 1e6:13.5f} "
              f"{point['gain']:19.3f} {point['f_measured'] / 1e6:17.3f}")
    # Kmod is a 0.4 MHz difference of two transient frequencies near 3.5 GHz,
    # and its reading scatters by about 0.5 % between step settings, so the
    # LSB and Kmod parts are printed apart: the LSB part is from operating points.
    supply_mv = 1e3 * SUPPLY_STEP * setup["vdd"]
    for part in ("lsb", "kmod"):
        values = {name: point[part] for name, point in points.items()}
        per_mv = symmetric_drift_pct(values["vdd_low"], values["nominal"], values["vdd_high"], supply_mv)
        per_k = symmetric_drift_pct(values["temp_low"], values["nominal"], values["temp_high"], TEMP_STEP)
        print(f"{part}_drift_pct_per_mv = {per_mv:.6g}")
        print(f"{part}_drift_pct_per_k = {per_k:.6g}")
    print(f"# budget: {limit:g} % row less {LMS_SHARE_PCT:g} % LMS less half a code "
          f"({figures['half_code_pct']:.3f} %) leaves {figures['drift_budget_pct']:.3f} %")
    print(f"# retrain_interval_s assumes a temperature slew of {TEMP_SLEW:g} K/s")
    for name in ("gain_drift_pct_per_mv", "gain_drift_pct_per_k", "half_code_pct", "drift_budget_pct",
                 "retrain_supply_mv", "retrain_kelvin", "retrain_interval_s"):
        print(f"{name} = {figures[name]:.6g}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    print(f"# wall {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
