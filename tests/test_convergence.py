# ==============================================================================
# test_convergence.py  loop figures at two time steps, against their limits
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import convergence  # noqa: E402

TOLERANCES = {"lock_drift_ps": ("lock_every_corner", 2.0), "count_errors": ("cycle_count", 0.0)}


def write_log(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def test_tenth_of_each_loop_limit():
    tolerances = convergence.row_tolerances()
    assert tolerances["lock_drift_ps"][1] == pytest.approx(2.0)
    assert tolerances["cycle_start_error_ps"][1] == pytest.approx(5.0)
    assert tolerances["correction_ratio"][1] == pytest.approx(0.05)
    assert tolerances["count_errors"][1] == 0.0
    assert "kvco_mhz_per_v" not in tolerances


def test_move_within_and_beyond_a_tenth(tmp_path):
    chosen = write_log(tmp_path, "chosen.log", ["# comment = 3", "lock_drift_ps = 4.0", "count_errors = 0"])
    near = write_log(tmp_path, "near.log", ["lock_drift_ps = 5.5", "count_errors = 0"])
    far = write_log(tmp_path, "far.log", ["lock_drift_ps = 6.5", "count_errors = 1"])
    first, second = convergence.read_figures(chosen), convergence.read_figures(near)
    results = {row[0]: row for row in convergence.compare(first, second, TOLERANCES)}
    assert results["lock_drift_ps"][4] == pytest.approx(1.5)
    assert results["lock_drift_ps"][-1] and results["count_errors"][-1]
    results = {row[0]: row for row in convergence.compare(first, convergence.read_figures(far), TOLERANCES)}
    assert not results["lock_drift_ps"][-1]
    assert not results["count_errors"][-1]

    # either order gives the same move
    backwards = {row[0]: row for row in convergence.compare(convergence.read_figures(far), first, TOLERANCES)}
    assert backwards["lock_drift_ps"][4] == pytest.approx(2.5)
    assert not backwards["lock_drift_ps"][-1]


def test_missing_garbled_or_failed_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        convergence.read_figures(os.path.join(tmp_path, "none.log"))
    with pytest.raises(ValueError):
        convergence.read_figures(write_log(tmp_path, "garbled.log", ["lock_drift_ps = 4.0ps"]))
    with pytest.raises(ValueError):
        convergence.read_figures(write_log(tmp_path, "empty.log", ["# nothing"]))
    with pytest.raises(ValueError):
        convergence.read_figures(write_log(tmp_path, "failed.log",
                                           ["lock_drift_ps = 4.0", "loop bench failed: ngspice"]))
    chosen = convergence.read_figures(write_log(tmp_path, "a.log", ["lock_drift_ps = 4.0", "count_errors = 0"]))
    short = convergence.read_figures(write_log(tmp_path, "b.log", ["lock_drift_ps = 4.0"]))
    with pytest.raises(ValueError):
        convergence.compare(chosen, short, TOLERANCES)


def test_runs_in_groups_of_four():
    runs = convergence.parse_runs(["typ", "a.log", "b.log", "c.log", "slow", "d.log", "e.log", "f.log"])
    assert runs == [("typ", "a.log", "b.log", "c.log"), ("slow", "d.log", "e.log", "f.log")]
    for bad in ([], ["typ", "a.log", "b.log"], ["typ", "a.log", "b.log", "c.log", "slow"]):
        with pytest.raises(ValueError):
            convergence.parse_runs(bad)


def test_record_of_two_corners(tmp_path, capsys, monkeypatch):
    logs = []
    for corner in ("typ", "slow"):
        logs.append(corner)
        for name, drift in (("chosen", 4.0), ("halved", 4.5), ("trtol", 7.0 if corner == "slow" else 4.2)):
            logs.append(write_log(tmp_path, f"{name}_{corner}.log", [f"lock_drift_ps = {drift}", "count_errors = 0"]))
    monkeypatch.setattr(convergence, "row_tolerances", lambda: TOLERANCES)
    status = convergence.main(["convergence.py"] + logs)
    text = capsys.readouterr().out
    assert status == 1
    assert text.count("NO") == 1
    assert "Corner typ" in text and "Corner slow" in text
    assert "7 of 8 comparisons" in text
    assert convergence.main(["convergence.py", "typ", logs[1]]) == 2


def test_stopped_run_is_recorded_as_not_converged(tmp_path, capsys, monkeypatch):
    chosen = write_log(tmp_path, "chosen.log", ["lock_drift_ps = 4.0", "count_errors = 0"])
    stopped = write_log(tmp_path, "stopped.log", ["lock_drift_ps = 4.5",
                                                  "loop bench failed: the peak lies beyond the run"])
    figures, failure = convergence.read_run(stopped)
    assert figures == {"lock_drift_ps": [4.5]} and failure == "the peak lies beyond the run"
    assert convergence.read_run(chosen)[1] is None
    results = {row[0]: row for row in convergence.compare(convergence.read_figures(chosen), figures, TOLERANCES,
                                                          failed=True)}
    assert results["lock_drift_ps"][-1] and results["lock_drift_ps"][4] == pytest.approx(0.5)
    assert results["count_errors"][3] is None and not results["count_errors"][-1]

    # the record names the stop and counts the figures it left out as missed
    trtol = write_log(tmp_path, "trtol.log", ["lock_drift_ps = 4.1", "count_errors = 0"])
    monkeypatch.setattr(convergence, "row_tolerances", lambda: TOLERANCES)
    status = convergence.main(["convergence.py", "typ", chosen, stopped, trtol])
    text = capsys.readouterr().out
    assert status == 1
    assert "stopped before its end: the peak lies beyond the run" in text
    assert "not run" in text and "3 of 4 comparisons" in text

    # a chosen run that stopped leaves nothing to compare against
    with pytest.raises(ValueError):
        convergence.main(["convergence.py", "typ", stopped, chosen, trtol])
