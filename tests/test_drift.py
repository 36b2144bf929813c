# ==============================================================================
# test_drift.py        gain drift and retrain interval arithmetic
# ==============================================================================

import math

import pytest

import drift

TRIMS = [0, 21, 42, 63, 84, 105, 127]
LSB = [0.263e-3, 0.351e-3, 0.4375e-3, 0.524e-3, 0.610e-3, 0.695e-3, 0.784e-3]


def gains(per_mv=0.0, per_k=0.0, vdd=1.2, nominal=1000.0):
    """LSB times Kmod at the five conditions for a linear drift."""
    supply_mv = 1e3 * drift.SUPPLY_STEP * vdd
    return {"nominal": nominal,
            "vdd_low": nominal * (1 - per_mv / 100 * supply_mv),
            "vdd_high": nominal * (1 + per_mv / 100 * supply_mv),
            "temp_low": nominal * (1 - per_k / 100 * drift.TEMP_STEP),
            "temp_high": nominal * (1 + per_k / 100 * drift.TEMP_STEP)}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_symmetric_drift():
    assert drift.symmetric_drift_pct(98.0, 100.0, 102.0, 10.0) == pytest.approx(0.2)
    assert drift.symmetric_drift_pct(102.0, 100.0, 98.0, 10.0) == pytest.approx(-0.2)


def test_half_code_from_the_neighbours():
    expected = 100 * 0.5 * (LSB[3] - LSB[1]) / 42 / LSB[2]
    assert drift.half_code_pct(TRIMS, LSB, 42) == pytest.approx(expected)
    assert 0.45 < expected < 0.5


def test_figures_of_a_known_drift():
    figures = drift.drift_figures(gains(per_mv=0.03, per_k=0.2), 1.2, 27.0, TRIMS, LSB, 3.0)
    budget = 3.0 - 1.0 - drift.half_code_pct(TRIMS, LSB, 42)
    assert figures["gain_drift_pct_per_mv"] == pytest.approx(0.03)
    assert figures["gain_drift_pct_per_k"] == pytest.approx(0.2)
    assert figures["drift_budget_pct"] == pytest.approx(budget)
    assert figures["retrain_supply_mv"] == pytest.approx(budget / 0.03)
    assert figures["retrain_kelvin"] == pytest.approx(budget / 0.2)
    assert figures["retrain_interval_s"] == pytest.approx(budget / 0.2 / drift.TEMP_SLEW)


def test_supply_step_follows_the_corner_vdd():
    figures = drift.drift_figures(gains(per_mv=0.03, vdd=1.32, per_k=0.1), 1.32, 27.0, TRIMS, LSB, 3.0)
    assert figures["gain_drift_pct_per_mv"] == pytest.approx(0.03)


# ------------------------------------------------------------------------------
# Signs
# ------------------------------------------------------------------------------

def test_a_swapped_pair_flips_the_sign_but_not_the_interval():
    forward = drift.drift_figures(gains(per_mv=0.03, per_k=0.2), 1.2, 27.0, TRIMS, LSB, 3.0)
    values = gains(per_mv=0.03, per_k=0.2)
    values["temp_low"], values["temp_high"] = values["temp_high"], values["temp_low"]
    swapped = drift.drift_figures(values, 1.2, 27.0, TRIMS, LSB, 3.0)
    assert swapped["gain_drift_pct_per_k"] == pytest.approx(-0.2)
    assert swapped["gain_drift_pct_per_mv"] == pytest.approx(0.03)
    assert swapped["retrain_kelvin"] == pytest.approx(forward["retrain_kelvin"])


def test_supply_and_temperature_are_not_mixed():
    figures = drift.drift_figures(gains(per_mv=0.05, per_k=-0.1), 1.2, 27.0, TRIMS, LSB, 3.0)
    assert figures["gain_drift_pct_per_mv"] == pytest.approx(0.05)
    assert figures["gain_drift_pct_per_k"] == pytest.approx(-0.1)
    assert figures["retrain_supply_mv"] == pytest.approx(2 * figures["retrain_kelvin"])


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_a_missing_condition_fails():
    values = gains(per_mv=0.03, per_k=0.2)
    del values["temp_high"]
    with pytest.raises(ValueError, match="temp_high"):
        drift.drift_figures(values, 1.2, 27.0, TRIMS, LSB, 3.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "1000", -5.0, 0.0])
def test_a_garbled_gain_fails(bad):
    values = gains(per_mv=0.03, per_k=0.2)
    values["vdd_high"] = bad
    with pytest.raises(ValueError):
        drift.drift_figures(values, 1.2, 27.0, TRIMS, LSB, 3.0)


def test_an_unresolved_drift_fails():
    with pytest.raises(ValueError, match="zero"):
        drift.drift_figures(gains(per_mv=0.03, per_k=0.0), 1.2, 27.0, TRIMS, LSB, 3.0)


def test_no_budget_left_fails():
    with pytest.raises(ValueError, match="left"):
        drift.drift_budget_pct(1.4, 1.0, 0.47)


def test_a_falling_or_short_lsb_table_fails():
    with pytest.raises(ValueError):
        drift.half_code_pct(TRIMS, list(reversed(LSB)), 42)
    with pytest.raises(ValueError):
        drift.half_code_pct([21, 42], LSB[1:3], 42)
    with pytest.raises(ValueError):
        drift.half_code_pct(TRIMS, LSB[:-1], 42)


def test_the_limit_is_read_from_the_limits_file(tmp_path):
    assert drift.mismatch_limit() == 3.0
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "settling"\nmax = 20\n')
    with pytest.raises(ValueError, match="gain_mismatch"):
        drift.mismatch_limit(str(path))
