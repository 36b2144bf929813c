# ==============================================================================
# test_model_frequency.py  loop, noise and modulation figures of the model
# ==============================================================================

import json
import math

import numpy as np
import pytest

import frequency
import loop_gain
import modulation
import noise
import plant

SIZED = dict(icp=100e-6, kvco=87e6, n=26.9, c1=5.2e-12, r2=11.9e3, c2=101e-12, r3=42e3, c3=0.52e-12)


def linear_charge(icp, offset):
    t_err = np.linspace(-1.5e-9, 1.5e-9, 31)
    return t_err, icp * (t_err - offset)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def test_hand_case_from_charge_table():
    # Design review, loop gain finding: 0.6 MHz, 0.98 MHz, 59 degrees, 1.5 dB.
    # A 2 pi slip moves the bandwidth past 1.3 MHz, far outside 5%.
    t_err, q = linear_charge(100e-6, 160e-12)
    loop = dict(SIZED, icp=loop_gain.pump_current(t_err, q))
    figures = loop_gain.loop_figures(**loop)
    assert figures["crossover_hz"] == pytest.approx(0.6e6, rel=0.05)
    assert figures["bandwidth_hz"] == pytest.approx(0.98e6, rel=0.05)
    assert figures["phase_margin_deg"] == pytest.approx(59, abs=2)
    assert figures["peaking_db"] == pytest.approx(1.5, abs=0.3)

    slipped = loop_gain.loop_figures(**dict(loop, icp=loop["icp"] * 2 * math.pi))
    assert slipped["bandwidth_hz"] > 1.3e6


def test_pump_current_and_offset_from_table():
    t_err, q = linear_charge(101.7e-6, 160e-12)
    assert loop_gain.lock_offset(t_err, q) == pytest.approx(160e-12, abs=1e-15)
    assert loop_gain.pump_current(t_err, q) == pytest.approx(101.7e-6, rel=1e-9)

    # gain of 1.3 above a zero on a table point and 0.7 below it: the slope is their mean
    t_err, q = linear_charge(101.7e-6, 200e-12)
    bent = np.where(t_err > 200e-12, 1.3, 0.7) * q
    assert loop_gain.lock_offset(t_err, bent) == pytest.approx(200e-12, abs=1e-15)
    assert loop_gain.pump_current(t_err, bent) == pytest.approx(101.7e-6, rel=1e-6)


def test_pump_table_with_wrong_sign_or_two_zeros_fails():
    t_err, q = linear_charge(100e-6, 0)
    with pytest.raises(ValueError):
        loop_gain.lock_offset(t_err, -q)
    with pytest.raises(ValueError):
        loop_gain.lock_offset(t_err, q * (np.abs(t_err) - 1e-9))
    with pytest.raises(ValueError):
        loop_gain.lock_offset(t_err, np.where(t_err > 0, np.nan, q))


def test_polynomials_match_gain():
    f = np.array([1e4, 3e5, 1e6, 2e7])
    scale = 2 * math.pi * 1e6
    numerator, denominator = loop_gain.loop_polynomials(scale=scale, **SIZED)
    x = 2j * math.pi * f / scale
    ratio = (np.polynomial.polynomial.polyval(x, numerator)
             / np.polynomial.polynomial.polyval(x, denominator))
    assert np.allclose(ratio, loop_gain.open_loop_gain(f, **SIZED), rtol=1e-9)


def test_filter_transfers():
    s = 2j * math.pi * np.array([1e3, 1e6, 1e8])
    values = {name: SIZED[name] for name in ("c1", "r2", "c2", "r3", "c3")}
    impedance, through_r2, through_r3 = loop_gain.filter_transfers(s, **values)
    assert np.allclose(impedance, loop_gain.filter_impedance(s, **values), rtol=1e-12)
    # far above every corner C1 and C3 short the R2 source and R3's drops across C3
    high = 2j * math.pi * 1e10
    _, _, far = loop_gain.filter_transfers(high, **values)
    assert abs(far) == pytest.approx(1 / abs(1 + high * SIZED["r3"] * SIZED["c3"]), rel=0.01)
    assert np.all(np.abs(through_r2) < 1)


def test_gain_factor_at_design_point():
    assert loop_gain.gain_factor(100e-6, 87e6, 26.9, 11.9e3) == pytest.approx(1.0)
    assert loop_gain.gain_factor(50e-6, 87e6, 26.9, 11.9e3) == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

def test_kvco_on_a_cubic_curve():
    vtune = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
    coefficients = (3.3e9, 150e6, 40e6, -90e6)
    curve = [sum(c * v ** k for k, c in enumerate(coefficients)) for v in vtune]
    typical = plant.typical_plant()
    typical["bands"][4] = {"band": 4, "vtune": vtune, "f_osc": curve}
    for v in (0.35, 0.6, 0.85):
        slope = coefficients[1] + 2 * coefficients[2] * v + 3 * coefficients[3] * v ** 2
        assert plant.kvco_at(typical, 4, v) == pytest.approx(slope, rel=1e-6)
    with pytest.raises(ValueError):
        plant.kvco_at(typical, 4, 0.95)


def test_typical_kvco_at_preset_band():
    typical = plant.typical_plant()
    assert plant.kvco_at(typical, 7, 0.6) == pytest.approx(105.4e6, rel=0.005)


def test_lock_point_within_half_a_step():
    typical = plant.typical_plant()
    step = plant.band_step(typical)
    for carrier in plant.raster():
        band, vtune = plant.lock_point(typical, 2 * carrier)
        centre = plant.band_frequency(typical, band, plant.PRESET_VTUNE)
        assert abs(centre - 2 * carrier) <= step / 2 * 1.05
        assert plant.band_frequency(typical, band, vtune) == pytest.approx(2 * carrier, rel=1e-9)


def test_band_channels_cover_the_raster_in_order():
    picked = plant.band_channels(plant.typical_plant())
    bands = list(picked)
    assert bands == sorted(bands)
    assert picked[bands[0]][0] == pytest.approx(1710e6)
    assert picked[bands[-1]][1] == pytest.approx(1785e6)
    for band, following in zip(bands, bands[1:]):
        assert picked[following][0] == pytest.approx(picked[band][1] + 200e3)


def test_load_plant_reads_typical(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(plant.typical_plant()))
    assert plant.load_plant(path)["pump"]["icp_full"] == pytest.approx(101.7e-6)


def test_load_plant_fails_on_missing_key(tmp_path):
    broken = plant.typical_plant()
    del broken["filter"]["r3"]
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(KeyError):
        plant.load_plant(path)

    broken = plant.typical_plant()
    del broken["kmod"]
    path.write_text(json.dumps(broken))
    with pytest.raises(KeyError):
        plant.load_plant(path)


def test_load_plant_fails_on_nan_and_length(tmp_path):
    broken = plant.typical_plant()
    broken["bands"][3]["f_osc"][2] = float("nan")
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(ValueError):
        plant.load_plant(path)

    broken = plant.typical_plant()
    broken["dac"]["lsb_v"] = broken["dac"]["lsb_v"][:-1]
    path.write_text(json.dumps(broken))
    with pytest.raises(ValueError):
        plant.load_plant(path)

    broken = plant.typical_plant()
    broken["bands"] = broken["bands"][:15]
    path.write_text(json.dumps(broken))
    with pytest.raises(ValueError):
        plant.load_plant(path)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_jitter_of_flat_density():
    f = noise.carrier_grid()
    density = np.full_like(f, 1e-14)
    expected = math.sqrt(1e-14 * (40e6 - 10e3)) / (2 * math.pi * 1.75e9)
    assert noise.integrated_jitter(f, density, 1.75e9) == pytest.approx(expected, rel=1e-9)


def test_jitter_of_first_order_loop():
    # A 1/f^2 source through 1/(1 + L) of a first-order loop at 1 MHz.
    corner = 1e6
    level = 1e-2
    f = noise.carrier_grid(20001)
    density = level / f ** 2 * f ** 2 / (f ** 2 + corner ** 2)
    power = level / corner * (math.atan(40e6 / corner) - math.atan(10e3 / corner))
    expected = math.sqrt(power) / (2 * math.pi * 1.75e9)
    assert noise.integrated_jitter(f, density, 1.75e9) == pytest.approx(expected, rel=1e-4)


def test_jitter_needs_the_whole_band():
    f = np.logspace(4.5, np.log10(40e6), 100)
    with pytest.raises(ValueError):
        noise.integrated_jitter(f, np.ones_like(f), 1.75e9)
    f = noise.carrier_grid()
    with pytest.raises(ValueError):
        noise.integrated_jitter(f, -np.ones_like(f), 1.75e9)


def test_mash_shaping_is_third_order():
    f_ref = 130e6
    low = noise.mash_density(np.array([1e4, 2e4]), f_ref)
    assert low[1] / low[0] == pytest.approx(16, rel=1e-3)
    expected = (2 * math.pi) ** 2 * (2 / 12) / f_ref * (2 * math.pi * 1e4 / f_ref) ** 4
    assert low[0] == pytest.approx(expected, rel=1e-3)


def test_carrier_noise_is_a_quarter_above_the_loop():
    typical = plant.typical_plant()
    f = np.array([40e6])
    _, carrier = noise.carrier_phase_noise(typical, 1747.5e6, f=f)
    free = noise.oscillator_density(typical, f)
    assert carrier["oscillator"][0] == pytest.approx(free[0] / 4, rel=0.02)


def test_reference_jitter_passes_in_band():
    # In band the loop copies reference phase times N; the carrier's time jitter
    # equals the reference's.
    typical = plant.typical_plant()
    f = np.array([10e3])
    _, carrier = noise.carrier_phase_noise(typical, 1747.5e6, f=f)
    time_density = carrier["reference"][0] / (2 * math.pi * 1747.5e6) ** 2
    assert time_density == pytest.approx(typical["ref_jitter_s2_hz"], rel=0.01)


# ------------------------------------------------------------------------------
# Modulation
# ------------------------------------------------------------------------------

def test_ideal_two_point_is_flat():
    f = np.logspace(3, 8, 1001)
    transfer = modulation.two_point_transfer(f, SIZED)
    assert np.max(np.abs(np.abs(transfer) - 1)) < 1e-9


def test_doubled_gain_error():
    # H = 1 + 1/(1 + L): one at low offsets, two far above the loop.
    f = modulation.flat_grid()
    gain = loop_gain.open_loop_gain(f, **SIZED)
    known = np.max(np.abs(20 * np.log10(np.abs(1 + 1 / (1 + gain)))))
    transfer = modulation.two_point_transfer(f, SIZED, gain=2.0)
    assert np.max(np.abs(20 * np.log10(np.abs(transfer)))) == pytest.approx(known, rel=1e-9)
    assert known > 3
    far = modulation.two_point_transfer(np.array([1e3, 1e9]), SIZED, gain=2.0)
    assert abs(far[0]) == pytest.approx(1, abs=1e-3)
    assert abs(far[1]) == pytest.approx(2, abs=1e-3)


def test_dac_timing():
    # Design review, DAC timing finding: about 26 ns of lead at dac_delay 0
    typical = plant.typical_plant()
    pole_lag = 1 / (2 * math.pi * 8.1e6)
    assert modulation.dac_timing(typical, 0) == pytest.approx(6 / 130e6 - pole_lag, rel=1e-9)
    assert modulation.dac_timing(typical, 0) * 1e9 == pytest.approx(26.5, abs=0.1)
    assert modulation.dac_timing(typical, 3) * 1e9 == pytest.approx(3.43, abs=0.01)


def test_matched_trim():
    typical = plant.typical_plant()
    preset = float(plant.band_frequency(typical, plant.KMOD_BAND, plant.PRESET_VTUNE))
    trim = modulation.matched_trim(typical, preset)
    assert modulation.gain_ratio(typical, trim, preset) == pytest.approx(1, rel=1e-3)
    assert 42 < trim < 60

    # a tenth more Kmod at the top of the band needs a tenth less LSB there
    typical["kmod"] = {"carrier": [1710e6, 1785e6], "f_osc": [3420e6, 3570e6], "kmod": [2.0e6, 2.2e6],
                       "band": [5, 10], "vtune": [0.68, 0.51]}
    low, high = modulation.matched_trim(typical, 3420e6), modulation.matched_trim(typical, 3570e6)
    assert modulation.gain_ratio(typical, low, 3420e6) == pytest.approx(1, rel=1e-3)
    assert modulation.gain_ratio(typical, high, 3570e6) == pytest.approx(1, rel=1e-3)
    assert modulation.gain_ratio(typical, low, 3570e6) == pytest.approx(1.1, rel=1e-3)


def test_trim_bias_follows_lead():
    typical = plant.typical_plant()
    typical["dac"]["pole_hz"] = 1e15
    training = dict(SIZED, icp=12.5e-6)
    assert modulation.trim_bias(typical, training, 2.5e-6, lead=0.0) == pytest.approx(0, abs=1e-9)
    leading = modulation.trim_bias(typical, training, 2.5e-6, lead=26e-9)
    lagging = modulation.trim_bias(typical, training, 2.5e-6, lead=-26e-9)
    assert leading > 0.005 and lagging < -0.005


def test_training_correlation():
    # Design review, training finding: 112 kHz and 37 degrees at an eighth of
    # the pump current, and a sign change between 4 and 6 us.
    training = dict(SIZED, icp=12.5e-6)
    figures = loop_gain.loop_figures(**dict(training, f_low=1e2, f_high=1e8))
    assert figures["crossover_hz"] == pytest.approx(112e3, rel=0.03)
    assert figures["phase_margin_deg"] == pytest.approx(37, abs=1.5)
    assert 0.79 <= modulation.training_correlation(training, 2.5e-6) <= 1.17
    assert modulation.training_correlation(training, 6e-6) < -0.3
    weak = dict(training, icp=1e-12)
    assert modulation.training_correlation(weak, 2.5e-6) == pytest.approx(1, abs=1e-6)


def test_step_responses_settle():
    t = np.linspace(0, 20e-6, 201)
    two_point, low_pass = modulation.step_responses(SIZED, t)
    assert np.max(np.abs(two_point[1:] - 1)) < 1e-9
    assert low_pass[0] == pytest.approx(0, abs=1e-9)
    assert low_pass[-1] == pytest.approx(1, abs=1e-4)
    doubled, _ = modulation.step_responses(SIZED, np.array([1e-9, 20e-6]), gain=2.0)
    assert doubled == pytest.approx([2, 1], abs=0.01)
    leading, _ = modulation.step_responses(SIZED, np.array([-30e-9, -10e-9]), lead=20e-9)
    assert leading == pytest.approx([0, 1], abs=0.01)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_extreme_in_both_orders():
    entries = [("1710.0 MHz", 0.91), ("1785.0 MHz", 1.04)]
    for order in (entries, entries[::-1]):
        assert frequency.extreme(order) == ("1710.0 MHz", 0.91)
        assert frequency.extreme(order, largest=True) == ("1785.0 MHz", 1.04)
    with pytest.raises(ValueError):
        frequency.extreme([])
    with pytest.raises(ValueError):
        frequency.extreme([("a", float("nan")), ("b", 1.0)])


def test_rows_of_typical_plant():
    rows = frequency.frequency_rows(plant.typical_plant())
    assert list(rows)[:7] == ["bandwidth_mhz", "phase_margin_deg", "jitter_ps", "jitter_low_pass_ps",
                              "jitter_by_source_fs", "flatness_db", "doubled_gain_error_db"]
    assert [label for label, _ in rows["jitter_ps"]] == ["1710.0 MHz", "1747.5 MHz", "1754.8 MHz",
                                                         "1755.2 MHz", "1785.0 MHz"]
    by_source = dict(rows["jitter_by_source_fs"])
    assert by_source["1747.5 MHz mash_folded"] > by_source["1747.5 MHz mash_linear"]
    assert by_source["1747.5 MHz total"] == pytest.approx(1e3 * dict(rows["jitter_ps"])["1747.5 MHz"])
    assert len(rows["bandwidth_mhz"]) == 2 * len(plant.band_channels(plant.typical_plant()))
    spread = rows.pop("mash_folded_spread")
    assert [label for label, _ in spread] == [label for label, _ in rows["jitter_ps"]]
    assert all(text.startswith("none, the plant holds no held-vcp tables") for _, text in spread)
    note = rows.pop("icp_code")
    assert note == [("register reset", "ICP_LOW and ICP_HIGH 0x924924, 0x924924, codes by band "
                                       + " ".join(["4"] * 16) + ", training code 0")]
    for name, entries in rows.items():
        assert entries, name
        assert all(math.isfinite(value) for _, value in entries), name
    assert all(0.7 <= value <= 1.3 for _, value in rows["bandwidth_mhz"])
    assert all(value >= 3 for _, value in rows["doubled_gain_error_db"])


def test_loop_check_skips_noise_only():
    loop_only = plant.typical_plant()
    for key in plant.NOISE_KEYS:
        del loop_only[key]
    del loop_only["pump"]["noise_a2_hz"]
    del loop_only["dac"]["noise_v2_hz"]
    plant.check_plant(loop_only, noise=False)
    with pytest.raises(KeyError):
        plant.check_plant(loop_only)
    del loop_only["pump"]["charge_full"]
    with pytest.raises(KeyError):
        plant.check_plant(loop_only, noise=False)
