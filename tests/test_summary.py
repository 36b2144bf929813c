# ==============================================================================
# test_summary.py      main job's table of rows and failed benches
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import summary  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_bench(build, bench, table, log=""):
    folder = os.path.join(build, "signoff", f"erdm.sim.{bench}", "spec")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "table.md"), "w") as handle:
        handle.write(table)
    os.makedirs(os.path.join(build, "bench"), exist_ok=True)
    with open(os.path.join(build, "bench", f"{bench}.log"), "w") as handle:
        handle.write(log)


def test_counts_and_order(tmp_path):
    build = str(tmp_path)
    write_bench(build, "osc", HEADER
                + "| carrier | at most 1710 | 1612 | MHz | typ | 1612 | 1612 | met on the schematic |\n"
                + "| overlap | at least 20 | 12 | % | typ | 12 | 57 | missed on the schematic |\n")
    write_bench(build, "loop", HEADER
                + "| agreement | at most 20 |  | % |  |  |  | not measured |\n",
                log="row agree, not measured: 1 of 1 runs gave no value\n")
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
                log="model typ: a line about another bench\n")
    lines, broken = summary.summarise(build, "erdm", ["osc", "model"])
    assert broken == ["model typ: the command of bench model exited with 1: see log"]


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
