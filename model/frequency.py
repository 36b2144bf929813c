# ==============================================================================
# frequency.py         frequency-domain figures of the model at a corner
# ==============================================================================

import numpy as np

import loop_gain
import modulation
import noise
import plant as plant_model

LOCK_LOW     = 0.35
LOCK_HIGH    = 0.85
THIRDS       = 3
RUN_CODES    = (1, 2, 3, 4, 5, 6, 7)
TRAINING     = 0

# The loop gain was shown to hold 0.7 to 1.3 MHz and 50 degrees over x0.77 to
# x1.27. Icp R2 tracking (+/-5%) and the rest (+/-3%) take their share of that
# spread, so the factor at a lock point must stay inside the remainder.
FACTOR_LOW   = 0.77 / (0.95 * 0.97)
FACTOR_HIGH  = 1.27 / (1.05 * 1.03)


# ------------------------------------------------------------------------------
# Pump code per band
# ------------------------------------------------------------------------------

def third_of(vtune):
    """Coarse reading of a lock voltage: 0, 1 or 2 over 0.35 to 0.85 V."""
    width = (LOCK_HIGH - LOCK_LOW) / THIRDS
    return int(np.clip((vtune - LOCK_LOW) // width, 0, THIRDS - 1))


def third_centre(third):
    width = (LOCK_HIGH - LOCK_LOW) / THIRDS
    return LOCK_LOW + (third + 0.5) * width


def nearest_code(plant, kvco, n):
    """icp code whose loop gain factor lies nearest one, on a log scale."""
    r2 = plant["filter"]["r2"]
    factors = [loop_gain.gain_factor(loop_gain.code_current(plant, code), kvco, n, r2)
               for code in RUN_CODES]
    return RUN_CODES[int(np.argmin(np.abs(np.log(factors))))]


def icp_codes(plant):
    """icp[2:0] per band, and per band and vtune third if one code is not enough.

    A band's code is chosen at its mid channel. One code is enough when the
    band's lowest and highest channel keep the factor inside FACTOR_LOW to
    FACTOR_HIGH.
    """
    picked = plant_model.band_channels(plant)
    per_band = {}
    ends = {}
    enough = True
    for band, (lowest, highest) in picked.items():
        middle = (lowest + highest) / 2
        channel = loop_gain.channel_loop(plant, middle)
        if channel["band"] != band:
            raise ValueError(f"the mid channel of band {band} locks in band {channel['band']}")
        per_band[band] = nearest_code(plant, channel["loop"]["kvco"], channel["loop"]["n"])
        ends[band] = []
        for carrier in (lowest, highest):
            point = loop_gain.channel_loop(plant, carrier, per_band[band])
            ends[band].append(point)
            if not FACTOR_LOW <= point["factor"] <= FACTOR_HIGH:
                enough = False

    per_third = {}
    for band, (lowest, highest) in picked.items():
        n = (lowest + highest) / plant["f_ref"]
        per_third[band] = tuple(
            nearest_code(plant, float(plant_model.kvco_at(plant, band, third_centre(third))), n)
            for third in range(THIRDS))
    return {"per_band": per_band, "enough": enough, "per_third": per_third, "ends": ends}


def run_code(codes, band, vtune):
    """icp code in use at a lock point."""
    if codes["enough"]:
        return codes["per_band"][band]
    return codes["per_third"][band][third_of(vtune)]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _megahertz(carrier):
    return f"{carrier / 1e6:.1f} MHz"


def extreme(entries, largest=False):
    """The (label, value) entry of smallest or largest value."""
    if not entries:
        raise ValueError("no entries to pick from")
    values = np.array([value for _, value in entries], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("an entry is not finite")
    return entries[int(np.argmax(values) if largest else np.argmin(values))]


def training_extremes(plant):
    """Training loops at the smallest and largest loop gain over all band ends."""
    entries = []
    for lowest, highest in plant_model.band_channels(plant).values():
        for carrier in (lowest, highest):
            point = loop_gain.channel_loop(plant, carrier, TRAINING)
            entries.append((point, point["factor"]))
    return extreme(entries)[0], extreme(entries, largest=True)[0]


def frequency_rows(plant):
    """Figure name to a list of (label, value), rows first, then the extras."""
    plant_model.check_plant(plant)
    codes = icp_codes(plant)

    # loop at every band end
    bandwidth, margin, kvco, factor = [], [], [], []
    for band, (lowest, highest) in plant_model.band_channels(plant).items():
        for carrier in (lowest, highest):
            band_here, vtune = plant_model.lock_point(plant, 2 * carrier)
            point = loop_gain.channel_loop(plant, carrier, run_code(codes, band_here, vtune))
            figures = loop_gain.loop_figures(**point["loop"])
            label = f"band {band} {_megahertz(carrier)}"
            bandwidth.append((label, figures["bandwidth_hz"] / 1e6))
            margin.append((label, figures["phase_margin_deg"]))
            kvco.append((label, point["loop"]["kvco"] / 1e6))
            factor.append((label, point["factor"]))

    # jitter and modulation at the three channels
    jitter, jitter_low_pass, flatness, doubled = [], [], [], []
    for carrier in plant_model.channels():
        band, vtune = plant_model.lock_point(plant, 2 * carrier)
        code = run_code(codes, band, vtune)
        label = _megahertz(carrier)
        jitter.append((label, noise.jitter_by_source(plant, carrier, "two_point", code)["total"] * 1e12))
        jitter_low_pass.append((label, noise.jitter_by_source(plant, carrier, "low_pass", code)["total"] * 1e12))
        loop = loop_gain.channel_loop(plant, carrier, code)["loop"]
        flatness.append((label, modulation.flatness_db(plant, loop)))
        doubled.append((label, modulation.doubled_gain_error_db(plant, loop)))

    # training
    smallest, largest = training_extremes(plant)
    correlation = {}
    bias = []
    for name, point in (("smallest", smallest), ("largest", largest)):
        correlation[name] = [(f"{half * 1e6:.1f} us", modulation.training_correlation(point["loop"], half))
                             for half in modulation.HALF_PERIODS]
        bias.append((f"{name} gain {modulation.CHOSEN_HALF * 1e6:.1f} us",
                     100 * modulation.trim_bias(plant, point["loop"], modulation.CHOSEN_HALF)))

    # pump codes in use
    if codes["enough"]:
        icp = [(f"band {band}", code) for band, code in codes["per_band"].items()]
    else:
        icp = [(f"band {band} third {third}", code)
               for band, thirds in codes["per_third"].items() for third, code in enumerate(thirds)]

    return {
        "bandwidth_mhz": bandwidth,
        "phase_margin_deg": margin,
        "jitter_ps": jitter,
        "jitter_low_pass_ps": jitter_low_pass,
        "flatness_db": flatness,
        "doubled_gain_error_db": doubled,
        "kvco_mhz_per_v": kvco,
        "loop_gain_factor": factor,
        "training_correlation_min": correlation["smallest"],
        "training_correlation_max": correlation["largest"],
        "dac_timing_ns": [(f"dac_delay {plant['dac']['delay_cycles']}", modulation.dac_timing(plant) * 1e9)],
        "trim_bias_pct": bias,
        "icp_code": icp,
    }
