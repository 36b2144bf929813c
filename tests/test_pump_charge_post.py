# ==============================================================================
# test_pump_charge_post.py  pump characteristic figures on known curves
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import pump_charge_post as post  # noqa: E402

ERRORS_PS = [-1500, -1200, -900, -600, -500, -400, -300, -200, -100, 0,
             100, 200, 300, 400, 500, 600, 900, 1200, 1500]


def curve(zero_ps, below_ua, above_ua, skew_ps=25.0):
    """Charge per cycle of a pump with a known zero and a gain on each side."""
    rows = []
    for error in ERRORS_PS:
        gain = below_ua if error < zero_ps else above_ua
        charge_fc = gain * 1e-6 * (error - zero_ps) * 1e-12 * 1e15
        rows.append({"error_ps": float(error), "charge_fc": charge_fc,
                     "up_ps": 550.0 + max(error, 0) + skew_ps, "dn_ps": 550.0 + max(-error, 0),
                     "vcp_mv": 600.0, "steer_mv": 600.0, "drift_fc": 0.01})
    return rows


def log_lines(rows, code, kind="point"):
    return [f"{kind} {code} " + " ".join(f"{row[field]:.6g}" for field in post.FIELDS) + "\n"
            for row in rows]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# A kink between two points moves a linear interpolation off the true zero, so
# the zeros with unequal gains sit on points and the others between them.
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("zero_ps, below_ua, above_ua", [
    (200.0, 95.0, 80.0), (-300.0, 11.0, 13.5), (217.0, 92.0, 92.0), (-23.0, 12.5, 12.5)])
def test_known_zero_and_gains(order, zero_ps, below_ua, above_ua):
    rows = curve(zero_ps, below_ua, above_ua)[::order]
    result = post.figures(rows)
    assert result["offset_ps_{current}"] == pytest.approx(zero_ps, abs=1e-6)
    assert result["gain_ua_{current}_below"] == pytest.approx(below_ua, rel=1e-9)
    assert result["gain_ua_{current}_above"] == pytest.approx(above_ua, rel=1e-9)
    assert result["charge_fc_{current}_p1500"] == pytest.approx(above_ua * (1500 - zero_ps) * 1e-3)
    assert result["charge_fc_{current}_m600"] == pytest.approx(below_ua * (-600 - zero_ps) * 1e-3)
    assert result["pfd_skew_ps_{current}"] == pytest.approx(25.0)


def test_zero_between_points_is_interpolated():
    errors = np.array([-2e-10, -1e-10, 1e-10, 2e-10])
    charges = np.array([-3e-15, -1e-15, 3e-15, 5e-15])
    assert post.zero_crossing(errors, charges) == pytest.approx(-0.5e-10)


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
    rows = curve(2000.0, 90.0, 90.0)
    with pytest.raises(ValueError, match="one sign"):
        post.figures(rows)


def test_two_crossings_fail():
    rows = curve(0.0, 90.0, 90.0)
    rows[2]["charge_fc"] = 5.0
    with pytest.raises(ValueError, match="changes sign"):
        post.figures(rows)


def test_repeated_error_fails():
    rows = curve(100.0, 90.0, 90.0)
    rows[5]["error_ps"] = rows[4]["error_ps"]
    with pytest.raises(ValueError, match="same time error"):
        post.figures(rows)


def test_too_few_points_fail():
    with pytest.raises(ValueError, match="needed"):
        post.figures(curve(100.0, 90.0, 90.0)[:4])


# ------------------------------------------------------------------------------
# Reading the log
# ------------------------------------------------------------------------------

def test_parse_keeps_codes_apart():
    lines = log_lines(curve(200.0, 95.0, 95.0), 4) + ["noise line\n"]
    lines += log_lines(curve(400.0, 11.0, 11.0), 0)
    rows = post.parse(lines)
    assert sorted(rows) == [0, 4]
    assert post.figures(rows[0])["offset_ps_{current}"] == pytest.approx(400.0, abs=1e-3)
    assert post.figures(rows[4])["offset_ps_{current}"] == pytest.approx(200.0, abs=1e-3)


@pytest.mark.parametrize("line", [
    "point 4 12.0 -3.1 550 540 600 610\n",
    "point 4 12.0 -3.1 550 540 600 610 0.1 9\n",
    "point four 12.0 -3.1 550 540 600 610 0.1\n",
    "point 4 12.0 nan 550 540 600 610 0.1\n",
    "point 4 12.0 -3.1x 550 540 600 610 0.1\n",
])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        post.parse([line])


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        post.main()


def test_missing_current_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("".join(log_lines(curve(200.0, 95.0, 95.0), 4)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="icp code 0"):
        post.main()


def test_main_prints_both_currents(tmp_path, monkeypatch, capsys):
    full = curve(200.0, 95.0, 95.0)
    text = "".join(log_lines(full[:1], 4, "settle") + log_lines(full, 4) + log_lines(curve(400.0, 11.0, 11.0), 0))
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["offset_ps_full"]) == pytest.approx(200.0, abs=1e-3)
    assert float(figures["offset_ps_training"]) == pytest.approx(400.0, abs=1e-3)
    assert float(figures["warm_change_fc_full"]) == pytest.approx(0.0, abs=1e-3)
    assert "warm_change_fc_training" not in figures
