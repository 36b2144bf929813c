# ==============================================================================
# frequency.py         frequency-domain figures of the model at a corner
# ==============================================================================

import numpy as np

import loop_gain
import modulation
import noise
import plant as plant_model

JITTER_CHANNELS = (1710e6, 1747.5e6, 1754.8e6, 1755.2e6, 1785e6)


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


def folded_spread_note(plant, carrier):
    """Least, median and largest folded MASH jitter with the tables moved by their reading difference."""
    if "charge_vcp" not in plant["pump"]:
        return "none, the plant holds no held-vcp tables with a second cycle"
    values = np.array(noise.folded_spread(plant, carrier)) * 1e15
    seeds = noise.SPREAD_SEEDS
    return (f"{values.min():.1f}, {np.median(values):.1f}, {values.max():.1f} fs (least, median, largest) "
            f"over seeds {seeds[0]} to {seeds[-1]}, each table point moved by its first less second cycle "
            f"times a normal deviate")


def training_extremes(plant):
    """Training loops at the smallest and largest loop gain over all band ends."""
    entries = []
    for lowest, highest in plant_model.band_channels(plant).values():
        for carrier in (lowest, highest):
            point = loop_gain.channel_loop(plant, carrier, loop_gain.TRAINING_CODE)
            entries.append((point, point["factor"]))
    return extreme(entries)[0], extreme(entries, largest=True)[0]


def frequency_rows(plant):
    """Figure name to a list of (label, value), rows first, then the extras."""
    plant_model.check_plant(plant)
    table = loop_gain.ICP_TABLE

    # loop at every band end
    bandwidth, margin, kvco, factor = [], [], [], []
    for band, (lowest, highest) in plant_model.band_channels(plant).items():
        for carrier in (lowest, highest):
            point = loop_gain.channel_loop(plant, carrier)
            figures = loop_gain.loop_figures(**point["loop"])
            label = f"band {band} {_megahertz(carrier)}"
            bandwidth.append((label, figures["bandwidth_hz"] / 1e6))
            margin.append((label, figures["phase_margin_deg"]))
            kvco.append((label, point["loop"]["kvco"] / 1e6))
            factor.append((label, point["factor"]))

    # jitter at the named channels and next to an integer N, the MASH term
    # from the event loop, which the two modes share with no modulation
    jitter, jitter_low_pass, by_source, spread = [], [], [], []
    for carrier in JITTER_CHANNELS:
        code = table[plant_model.search_band(plant, 2 * carrier)]
        label = _megahertz(carrier)
        folded = noise.folded_mash_jitter(plant, carrier)
        for mode, rows in (("two_point", jitter), ("low_pass", jitter_low_pass)):
            figures = noise.jitter_by_source(plant, carrier, mode, code, folded)
            rows.append((label, figures["total"] * 1e12))
        by_source += [(f"{label} {name}", value * 1e15) for name, value in figures.items()]
        spread.append((label, folded_spread_note(plant, carrier)))

    # modulation at the three channels
    flatness, doubled = [], []
    for carrier in plant_model.channels():
        code = table[plant_model.search_band(plant, 2 * carrier)]
        label = _megahertz(carrier)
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

    # pump codes of the register table
    words = ", ".join(f"0x{word:06x}" for word in loop_gain.ICP_REGISTER_RESET)
    icp = [("register reset", f"ICP_LOW and ICP_HIGH {words}, codes by band "
                              + " ".join(str(code) for code in table)
                              + f", training code {loop_gain.TRAINING_CODE}")]

    return {
        "bandwidth_mhz": bandwidth,
        "phase_margin_deg": margin,
        "jitter_ps": jitter,
        "jitter_low_pass_ps": jitter_low_pass,
        "jitter_by_source_fs": by_source,
        "flatness_db": flatness,
        "doubled_gain_error_db": doubled,
        "kvco_mhz_per_v": kvco,
        "loop_gain_factor": factor,
        "training_correlation_min": correlation["smallest"],
        "training_correlation_max": correlation["largest"],
        "dac_timing_ns": [(f"dac_delay {plant['dac']['delay_cycles']}", modulation.dac_timing(plant) * 1e9)],
        "trim_bias_pct": bias,
        "icp_code": icp,
        "mash_folded_spread": spread,
    }
