# ==============================================================================
# test_rtl_logic.py    synthesis and Icarus runs of the logic top
# ==============================================================================

import glob
import json
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
VERIF = os.path.join(ROOT, "verif")
CASES = os.path.join(ROOT, "tests", "cases")

SOURCES = sorted(glob.glob(os.path.join(RTL, "*.sv")))


def rtl(*names):
    return [os.path.join(RTL, name) for name in names]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def simulate(folder, bench, sources, parameters=(), timeout=900):
    image = os.path.join(folder, bench + ".vvp")
    command = [tool("iverilog"), "-g2012", "-I", RTL, "-o", image]
    command += [f"-P{bench}.{key}={value}" for key, value in parameters]
    command += sources + [os.path.join(VERIF, bench + ".sv")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([tool("vvp"), "-n", image], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, result.stdout + result.stderr
    print(result.stdout)
    return result.stdout


def verdicts(log, title, expected):
    cases = re.findall(r"^(?:PASS|FAIL) .*$", log, re.MULTILINE)
    summary = re.search(rf"^{title}: (\d+) passed, (\d+) failed$", log, re.MULTILINE)
    assert summary, log
    passed, failed = int(summary.group(1)), int(summary.group(2))
    assert failed == 0 and not any(line.startswith("FAIL") for line in cases), log
    assert passed == len(cases) == expected, log


def synthesise(folder, sources, top):
    netlist = os.path.join(folder, top + ".json")
    script = (f"read_slang -I {RTL} {' '.join(sources)}; synth -top {top}; "
              f"check; stat; write_json {netlist}")
    result = subprocess.run([tool("yosys"), "-p", script], cwd=folder,
                            capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        return log, None
    with open(netlist) as handle:
        return log, json.load(handle)["modules"][top]


def synthesis_problems(log, module):
    """Errors, latch warnings, latch cells and undriven output bits."""
    if module is None:
        return ["yosys failed"]
    problems = [line for line in log.splitlines()
                if re.match(r"\s*ERROR", line)
                or (re.match(r"\s*Warning", line) and re.search(r"latch|driver", line, re.I))]

    for name, cell in module["cells"].items():
        if re.search(r"dlatch|\$_SR|\$sr\b", cell["type"], re.I):
            problems.append(f"latch {cell['type']} {name}")

    driven = set()
    for port in module["ports"].values():
        if port["direction"] == "input":
            driven.update(bit for bit in port["bits"] if isinstance(bit, int))
    for cell in module["cells"].values():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                driven.update(bit for bit in cell["connections"][pin] if isinstance(bit, int))
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        for index, bit in enumerate(port["bits"]):
            if bit in ("x", "z") or (isinstance(bit, int) and bit not in driven):
                problems.append(f"undriven output {name}[{index}]")
    return problems


def cell_count(log):
    counts = re.findall(r"^\s+(\d+)\s+cells$", log, re.MULTILINE)
    assert counts, log
    return int(counts[-1])


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def test_top_synthesises_without_latch(tmp_path):
    log, module = synthesise(tmp_path, SOURCES, "erdm_logic")
    problems = synthesis_problems(log, module)
    assert not problems, "\n".join(problems)
    cells = cell_count(log)
    print(f"PASS synthesis: erdm_logic, {cells} cells, no latch, every output driven")
    assert cells > 1000


def test_synthesis_check_finds_latch_and_open_output(tmp_path):
    source = os.path.join(CASES, "logic_latch_undriven.sv")
    log, module = synthesise(tmp_path, [source], "logic_latch_undriven")
    problems = synthesis_problems(log, module)
    assert any(problem.startswith("latch") for problem in problems), problems
    assert "undriven output z[0]" in problems, problems
    assert not any("output w" in problem or "output y" in problem for problem in problems)


def test_synthesis_check_fails_on_garbled_source(tmp_path):
    garbled = tmp_path / "garbled.sv"
    garbled.write_text("module garbled (input logic a, output logic y);\n  assign y = ;\nendmodule\n")
    log, module = synthesise(tmp_path, [str(garbled)], "garbled")
    assert synthesis_problems(log, module) == ["yosys failed"]


# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

def reset_unknowns(log):
    found = re.findall(r"^reset_unknowns = (\d+)$", log, re.MULTILINE)
    assert len(found) == 1, log
    assert "outputs checked = 18" in log, log
    return int(found[0])


def test_reset_leaves_no_unknown_output(tmp_path):
    log = simulate(tmp_path, "tb_reset", SOURCES)
    assert reset_unknowns(log) == 0


def test_reset_count_sees_a_planted_unknown(tmp_path):
    log = simulate(tmp_path, "tb_reset", SOURCES, [("PLANT_UNKNOWN", 1)])
    assert reset_unknowns(log) == 1


# ------------------------------------------------------------------------------
# Directed runs
# ------------------------------------------------------------------------------

def test_sequencer_bias_to_ready(tmp_path):
    log = simulate(tmp_path, "tb_sequencer", SOURCES)
    verdicts(log, "sequencer", 22)


@pytest.mark.parametrize("ideal", [0.6, 12.4, 30.7])
def test_lead_calibration_lands_next_to_the_ideal_code(tmp_path, ideal):
    log = simulate(tmp_path, "tb_lead_trim", rtl("lead_trim_cal.sv"), [("RING_IDEAL", ideal)])
    verdicts(log, "lead_trim", 6)


@pytest.mark.parametrize("ideal, slope", [(40.0, 0.03), (-3.0, 0.03), (12.4, 0.0)])
def test_lead_calibration_ends_at_a_range_end(tmp_path, ideal, slope):
    # a ring too fast at code 31, too slow at code 0, or never running
    log = simulate(tmp_path, "tb_lead_trim", rtl("lead_trim_cal.sv"),
                   [("RING_IDEAL", ideal), ("RING_SLOPE", slope)])
    verdicts(log, "lead_trim", 6)


def test_band_search_picks_the_nearest_band(tmp_path):
    log = simulate(tmp_path, "tb_band_search", SOURCES)
    verdicts(log, "band_search", 8)


@pytest.mark.parametrize("period", [5.5, 7.7, 9.1])
def test_reference_loss_cuts_the_pump(tmp_path, period):
    log = simulate(tmp_path, "tb_ref_loss",
                   rtl("reset_sync.sv", "sync2.sv", "ref_loss_detector.sv"),
                   [("DIV_PERIOD", period)])
    verdicts(log, "ref_loss", 4)


def test_mode_switch_waits_for_a_quiet_word(tmp_path):
    log = simulate(tmp_path, "tb_mode_switch", rtl("mode_switch.sv"))
    verdicts(log, "mode_switch", 8)


@pytest.mark.parametrize("div_half", [3.84, 3.85])
def test_bit_fifo_keeps_every_bit(tmp_path, div_half):
    log = simulate(tmp_path, "tb_bit_fifo",
                   rtl("reset_sync.sv", "sync2.sv", "bit_fifo.sv", "gmsk_shaper.sv"),
                   [("DIV_HALF", div_half)])
    verdicts(log, "bit_fifo", 3)


def test_known_phase_follows_the_datapath(tmp_path):
    log = simulate(tmp_path, "tb_known_phase",
                   rtl("mash111.sv", "mod_datapath.sv", "word_source.sv"))
    verdicts(log, "known_phase", 1)


def test_trim_converges_and_scales(tmp_path):
    log = simulate(tmp_path, "tb_trim", rtl("lms_trim.sv"))
    verdicts(log, "trim", 7)


def test_trim_runs_out_of_range_on_an_inverted_plant(tmp_path):
    log = simulate(tmp_path, "tb_trim", rtl("lms_trim.sv"), [("PLANT_SIGN", -1)])
    verdicts(log, "trim", 1)


@pytest.mark.parametrize("start", [20, 120])
def test_trim_through_the_top(tmp_path, start):
    log = simulate(tmp_path, "tb_trim_loop", SOURCES, [("START_CODE", start)])
    verdicts(log, "trim_loop", 1)


def test_trim_through_the_top_falls_back_on_an_inverted_plant(tmp_path):
    log = simulate(tmp_path, "tb_trim_loop", SOURCES, [("PLANT_SIGN", -1)])
    verdicts(log, "trim_loop", 1)
