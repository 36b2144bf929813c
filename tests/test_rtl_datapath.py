# ==============================================================================
# test_rtl_datapath.py  Icarus runs of the MASH and modulation datapath
# ==============================================================================

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
VERIF = os.path.join(ROOT, "verif")

MASH = os.path.join(RTL, "mash111.sv")
DATAPATH = os.path.join(RTL, "mod_datapath.sv")
WRAPPER = os.path.join(ROOT, "benches", "models", "loop_cosim.sv")


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def compile_sources(folder, output, sources, parameters=()):
    command = [tool("iverilog"), "-g2012", "-o", output]
    command += [f"-P{key}={value}" for key, value in parameters]
    command += sources
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return os.path.join(folder, output)


def run_bench(folder, image):
    result = subprocess.run([tool("vvp"), "-n", image], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def verdicts(log, title):
    cases = re.findall(r"^(?:PASS|FAIL) .*$", log, re.MULTILINE)
    summary = re.search(rf"^{title}: (\d+) passed, (\d+) failed$", log,
                        re.MULTILINE)
    assert summary, log
    return cases, int(summary.group(1)), int(summary.group(2))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def test_mash_mean_and_range(tmp_path):
    image = compile_sources(tmp_path, "mash.vvp",
                            [MASH, os.path.join(VERIF, "tb_mash111.sv")])
    log = run_bench(tmp_path, image)
    cases, passed, failed = verdicts(log, "mash111")
    assert failed == 0, log
    assert passed == len(cases) == 7, log
    assert "half" in log and "third" in log


def run_datapath_bench(folder, datapath=DATAPATH, window=None):
    parameters = [] if window is None else [("tb_datapath.WINDOW", window)]
    image = compile_sources(folder, "datapath.vvp",
                            [MASH, datapath,
                             os.path.join(VERIF, "tb_datapath.sv")],
                            parameters)
    log = run_bench(folder, image)
    return log, *verdicts(log, "mod_datapath")


def test_datapath_bursts_and_garbled_words(tmp_path):
    log, cases, passed, failed = run_datapath_bench(tmp_path)
    assert failed == 0, log
    assert passed == len(cases) == 15, log
    assert len([line for line in cases if "garbled" in line]) == 4, log


# ------------------------------------------------------------------------------
# Bench against planted faults
# ------------------------------------------------------------------------------

# Deliberate test bugs, each planted in a copy of mod_datapath.sv: the line
# to find, the line that replaces it, and the verdict the bench must print.
FAULTS = {
    "wrap": (
        "total <= $signed({2'b00, n_int, n_frac}) + TOTAL_BITS'(word_gated);",
        "total <= $signed({2'b00, n_int, n_frac + 20'(word_gated)});",
        "FAIL 1755.0 -1092",
    ),
    "integer_early": (
        "integer_delay[3]}) + mash_offset;",
        "integer_delay[2]}) + mash_offset;",
        "FAIL 1755.0 -1092",
    ),
    "dac_unsaturated": (
        ": dac_over         ? 9'(DAC_FULL_SCALE)",
        ": dac_over         ? word_shifted[8:0]",
        "FAIL garbled dac only",
    ),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_bench_catches_fault(tmp_path, fault):
    original, planted, verdict = FAULTS[fault]
    with open(DATAPATH) as handle:
        source = handle.read()
    assert source.count(original) == 1, f"fault {fault} no longer applies"
    faulty = tmp_path / "mod_datapath.sv"
    header = f"// Deliberate test bug '{fault}', planted in this copy by test_rtl_datapath.py.\n"
    faulty.write_text(header + source.replace(original, planted))

    log, cases, passed, failed = run_datapath_bench(tmp_path, str(faulty),
                                                    window=4096)
    assert failed > 0, log
    assert verdict in log, log


def test_datapath_short_window_passes(tmp_path):
    log, cases, passed, failed = run_datapath_bench(tmp_path, window=4096)
    assert failed == 0, log


def test_cosim_wrapper_compiles_with_parameters(tmp_path):
    parameters = [
        ("loop_cosim.N_A_INT", 26), ("loop_cosim.N_A_FRAC", 1045350),
        ("loop_cosim.WORD_A", -1092), ("loop_cosim.N_B_INT", 27),
        ("loop_cosim.N_B_FRAC", 0), ("loop_cosim.WORD_B", 1092),
        ("loop_cosim.DAC_DELAY", 3),
    ]
    image = compile_sources(tmp_path, "loop_cosim.vvp",
                            [WRAPPER, DATAPATH, MASH], parameters)
    assert os.path.getsize(image) > 0


# ------------------------------------------------------------------------------
# Loop decks' co-simulation wrapper
# ------------------------------------------------------------------------------

def run_wrapper_bench(folder, **parameters):
    image = compile_sources(folder, "tb_loop_cosim.vvp",
                            [os.path.join(VERIF, "tb_loop_cosim.sv"), WRAPPER, DATAPATH, MASH],
                            [(f"tb_loop_cosim.{key}", value) for key, value in parameters.items()])
    result = subprocess.run([tool("vvp"), "-n", image], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = re.findall(r"edge (\d+) modulus (\d+) code (-?\d+) boundary (\d+) highpass (\d) step (\d)",
                      result.stdout)
    assert len(rows) > 60, result.stdout
    return [tuple(int(field) for field in row) for row in rows]


@pytest.mark.parametrize("dac_delay", [0, 3, 5])
def test_wrapper_latencies(tmp_path, dac_delay):
    # an integer channel step with a word: the modulus first carries the step
    # where highpass rises, and the DAC code moves 6 - dac_delay edges before
    rows = run_wrapper_bench(tmp_path, N_A_INT=26, N_A_FRAC=0, N_B_INT=27, N_B_FRAC=0,
                             WORD_A=0, WORD_B=1092, DAC_DELAY=dac_delay, PREROLL=300)
    live = [row for row in rows if row[0] > 3]
    stepped = next(row[0] for row in live if row[5] == 1)
    carried = next(row[0] for row in live if row[1] >= 27 and row[0] > stepped)
    raised = next(row[0] for row in live if row[4] == 1)
    coded = next(row[0] for row in live if row[2] != 0)
    assert raised == carried == stepped + 7
    assert carried - coded == 6 - dac_delay
    assert next(row[2] for row in live if row[2] != 0) == 1092 >> 3


def test_wrapper_boundary_is_sum_of_moduli(tmp_path):
    rows = run_wrapper_bench(tmp_path, N_A_INT=26, N_A_FRAC=880803, N_B_INT=26, N_B_FRAC=880803,
                             PREROLL=300)
    live = [row for row in rows if row[0] > 3]
    for before, after in zip(live[:-1], live[1:]):
        assert after[3] - before[3] == before[1]
    assert len({row[1] for row in live}) >= 4
