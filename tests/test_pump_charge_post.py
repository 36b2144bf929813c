# ==============================================================================
# test_pump_charge_post.py  pump characteristic figures on known curves
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import pump_charge_post as post  # noqa: E402

# the bench's own sweep
ERRORS_PS = ([-1500, -1400, -1300, -1200, -1100, -1000] + list(range(-925, -500, 25))
             + [-450, -350, -250] + list(range(-150, 175, 25)) + list(range(250, 1000, 100)) + [1000])


def curve(zero_ps, below_ua, above_ua, kink_ps=0.0, errors=ERRORS_PS):
    """Charge per cycle of a pump with a known zero, kink and slope on each side of the kink."""
    offset_fc = -below_ua * (zero_ps - kink_ps) * 1e-3
    rows = []
    for error in errors:
        gain = below_ua if error < kink_ps else above_ua
        charge_fc = offset_fc + gain * (error - kink_ps) * 1e-3
        rows.append({"error_ps": float(error), "charge_fc": charge_fc,
                     "up_ps": 550.0 + max(error - kink_ps, 0), "dn_ps": 550.0 + max(kink_ps - error, 0),
                     "steer_mv": -3.0, "drift_fc": 0.01})
    return rows


def log_lines(rows, code, level, kind="point"):
    return [f"{kind} {code} {level} " + " ".join(f"{row[field]:.6g}" for field in post.FIELDS) + "\n"
            for row in rows]


def full_log(shift_ps=0.0):
    lines = []
    for code, gain in ((4, 100.0), (0, 12.5)):
        for level in post.LEVELS_MV:
            rows = curve(-770.0 + shift_ps + level / 10, gain, gain * 1.05, kink_ps=5.0)
            lines += log_lines(rows[:1], code, level, "settle") + log_lines(rows, code, level)
    return lines


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("zero_ps, kink_ps, below_ua, above_ua", [
    (-770.0, 0.0, 101.0, 96.0), (-700.0, 20.0, 12.0, 13.5), (-800.0, -10.0, 95.0, 101.0)])
def test_known_zero_kink_and_slopes(order, zero_ps, kink_ps, below_ua, above_ua):
    rows = curve(zero_ps, below_ua, above_ua, kink_ps)[::order]
    result = post.figures(rows)
    assert result["zero_ps"] == pytest.approx(zero_ps, abs=1e-6)
    assert result["kink_ps"] == pytest.approx(kink_ps, abs=1e-6)
    assert result["zero_below_ua"] == pytest.approx(below_ua, rel=1e-9)
    assert result["zero_above_ua"] == pytest.approx(below_ua, rel=1e-9)
    assert result["kink_below_ua"] == pytest.approx(below_ua, rel=1e-9)
    assert result["kink_above_ua"] == pytest.approx(above_ua, rel=1e-9)
    assert result["kink_margin_ps"] == pytest.approx(kink_ps - zero_ps - 565.0, abs=1e-6)
    assert result["zero_step_ps"] == pytest.approx(25.0)
    assert result["kink_step_ps"] == pytest.approx(25.0)
    assert result["sweep_step_ps"] == pytest.approx(100.0)


def test_zero_between_points_is_interpolated():
    errors = np.array([-2e-10, -1e-10, 1e-10, 2e-10])
    charges = np.array([-3e-15, -1e-15, 3e-15, 5e-15])
    assert post.crossing(errors, charges, "net charge") == pytest.approx(-0.5e-10)


def test_slope_through_a_point_off_zero():
    errors = np.arange(-5, 6) * 25e-12
    charges = 40e-15 + np.where(errors < 0, 90e-6, 110e-6) * errors
    assert post.side_slope(errors, charges, 0.0, -1) == pytest.approx(90e-6)
    assert post.side_slope(errors, charges, 0.0, +1) == pytest.approx(110e-6)


def test_coarse_sweep_near_zero_is_shown():
    errors = list(range(-1500, -400, 50)) + list(range(-400, 1025, 25))
    result = post.figures(curve(-770.0, 100.0, 100.0, errors=errors))
    assert result["zero_step_ps"] == pytest.approx(50.0)
    assert result["kink_step_ps"] == pytest.approx(25.0)
    assert result["zero_below_ua"] == pytest.approx(100.0)


def test_ends_extend_by_tolerance_only():
    errors = np.array([-1.4995e-9, 0.0, 1.4995e-9])
    values = np.array([-1.0, 0.0, 1.0])
    assert post.value_at(errors, values, 1.5e-9) == pytest.approx(1.5e-9 / 1.4995e-9)
    with pytest.raises(ValueError):
        post.value_at(errors, values, 1.6e-9)


# ------------------------------------------------------------------------------
# Bad characteristics
# ------------------------------------------------------------------------------

def test_one_sign_fails():
    with pytest.raises(ValueError, match="one sign"):
        post.figures(curve(-2000.0, 90.0, 90.0))


def test_two_crossings_fail():
    rows = curve(-770.0, 90.0, 90.0)
    rows[2]["charge_fc"] = 5.0
    with pytest.raises(ValueError, match="changes sign"):
        post.figures(rows)


def test_zero_at_the_sweep_end_fails():
    with pytest.raises(ValueError, match="does not reach|fewer than two points below"):
        post.figures(curve(-1450.0, 90.0, 90.0))


def test_slope_from_nearest_two_where_coarse():
    result = post.figures(curve(-300.0, 14.0, 12.0, kink_ps=0.0))
    assert result["zero_above_ua"] == pytest.approx(14.0, rel=1e-9)
    assert result["zero_step_ps"] == pytest.approx(100.0)
    with pytest.raises(ValueError, match="fewer than two points above"):
        post.side_slope(np.array([-2e-10, -1e-10, 1e-10]), np.array([-1e-15, 0.0, 1e-15]), 0.0, +1)


def test_repeated_error_fails():
    rows = curve(-770.0, 90.0, 90.0)
    rows[5]["error_ps"] = rows[4]["error_ps"]
    with pytest.raises(ValueError, match="same time error"):
        post.figures(rows)


def test_too_few_points_fail():
    with pytest.raises(ValueError, match="needed"):
        post.figures(curve(-770.0, 90.0, 90.0)[:4])


# ------------------------------------------------------------------------------
# Reading the log
# ------------------------------------------------------------------------------

def test_parse_keeps_codes_and_levels_apart():
    lines = log_lines(curve(-700.0, 95.0, 95.0), 4, 600) + ["noise line\n"]
    lines += log_lines(curve(-800.0, 11.0, 11.0), 0, 600)
    lines += log_lines(curve(-750.0, 95.0, 95.0), 4, 850)
    rows = post.parse(lines)
    assert sorted(rows) == [(0, 600), (4, 600), (4, 850)]
    assert post.figures(rows[(0, 600)])["zero_ps"] == pytest.approx(-800.0, abs=1e-3)
    assert post.figures(rows[(4, 600)])["zero_ps"] == pytest.approx(-700.0, abs=1e-3)
    assert post.figures(rows[(4, 850)])["zero_ps"] == pytest.approx(-750.0, abs=1e-3)


@pytest.mark.parametrize("line", [
    "point 4 600 12.0 -3.1 550 540 2.0\n",
    "point 4 600 12.0 -3.1 550 540 2.0 0.1 9\n",
    "point four 600 12.0 -3.1 550 540 2.0 0.1\n",
    "point 4 600 12.0 nan 550 540 2.0 0.1\n",
    "point 4 600 12.0 -3.1x 550 540 2.0 0.1\n",
])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        post.parse([line])


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        post.main()


def test_missing_level_fails(tmp_path, monkeypatch):
    lines = [line for line in full_log() if not line.startswith(("point 0 850", "settle 0 850"))]
    (tmp_path / "run.log").write_text("".join(lines))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="code 0 and vcp 850"):
        post.main()


def test_main_prints_every_level(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("".join(full_log()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["zero_ps_full_350"]) == pytest.approx(-735.0, abs=1e-3)
    assert float(figures["zero_ps_training_850"]) == pytest.approx(-685.0, abs=1e-3)
    assert float(figures["kink_above_ua_training_600"]) == pytest.approx(12.5 * 1.05, rel=1e-6)
    assert float(figures["warm_change_fc_full_600"]) == pytest.approx(0.0, abs=1e-3)
    rows = [line for line in out.splitlines() if line.startswith("datasheet | 0.")]
    assert len(rows) == 6
    assert rows[0].split(" | ")[1:4] == ["0.35", "full", "-735.0"]
    table = (tmp_path / post.TABLE).read_text().splitlines()
    assert len(table) == 7
    assert table[-1].split()[:3] == ["0.85", "training", "-685.0"]
