# ==============================================================================
# test_summary.py      main job's table of rows and failed benches
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import summary  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

# logs of signoff sim, one run that ran and one that failed
RAN_LOG = os.path.join(ROOT, "tests", "cases", "sim_pump_ran.log")
FAILED_LOG = os.path.join(ROOT, "tests", "cases", "sim_broken_failed.log")


def read(path):
    with open(path) as handle:
        return handle.read()


def write_bench(build, bench, table, log):
    folder = os.path.join(build, "signoff", f"erdm.sim.{bench}", "spec")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "table.md"), "w") as handle:
        handle.write(table)
    os.makedirs(os.path.join(build, "bench"), exist_ok=True)
    with open(os.path.join(build, "bench", f"{bench}.log"), "w") as handle:
        handle.write(log)


# ------------------------------------------------------------------------------
# Logs of signoff sim
# ------------------------------------------------------------------------------

def test_ran_log_is_no_failure():
    text = read(RAN_LOG)
    assert len(summary.run_lines(text, "pump")) == 1
    assert summary.failed_runs(text, "pump") == []


def test_failed_log_is_a_failure():
    text = read(FAILED_LOG)
    failures = summary.failed_runs(text, "broken")
    assert len(failures) == 1
    assert failures[0].startswith("broken typ: ngspice: Error: unknown subckt")


def test_figure_forms():
    assert summary.ran("osc typ: carrier_low_mhz=1612, band_overlap_pct=53.6..59.8")
    assert summary.ran("duty slow mismatch: duty_pct=49.27..50.76(sigma 0.25), spare=none")
    assert summary.ran("loop typ: " + ", ".join(f"f{k}=1" for k in range(30)) + " and 4 more")
    assert not summary.ran("model typ: the command of bench model exited with 1: see log")
    assert not summary.ran("duty slow mismatch: 2 of 20 runs failed: ngspice: timestep too small; see run.log")


# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

def test_counts_and_order(tmp_path):
    build = str(tmp_path)
    write_bench(build, "osc", HEADER
                + "| carrier | at most 1710 | 1612 | MHz | typ | 1612 | 1612 | met on the schematic |\n"
                + "| overlap | at least 20 | 12 | % | typ | 12 | 57 | missed on the schematic |\n",
                log="osc typ: carrier_low_mhz=1612, band_overlap_pct=12..57\n")
    write_bench(build, "loop", HEADER
                + "| agreement | at most 20 |  | % |  |  |  | not measured |\n",
                log="loop typ: agree_pct=none\nrow agree, not measured: 1 of 1 runs gave no value\n")
    lines, broken = summary.summarise(build, "erdm", ["osc", "loop"])
    assert broken == []
    assert lines[-1] == "1 met, 1 missed, 1 not measured"
    assert [line.split("|")[1].strip() for line in lines[2:5]] == ["osc", "osc", "loop"]


def test_failed_run_is_reported(tmp_path):
    build = str(tmp_path)
    write_bench(build, "model", HEADER + "| jitter | at most 1.5 |  | ps |  |  |  | not measured |\n",
                log="model typ: the command of bench model exited with 1: see log\n"
                    "row jitter_two_point, not measured: 1 of 1 runs gave no value\n")
    write_bench(build, "osc", HEADER + "| carrier | at most 1710 | 1612 | MHz | typ | 1612 | 1612 | met |\n",
                log="osc typ: carrier_low_mhz=1612\nmodel typ: a line about another bench\n")
    lines, broken = summary.summarise(build, "erdm", ["osc", "model"])
    assert broken == ["model typ: the command of bench model exited with 1: see log"]


def test_exit_follows_runs_not_rows(tmp_path, monkeypatch):
    build = tmp_path / "build"
    write_bench(str(build), "pump", HEADER
                + "| tracking | at least 1.1426 | 1.05 | V | typ | 1.05 | 1.05 | missed on the schematic |\n",
                log=read(RAN_LOG))
    monkeypatch.chdir(tmp_path)
    assert summary.main(["summary.py", "erdm", "pump"]) == 0

    write_bench(str(build), "broken", HEADER
                + "| swing | at least 1 |  | V |  |  |  | not measured |\n",
                log=read(FAILED_LOG))
    assert summary.main(["summary.py", "erdm", "pump", "broken"]) == 1


def test_log_without_runs_is_reported(tmp_path):
    build = str(tmp_path)
    write_bench(build, "pump", HEADER + "| tracking | at least 1.1426 | 1.2 | V | typ | 1.2 | 1.2 | met |\n",
                log="SIGNOFF ERROR: there is no bench pump\n")
    lines, broken = summary.summarise(build, "erdm", ["pump"])
    assert len(broken) == 1 and "no run of the bench" in broken[0]


def test_missing_table_is_reported(tmp_path):
    build = str(tmp_path)
    os.makedirs(os.path.join(build, "bench"))
    open(os.path.join(build, "bench", "pump.log"), "w").close()
    lines, broken = summary.summarise(build, "erdm", ["pump"])
    assert len(broken) == 1 and "wrote no table" in broken[0]


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + "| carrier | at most 1710 | 1612 |\n")
    with pytest.raises(ValueError):
        summary.read_table(str(path))
    with pytest.raises(ValueError):
        summary.status_of("passed")
