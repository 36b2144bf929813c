# ==============================================================================
# plant.py             block figures at one corner, bands and lock points
# ==============================================================================

import bisect
import json
import math

import numpy as np

F_REF         = 130e6
BANDS         = 16
PRESET_VTUNE  = 0.6
VTUNE_LOW     = 0.3
VTUNE_HIGH    = 0.9
BAND_BITS     = 4
CHANNELS      = (1710e6, 1747.5e6, 1785e6)
KMOD_BAND     = 8
RASTER_FIRST  = 1710.2e6
RASTER_STEP   = 200e3
RASTER_COUNT  = 374

KEYS = ("corner", "vdd", "temp", "f_ref", "bands", "kmod", "dac", "pump", "filter",
        "osc_noise", "ref_jitter_s2_hz", "div_jitter_s2_hz")
DAC_KEYS    = ("trim", "lsb_v", "pole_hz", "noise_v2_hz", "delay_cycles")
NOISE_KEYS  = ("osc_noise", "ref_jitter_s2_hz", "div_jitter_s2_hz")
PUMP_KEYS   = ("icp_full", "icp_training", "charge_full", "charge_training", "noise_a2_hz")
KMOD_KEYS   = ("carrier", "f_osc", "kmod", "band", "vtune")
CHARGE_CURRENTS = ("full", "training")
FILTER_KEYS = ("c1", "r2", "c2", "r3", "c3")


# ------------------------------------------------------------------------------
# Checking
# ------------------------------------------------------------------------------

def _number(value, name, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return float(value)


def _vector(values, name, length=None, minimum=2, positive=False, rising=False):
    if not isinstance(values, (list, tuple)):
        raise ValueError(f"{name} is not a list")
    numbers = [_number(value, f"{name}[{index}]", positive) for index, value in enumerate(values)]
    if length is not None and len(numbers) != length:
        raise ValueError(f"{name} holds {len(numbers)} values, {length} expected")
    if len(numbers) < minimum:
        raise ValueError(f"{name} holds {len(numbers)} values, at least {minimum} needed")
    if rising and any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise ValueError(f"{name} does not rise strictly")
    return numbers


def _section(plant, key, names, where="plant"):
    if key not in plant:
        raise KeyError(f"{where} has no {key}")
    section = plant[key]
    if not isinstance(section, dict):
        raise ValueError(f"{where}.{key} is not a table")
    for name in names:
        if name not in section:
            raise KeyError(f"{where}.{key} has no {name}")
    return section


def _table(section, key, x_name, y_name, where, y_positive=False):
    table = _section(section, key, (x_name, y_name), where)
    x = _vector(table[x_name], f"{where}.{key}.{x_name}", minimum=3, rising=True)
    _vector(table[y_name], f"{where}.{key}.{y_name}", length=len(x), positive=y_positive)


def _kmod(kmod):
    """A single Kmod (Hz/V), or a table of Kmod against the channel's oscillator frequency."""
    if not isinstance(kmod, dict):
        _number(kmod, "kmod")
        return
    for name in KMOD_KEYS:
        if name not in kmod:
            raise KeyError(f"plant.kmod has no {name}")
    f_osc = _vector(kmod["f_osc"], "kmod.f_osc", positive=True, rising=True)
    _vector(kmod["kmod"], "kmod.kmod", length=len(f_osc), positive=True)
    _vector(kmod["carrier"], "kmod.carrier", length=len(f_osc), positive=True, rising=True)
    _vector(kmod["vtune"], "kmod.vtune", length=len(f_osc), positive=True)
    bands = kmod["band"]
    if not isinstance(bands, list) or len(bands) != len(f_osc) or not all(
            isinstance(code, int) and not isinstance(code, bool) and 0 <= code < BANDS for code in bands):
        raise ValueError(f"kmod.band must hold one band code 0 to {BANDS - 1} a point")


def _charge_vcp(section):
    """Charge tables at held pump voltages, one for each current and vcp."""
    if not isinstance(section, dict):
        raise ValueError("pump.charge_vcp is not a table")
    for name in ("vcp",) + CHARGE_CURRENTS:
        if name not in section:
            raise KeyError(f"pump.charge_vcp has no {name}")
    vcp = _vector(section["vcp"], "pump.charge_vcp.vcp", minimum=1, positive=True, rising=True)
    for current in CHARGE_CURRENTS:
        tables = section[current]
        if not isinstance(tables, list) or len(tables) != len(vcp):
            raise ValueError(f"pump.charge_vcp.{current} must hold one table a vcp")
        for index, table in enumerate(tables):
            where = f"pump.charge_vcp.{current}[{index}]"
            _table({"table": table}, "table", "t_err", "q", where)
            _reading(table, where)


def _reading(table, where):
    """Cycles read at each point and the first less the second cycle's charge, where the bench gives them."""
    if ("reads" in table) != ("dq" in table):
        raise KeyError(f"{where} must hold both reads and dq, or neither")
    if "reads" not in table:
        return
    reads = table["reads"]
    if not isinstance(reads, list) or len(reads) != len(table["t_err"]) or not all(
            isinstance(count, int) and not isinstance(count, bool) and count >= 1 for count in reads):
        raise ValueError(f"{where}.reads must hold a count of one or more cycles a point")
    dq = _vector(table["dq"], f"{where}.dq", length=len(reads), minimum=1)
    if any(value != 0 for value, count in zip(dq, reads) if count == 1):
        raise ValueError(f"{where}.dq must be zero at a point read in one cycle")


def check_plant(plant, noise=True):
    """Raise on a missing key, a value that is not finite or a wrong length.

    The event-driven loop reads no noise density, so it checks with
    noise=False and a bench that benches only the loop's blocks passes.
    """
    if not isinstance(plant, dict):
        raise ValueError("plant is not a table")
    for key in KEYS:
        if key in NOISE_KEYS and not noise:
            continue
        if key not in plant:
            raise KeyError(f"plant has no {key}")

    if not isinstance(plant["corner"], str) or not plant["corner"]:
        raise ValueError("corner must be a name")
    _number(plant["vdd"], "vdd")
    _number(plant["temp"], "temp", positive=False)
    _number(plant["f_ref"], "f_ref")
    _kmod(plant["kmod"])
    if noise:
        _number(plant["ref_jitter_s2_hz"], "ref_jitter_s2_hz")
        _number(plant["div_jitter_s2_hz"], "div_jitter_s2_hz")

    # bands
    bands = plant["bands"]
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise ValueError(f"bands must list {BANDS} bands")
    codes = []
    for index, band in enumerate(bands):
        where = f"bands[{index}]"
        if not isinstance(band, dict):
            raise ValueError(f"{where} is not a table")
        for name in ("band", "vtune", "f_osc"):
            if name not in band:
                raise KeyError(f"{where} has no {name}")
        code = band["band"]
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < BANDS:
            raise ValueError(f"{where}.band is not a code 0 to {BANDS - 1}: {code!r}")
        codes.append(code)
        vtune = _vector(band["vtune"], f"{where}.vtune", minimum=4, rising=True)
        _vector(band["f_osc"], f"{where}.f_osc", length=len(vtune), positive=True)
    if sorted(codes) != list(range(BANDS)):
        raise ValueError("bands must hold every code once")

    # blocks
    dac = _section(plant, "dac", [key for key in DAC_KEYS if noise or key != "noise_v2_hz"])
    trim = dac["trim"]
    if not isinstance(trim, list) or not all(isinstance(code, int) and not isinstance(code, bool)
                                             for code in trim):
        raise ValueError("dac.trim must list codes")
    _vector(trim, "dac.trim", minimum=2, positive=False, rising=True)
    _vector(dac["lsb_v"], "dac.lsb_v", length=len(trim), positive=True)
    _number(dac["pole_hz"], "dac.pole_hz")
    if noise:
        _number(dac["noise_v2_hz"], "dac.noise_v2_hz")
    delay = dac["delay_cycles"]
    if isinstance(delay, bool) or not isinstance(delay, int) or not 0 <= delay <= 7:
        raise ValueError(f"dac.delay_cycles must be a code 0 to 7: {delay!r}")

    pump = _section(plant, "pump", [key for key in PUMP_KEYS if noise or key != "noise_a2_hz"])
    _number(pump["icp_full"], "pump.icp_full")
    _number(pump["icp_training"], "pump.icp_training")
    _table(pump, "charge_full", "t_err", "q", "pump")
    _table(pump, "charge_training", "t_err", "q", "pump")
    if "charge_vcp" in pump:
        _charge_vcp(pump["charge_vcp"])
    if noise:
        _table(pump, "noise_a2_hz", "f", "s", "pump", y_positive=True)

    filter_values = _section(plant, "filter", FILTER_KEYS)
    for name in FILTER_KEYS:
        _number(filter_values[name], f"filter.{name}")

    if not noise:
        return plant
    _table(plant, "osc_noise", "f", "l_dbc_hz", "plant")
    osc_noise = plant["osc_noise"]
    if osc_noise["f"][0] <= 0:
        raise ValueError("osc_noise.f must be positive offsets")
    if any(value >= 0 for value in osc_noise["l_dbc_hz"]):
        raise ValueError("osc_noise.l_dbc_hz must lie below 0 dBc/Hz")
    return plant


def load_plant(path):
    """Read a corner's plant.json and check it."""
    with open(path) as handle:
        plant = json.load(handle)
    return check_plant(plant)


# ------------------------------------------------------------------------------
# Pump charge at a vcp
# ------------------------------------------------------------------------------

def charge_at(plant, current, vcp):
    """(t_err, q) lists of the charge characteristic at a pump voltage.

    Tables benched at held vcp are blended linearly in vcp on the union of
    their time errors, and held at the end tables outside their span. A
    plant with no such tables gives its single table, which was benched
    with vcp free near the preset.
    """
    if current not in CHARGE_CURRENTS:
        raise ValueError(f"no charge table for the {current!r} current")
    pump = plant["pump"]
    if "charge_vcp" not in pump:
        table = pump["charge_" + current]
        return [float(t) for t in table["t_err"]], [float(q) for q in table["q"]]

    section = pump["charge_vcp"]
    levels = [float(value) for value in section["vcp"]]
    tables = section[current]
    index = min(max(bisect.bisect_right(levels, vcp), 1), len(levels) - 1) if len(levels) > 1 else 0
    if len(levels) == 1 or vcp <= levels[0]:
        chosen = [(tables[0], 1.0)]
    elif vcp >= levels[-1]:
        chosen = [(tables[-1], 1.0)]
    else:
        share = (vcp - levels[index - 1]) / (levels[index] - levels[index - 1])
        chosen = [(tables[index - 1], 1 - share), (tables[index], share)]
    grid = np.unique(np.concatenate([np.asarray(table["t_err"], dtype=float) for table, _ in chosen]))
    q = sum(weight * np.interp(grid, table["t_err"], table["q"]) for table, weight in chosen)
    return grid.tolist(), np.asarray(q, dtype=float).tolist()


# ------------------------------------------------------------------------------
# Typical corner
# ------------------------------------------------------------------------------

def _charge_table(icp, offset):
    # Gain is exactly icp at the zero and leans 15% either way towards the ends
    # of the sweep, so no code path can treat the table as a line.
    t_err = np.linspace(-1.5e-9, 1.5e-9, 31)
    skew = t_err - offset
    q = icp * skew * (1 + 0.15 * np.tanh(skew / 0.5e-9))
    return {"t_err": t_err.tolist(), "q": q.tolist()}


def typical_plant():
    """A plant built from the typical figures of earlier schematic runs.

    Gains, currents, filter values, DAC figures and the bank's span are those
    runs' values. The tuning curves are a parabolic Kvco shape through their
    Kvco figures, and the charge tables are shaped around the zeros that
    the bleed pump gave at 0.6 V (-725 ps full, -653 ps training). The
    noise densities were never benched. They are estimates sized to the
    jitter budget and serve tests and plots only, as does the charge of a
    code change, which sits at the 10 fC bound with opposite signs.
    """
    vtune = np.round(np.arange(VTUNE_LOW, VTUNE_HIGH + 1e-9, 0.1), 3)

    # Kvco of band 7: 105.4 MHz/V at 0.6 V, 68 MHz/V at 0.85 V, scaled by f^3
    peak_gain = 106.47e6
    curvature = 427.4e6
    peak_vtune = 0.55
    step = 33.6e6
    lowest_centre = 3.2446e9
    reference_f = lowest_centre + 7 * step

    def swing(v):
        return peak_gain * (v - PRESET_VTUNE) - curvature * ((v - peak_vtune) ** 3 - (PRESET_VTUNE - peak_vtune) ** 3) / 3

    bands = []
    for code in range(BANDS):
        centre = lowest_centre + code * step
        scale = (centre / reference_f) ** 3
        bands.append({"band": code, "vtune": vtune.tolist(),
                      "f_osc": (centre + scale * swing(vtune)).tolist()})

    trim = list(range(128))
    nominal_lsb = 0.44e-3 / (0.60 + 0.00945 * 42)
    lsb = [nominal_lsb * (0.60 + 0.00945 * code) for code in trim]

    noise_f = np.logspace(3, 8, 26)
    osc_f = np.logspace(3, 8, 26)
    osc_l = 10 * np.log10(10 ** (-118 / 10) * (1e6 / osc_f) ** 2 * (1 + 1e5 / osc_f) + 10 ** (-150 / 10))

    return {
        "corner": "typ",
        "vdd": 1.2,
        "temp": 27.0,
        "f_ref": F_REF,
        "bands": bands,
        "kmod": 2.08e6,
        "dac": {"trim": trim, "lsb_v": lsb, "pole_hz": 8.1e6, "noise_v2_hz": 9e-16,
                "delay_cycles": 3},
        "pump": {"icp_full": 101.7e-6, "icp_training": 12.5e-6,
                 "charge_full": _charge_table(101.7e-6, -725e-12),
                 "charge_training": _charge_table(12.5e-6, -653e-12),
                 "noise_a2_hz": {"f": noise_f.tolist(),
                                 "s": (4e-24 * (1 + 1e5 / noise_f)).tolist()}},
        "filter": {"c1": 5.2e-12, "r2": 11.9e3, "c2": 101e-12, "r3": 42e3, "c3": 0.52e-12},
        "osc_noise": {"f": osc_f.tolist(), "l_dbc_hz": osc_l.tolist()},
        "ref_jitter_s2_hz": 1.5e-31,
        "div_jitter_s2_hz": 0.8e-31,
    }


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def band_curve(plant, band):
    """(vtune, f_osc) arrays of one band code."""
    for entry in plant["bands"]:
        if entry["band"] == band:
            return np.asarray(entry["vtune"], dtype=float), np.asarray(entry["f_osc"], dtype=float)
    raise ValueError(f"no band {band!r} in the plant")


def _cubic(plant, band):
    vtune, f_osc = band_curve(plant, band)
    return np.polynomial.Polynomial.fit(vtune, f_osc, 3), vtune


def band_frequency(plant, band, vtune):
    """Oscillator frequency of a band at vtune, from a cubic fit of its curve."""
    fit, points = _cubic(plant, band)
    if np.any(np.asarray(vtune) < points[0] - 1e-9) or np.any(np.asarray(vtune) > points[-1] + 1e-9):
        raise ValueError(f"vtune {vtune} lies outside the benched {points[0]} to {points[-1]} V")
    return fit(vtune)


def kvco_at(plant, band, vtune):
    """Local slope (Hz/V) of a band's curve at vtune, from a cubic fit of all points."""
    fit, points = _cubic(plant, band)
    if np.any(np.asarray(vtune) < points[0] - 1e-9) or np.any(np.asarray(vtune) > points[-1] + 1e-9):
        raise ValueError(f"vtune {vtune} lies outside the benched {points[0]} to {points[-1]} V")
    return fit.deriv()(vtune)


def band_step(plant):
    """Nominal band step (Hz), the mean spacing of the band centres at the preset."""
    low = band_frequency(plant, 0, PRESET_VTUNE)
    high = band_frequency(plant, BANDS - 1, PRESET_VTUNE)
    return (high - low) / (BANDS - 1)


# ------------------------------------------------------------------------------
# Modulation gain
# ------------------------------------------------------------------------------

def power_interp(x, xs, ys):
    """ys at x on straight lines in log-log, the end segments carried on beyond the points."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError("a power-law interpolation needs two points or more, one y each")
    index = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    x0, x1 = xs[index - 1], xs[index]
    y0, y1 = ys[index - 1], ys[index]
    exponent = math.log(y1 / y0) / math.log(x1 / x0)
    return y0 * (x / x0) ** exponent


def kmod_at(plant, f_osc):
    """Kmod (Hz/V) at an oscillator frequency.

    A benched table is interpolated between its channels as a power law. A
    single figure was benched at band 8 and the preset vtune, and is scaled
    from there by f^3.
    """
    kmod = plant["kmod"]
    if isinstance(kmod, dict):
        return power_interp(float(f_osc), [float(f) for f in kmod["f_osc"]], [float(k) for k in kmod["kmod"]])
    return float(kmod) * (f_osc / float(band_frequency(plant, KMOD_BAND, PRESET_VTUNE))) ** 3


# ------------------------------------------------------------------------------
# Band search and lock
# ------------------------------------------------------------------------------

def search_band(plant, f_osc):
    """Band code that the 4-bit search picks for an oscillator target.

    Each trial band runs at the preset vtune against the target raised by half
    a nominal step, and the trial bit is kept when the band is still slow.
    """
    threshold = f_osc + band_step(plant) / 2
    code = 0
    for bit in reversed(range(BAND_BITS)):
        trial = code | (1 << bit)
        if band_frequency(plant, trial, PRESET_VTUNE) <= threshold:
            code = trial
    return code


def lock_vtune(plant, band, f_osc):
    """vtune at which a band reaches f_osc, on its fitted curve."""
    fit, points = _cubic(plant, band)
    low, high = fit(points[0]), fit(points[-1])
    if not low <= f_osc <= high:
        raise ValueError(f"band {band} spans {low / 1e6:.1f} to {high / 1e6:.1f} MHz "
                         f"and cannot reach {f_osc / 1e6:.1f} MHz")
    roots = (fit - f_osc).roots()
    roots = roots[np.abs(roots.imag) < 1e-9].real
    roots = roots[(roots >= points[0] - 1e-9) & (roots <= points[-1] + 1e-9)]
    if roots.size != 1:
        raise ValueError(f"band {band} reaches {f_osc / 1e6:.1f} MHz at {roots.size} voltages")
    return float(roots[0])


def lock_point(plant, f_osc):
    """(band, vtune) at which the loop locks to an oscillator frequency."""
    band = search_band(plant, f_osc)
    return band, lock_vtune(plant, band, f_osc)


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

def channels():
    """The three carrier frequencies that every figure is printed at (Hz)."""
    return CHANNELS


def raster():
    """Every carrier of the 200 kHz raster and the three named channels (Hz)."""
    grid = RASTER_FIRST + RASTER_STEP * np.arange(RASTER_COUNT)
    return np.unique(np.round(np.concatenate([grid, CHANNELS])))


def division_ratio(plant, f_carrier):
    """N at a carrier frequency, with the oscillator at twice the carrier."""
    return 2 * f_carrier / plant["f_ref"]


def band_channels(plant):
    """Lowest and highest carrier (Hz) of every band the search picks, by band."""
    picked = {}
    for carrier in raster():
        band = search_band(plant, 2 * carrier)
        low, high = picked.get(band, (carrier, carrier))
        picked[band] = (min(low, carrier), max(high, carrier))
    return dict(sorted(picked.items()))


def raster_channel(carrier):
    """The raster channel nearest a carrier (Hz)."""
    return RASTER_FIRST + RASTER_STEP * round((carrier - RASTER_FIRST) / RASTER_STEP)


def kmod_channels(plant):
    """Carriers (Hz) at which Kmod is benched, rising.

    The three named channels, and the middle raster channel of the band next
    to each end channel's lock band, inwards.
    """
    picked = band_channels(plant)
    inner = []
    for carrier, inwards in ((CHANNELS[0], 1), (CHANNELS[-1], -1)):
        band = search_band(plant, 2 * carrier) + inwards
        if band not in picked:
            raise ValueError(f"no channel locks in band {band}, next to {carrier / 1e6:.1f} MHz")
        lowest, highest = picked[band]
        inner.append(raster_channel((lowest + highest) / 2))
    return sorted(set(CHANNELS) | set(inner))
