# ==============================================================================
# test_lead_trim.py    lead delay code search on known ring tables
# ==============================================================================

import math

import pytest

import lead_trim

T_REF = lead_trim.T_REF


def linear_ring(scale):
    """Ring periods that grow 3% of Tref a code from 0.52 Tref, times a corner scale."""
    return [scale * T_REF * (0.52 + 0.03 * code) for code in range(32)]


# ------------------------------------------------------------------------------
# Edge count
# ------------------------------------------------------------------------------

def test_count_at_the_reference_period():
    assert lead_trim.ring_count(T_REF) == 65
    assert lead_trim.ring_count(T_REF * 1.01) == 64


def test_count_at_half_and_double_period():
    assert lead_trim.ring_count(T_REF / 2) == 129
    assert lead_trim.ring_count(T_REF * 2) == 33


@pytest.mark.parametrize("period", [0.0, -T_REF, math.nan, math.inf, None, "7.7n"])
def test_count_refuses_a_garbled_period(period):
    with pytest.raises(ValueError):
        lead_trim.ring_count(period)


# ------------------------------------------------------------------------------
# Successive approximation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("scale, code", [(1.0, 16), (1.3, 8), (0.78, 25)])
def test_code_is_the_longest_ring_not_slower_than_the_reference(scale, code):
    table = linear_ring(scale)
    assert lead_trim.calibrated_code(table) == code
    assert table[code] <= T_REF < table[code + 1]


def test_code_from_a_callable_matches_the_table():
    table = linear_ring(1.12)
    assert lead_trim.calibrated_code(lambda code: table[code]) == lead_trim.calibrated_code(table)


def test_code_saturates_at_both_ends():
    assert lead_trim.calibrated_code([T_REF * 2] * 32) == 0
    assert lead_trim.calibrated_code([T_REF / 2] * 32) == 31


def test_search_reads_only_its_five_trials():
    trials = {16: 0.99 * T_REF, 24: 1.2 * T_REF, 20: 1.1 * T_REF, 18: 1.05 * T_REF, 17: 1.01 * T_REF}
    assert lead_trim.calibrated_code(trials) == 16


def test_missing_trial_fails():
    with pytest.raises(KeyError):
        lead_trim.calibrated_code({16: 0.9 * T_REF})


def test_code_bits_lsb_first():
    assert lead_trim.code_bits(19) == [1, 1, 0, 0, 1]
    with pytest.raises(ValueError):
        lead_trim.code_bits(32)
    with pytest.raises(ValueError):
        lead_trim.code_bits(-1)


# ------------------------------------------------------------------------------
# Trials file
# ------------------------------------------------------------------------------

TRIALS = """ring trials
trial 16 period 7687.45 ps count 65
trial 24 period 9530.2 ps count 52
trial 20 period 8610.0 ps count 58
trial 18 period 8150.7 ps count 61
trial 17 period 7920.3 ps count 63
calibrated_code = 16
"""


def test_log_gives_the_deck_code(tmp_path):
    path = tmp_path / "ring_trials.txt"
    path.write_text(TRIALS)
    assert lead_trim.check_log(str(path)) == 16


def test_log_with_a_wrong_code_fails(tmp_path):
    path = tmp_path / "ring_trials.txt"
    path.write_text(TRIALS.replace("calibrated_code = 16", "calibrated_code = 17"))
    with pytest.raises(ValueError):
        lead_trim.check_log(str(path))


def test_log_with_a_lost_trial_fails(tmp_path):
    path = tmp_path / "ring_trials.txt"
    path.write_text(TRIALS.replace("trial 20 period 8610.0 ps count 58\n", ""))
    with pytest.raises(ValueError):
        lead_trim.check_log(str(path))


def test_log_with_a_failed_measure_fails(tmp_path):
    path = tmp_path / "ring_trials.txt"
    path.write_text(TRIALS.replace("7920.3", ""))
    with pytest.raises(ValueError):
        lead_trim.check_log(str(path))


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        lead_trim.check_log(str(tmp_path / "ring_trials.txt"))
