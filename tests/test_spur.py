# ==============================================================================
# test_spur.py         reference spur measurement
# ==============================================================================

import numpy as np
import pytest

import spur

F_REF = 130e6
T_REF = 1 / F_REF


def trend_and_sine(amplitude, cycles=64, start=3e-9, phase=0.7):
    """vtune on a quadratic trend with a sine at f_ref, sampled unevenly."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(5e-12, 60e-12, size=int((cycles + 4) * T_REF / 30e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= start + (cycles + 1) * T_REF]
    v = 0.6 + 2e3 * t + 1e9 * t ** 2 + amplitude * np.sin(2 * np.pi * F_REF * t + phase)
    return t, v


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def test_component_of_sine_on_trend():
    t, v = trend_and_sine(20e-6)
    assert spur.reference_component(t, v, 3e-9, 64) == pytest.approx(20e-6, rel=0.01, abs=0)


def test_component_ignores_other_harmonics():
    t, v = trend_and_sine(5e-6)
    v = v + 40e-6 * np.sin(2 * np.pi * 2 * F_REF * t) + 30e-6 * np.sin(2 * np.pi * 0.5 * F_REF * t)
    assert spur.reference_component(t, v, 3e-9, 64) == pytest.approx(5e-6, rel=0.02, abs=0)


def test_component_without_trend_removal_is_wrong():
    # the trend alone leaks into the f_ref bin far above a 1 uV ripple
    t, v = trend_and_sine(1e-6)
    assert spur.reference_component(t, v, 3e-9, 64, degree=0) > 3e-6
    assert spur.reference_component(t, v, 3e-9, 64) == pytest.approx(1e-6, rel=0.05, abs=0)


def test_component_window_outside_run_fails():
    t, v = trend_and_sine(20e-6, cycles=16)
    with pytest.raises(ValueError):
        spur.reference_component(t, v, 3e-9, 64)


def test_component_fractional_cycles_fails():
    t, v = trend_and_sine(20e-6)
    with pytest.raises(ValueError):
        spur.reference_component(t, v, 3e-9, 63.5)


def test_component_not_finite_fails():
    t, v = trend_and_sine(20e-6)
    v[100] = np.nan
    with pytest.raises(ValueError):
        spur.reference_component(t, v, 3e-9, 64)


# ------------------------------------------------------------------------------
# Spur formula and the worst channel
# ------------------------------------------------------------------------------

def test_spur_known_value():
    # 100 MHz/V and 10 mV: beta = 7.69e-3, sideband beta/2 = -48.30 dBc
    assert spur.spur_dbc(100e6, 10e-3) == pytest.approx(-48.30, abs=0.01)
    assert spur.spur_dbc(100e6, 10e-6) == pytest.approx(-108.30, abs=0.01)
    # twice the ripple is 6 dB more
    assert spur.spur_dbc(100e6, 20e-6) - spur.spur_dbc(100e6, 10e-6) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-6), (-1e8, 1e-6), (1e8, 0.0), (1e8, np.nan)])
def test_spur_garbled_input_fails(kvco, amplitude):
    with pytest.raises(ValueError):
        spur.spur_dbc(kvco, amplitude)


def test_worst_spur_both_orders():
    assert spur.worst_spur({"fractional": -70.0, "integer": -82.5}) == ("fractional", -70.0)
    assert spur.worst_spur({"integer": -82.5, "fractional": -70.0}) == ("fractional", -70.0)
    assert spur.worst_spur({"fractional": -82.5, "integer": -70.0}) == ("integer", -70.0)


def test_worst_spur_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        spur.worst_spur({})
    with pytest.raises(ValueError):
        spur.worst_spur({"fractional": float("nan"), "integer": -80.0})


# ------------------------------------------------------------------------------
# Pump charges and the lock point
# ------------------------------------------------------------------------------

def pulse_train(edges, idle, dn_width, overlap_width, i_dn=100e-6, mismatch=5e-6, vdd=1.2):
    """Pump current, up and dn of a dn-first lock: dn alone, then both in the reset overlap."""
    t = np.arange(0, edges[-1] + T_REF, 1e-12)
    current = np.full(t.shape, idle)
    up = np.zeros(t.shape)
    dn = np.zeros(t.shape)
    for edge in edges:
        dn_on = (t >= edge - dn_width) & (t < edge + overlap_width)
        up_on = (t >= edge) & (t < edge + overlap_width)
        dn[dn_on] = vdd
        up[up_on] = vdd
        current[dn_on & ~up_on] = idle - i_dn
        current[up_on] = idle + mismatch
    return t, current, up, dn


def test_cycle_charges_known_pulses():
    edges = 20e-9 + np.arange(4) * T_REF
    t, current, up, dn = pulse_train(edges, 10e-6, 700e-12, 200e-12)
    rows = spur.cycle_charges(t, current, up, dn, edges, 1.2)
    net, idle, pulse, up_time, dn_time = rows.mean(axis=0)
    assert idle == pytest.approx(10e-6, rel=1e-3)
    assert up_time == pytest.approx(200e-12, abs=2e-12)
    assert dn_time == pytest.approx(900e-12, abs=2e-12)
    expected = -100e-6 * 700e-12 + 5e-6 * 200e-12
    # pytest.approx allows 1e-12 absolute unless told, which would pass any charge
    assert pulse == pytest.approx(expected, abs=0.05e-15)
    assert net == pytest.approx(10e-6 * T_REF + expected, abs=0.1e-15)


def test_pulse_parts_known_split():
    # dn 700 ps longer at 100 uA, both high 200 ps with up 5 uA stronger, 3 fC left over
    pulse = -100e-6 * 700e-12 + 5e-6 * 200e-12 + 3e-15
    parts = spur.pulse_parts(pulse, 200e-12, 900e-12, 105e-6, 100e-6)
    assert parts["offset"] == pytest.approx(-70e-15, abs=1e-19)
    assert parts["mismatch"] == pytest.approx(1e-15, abs=1e-19)
    assert parts["injection"] == pytest.approx(3e-15, abs=1e-19)
    # up longer reads the up current
    parts = spur.pulse_parts(50e-15, 700e-12, 200e-12, 105e-6, 100e-6)
    assert parts["offset"] == pytest.approx(105e-6 * 500e-12, abs=1e-19)


def test_pulse_parts_garbled_fails():
    with pytest.raises(ValueError):
        spur.pulse_parts(1e-15, 200e-12, 900e-12, 0.0, 100e-6)
    with pytest.raises(ValueError):
        spur.pulse_parts(1e-15, -1e-12, 900e-12, 100e-6, 100e-6)


def test_cycle_charges_edge_outside_run_fails():
    edges = 20e-9 + np.arange(4) * T_REF
    t, current, up, dn = pulse_train(edges, 10e-6, 700e-12, 200e-12)
    with pytest.raises(ValueError):
        spur.cycle_charges(t, current, up, dn, np.append(edges, edges[-1] + 2 * T_REF), 1.2)


def test_lock_estimate_both_sides():
    # a dn-side lock at -770 ps: 100 uA of dn against a 10 uA bleed
    errors = np.array([-700e-12, -800e-12, -750e-12])
    charges = 10e-6 * T_REF + 100e-6 * errors
    assert spur.lock_estimate(errors, charges, 90e-6, 100e-6) == pytest.approx(-T_REF / 10, abs=1e-15)
    # an up-side point reads against the up current
    errors = np.array([50e-12, 150e-12])
    charges = 80e-6 * (errors - 100e-12)
    assert spur.lock_estimate(errors, charges, 80e-6, 100e-6) == pytest.approx(100e-12, abs=1e-15)


def test_lock_estimate_garbled_fails():
    with pytest.raises(ValueError):
        spur.lock_estimate([-1e-10], [1e-15, 2e-15], 1e-4, 1e-4)
    with pytest.raises(ValueError):
        spur.lock_estimate([-1e-10], [1e-15], 0.0, 1e-4)


# ------------------------------------------------------------------------------
# Band choice and lock voltage
# ------------------------------------------------------------------------------

def test_choose_band_and_lock_voltage():
    scan = {4: 3250e6, 8: 3390e6, 12: 3530e6}
    assert spur.choose_band(scan, 3495e6) == 11
    assert spur.choose_band({12: 3530e6, 4: 3250e6, 8: 3390e6}, 3300e6) == 5
    fit = {"f0": 3500e6, "k1": 100e6, "k2": -20e6, "k3": 0.0}
    vlock = spur.lock_voltage(fit, 3510e6)
    assert np.polyval([0.0, -20e6, 100e6, 3500e6], vlock - 0.6) == pytest.approx(3510e6)
    assert spur.kvco_at(fit, vlock) == pytest.approx(100e6 - 40e6 * (vlock - 0.6))


def test_lock_voltage_out_of_reach_fails():
    fit = {"f0": 3500e6, "k1": 100e6, "k2": 0.0, "k3": 0.0}
    with pytest.raises(spur.BenchError):
        spur.lock_voltage(fit, 3600e6)
