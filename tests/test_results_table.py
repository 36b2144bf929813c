# ==============================================================================
# test_results_table.py  README results table marks
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import results_table  # noqa: E402


def write_values(folder, text):
    path = os.path.join(folder, "values.csv")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_marks_pending_and_held_rows(tmp_path):
    values = write_values(tmp_path, "row,value,unit,where,netlist\n"
                                    "settling,12.42,us,typ,\n"
                                    "flat_matched,0.236,dB,typ,\n"
                                    "power,25.64,mW,typ,\n")
    text = results_table.render(results_table.rows(values, "typ"), "typ", {"flat_matched"},
                                held={"settling": "settling-shipped-logic"})
    assert "| settling (pending settling-shipped-logic) | 12.42 | us |" in text
    assert "| flat_matched (pending) | 0.236 | dB |" in text
    assert "| power | 25.64 | mW |" in text


def test_picks_the_corner_asked_for(tmp_path):
    values = write_values(tmp_path, "row,value,unit,where,netlist\n"
                                    "power,31.5,mW,slow,\n"
                                    "power,25.6,mW,typ,\n"
                                    "duty_cycle,49.27,%,slow,\n")
    table = results_table.rows(values, "typ")
    assert [record["value"] for record in table["power"]] == ["25.6"]
    assert [record["value"] for record in table["duty_cycle"]] == ["49.27"]


def test_empty_values_fail(tmp_path):
    values = write_values(tmp_path, "row,value,unit,where,netlist\n")
    with pytest.raises(SystemExit):
        results_table.rows(values, "typ")


def test_pending_list_gives_pending_and_held_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("erdm:spec:flat_matched            0.53 dB at slow\n"
                    "settling-shipped-logic            the jump retrains\n"
                    "crossings                         not all run yet\n")
    pending, held = results_table.pending_rows(str(path))
    assert pending == {"flat_matched"}
    assert held == {"settling": "settling-shipped-logic"}


def test_settling_unmarked_once_its_row_leaves_the_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("erdm:spec:flat_matched            0.53 dB at slow\n")
    assert results_table.pending_rows(str(path)) == ({"flat_matched"}, {})


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results_table.pending_rows(str(tmp_path / "pending"))
