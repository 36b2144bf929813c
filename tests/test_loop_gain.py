# ==============================================================================
# test_loop_gain.py    filter sizing against the hand-worked case
# ==============================================================================

import pytest

import loop_gain

# Design review, loop gain finding: Icp 100 uA, Kvco 87 MHz/V, N 26.9 and the
# corrected filter give a 0.6 MHz crossover, 0.98 MHz closed-loop bandwidth,
# 59 degrees and 1.5 dB of peaking (values rounded there, so 5% is allowed).
SIZED = dict(icp=100e-6, kvco=87e6, n=26.9, c1=5.2e-12, r2=11.9e3, c2=101e-12, r3=42e3, c3=0.52e-12)


def test_sized_filter_meets_hand_case():
    figures = loop_gain.loop_figures(**SIZED)
    assert figures["crossover_hz"] == pytest.approx(0.6e6, rel=0.05)
    assert figures["bandwidth_hz"] == pytest.approx(0.98e6, rel=0.05)
    assert figures["phase_margin_deg"] == pytest.approx(59, abs=2)
    assert figures["peaking_db"] == pytest.approx(1.5, abs=0.3)


def test_missing_two_pi_is_caught():
    # The failing case of the review: the pump gain taken as Icp per radian.
    wrong = dict(SIZED, icp=SIZED["icp"] * 2 * 3.141592653589793)
    figures = loop_gain.loop_figures(**wrong)
    assert figures["bandwidth_hz"] > 1.3e6


def test_gain_spread_stays_in_limits():
    for scale in (0.77, 1.27):
        figures = loop_gain.loop_figures(**dict(SIZED, icp=SIZED["icp"] * scale))
        assert 0.7e6 <= figures["bandwidth_hz"] <= 1.3e6
        assert figures["phase_margin_deg"] >= 55


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loop_gain.loop_figures(**dict(SIZED, icp=1e-15))
