# ==============================================================================
# test_model_mash.py   model datapath against the RTL, cycle by cycle
# ==============================================================================

import os
import re
import shutil
import subprocess

import numpy as np
import pytest

import gmsk
import mash

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "mash111.sv"),
           os.path.join(ROOT, "rtl", "mod_datapath.sv"),
           os.path.join(ROOT, "verif", "tb_mash_dump.sv")]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def rtl_dump(folder, lines):
    stimulus = os.path.join(folder, "stimulus.txt")
    with open(stimulus, "w") as handle:
        for line in lines:
            handle.write(" ".join(str(int(value)) for value in line) + "\n")

    image = os.path.join(folder, "dump.vvp")
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", image] + SOURCES,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([tool("vvp"), "-n", image, f"+stimulus={stimulus}"],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ERROR" not in result.stdout, result.stdout

    rows = re.findall(r"^CYCLE (\d+) (-?\d+) (-?\d+) (\d) (\d)$", result.stdout, re.MULTILINE)
    done = re.search(r"^DONE (\d+)$", result.stdout, re.MULTILINE)
    assert done and int(done.group(1)) == len(lines) == len(rows), result.stdout[-2000:]
    return [tuple(int(value) for value in row[1:]) for row in rows]


def model_dump(lines):
    datapath = mash.Datapath()
    rows = []
    for n_int, n_frac, word, enable, highpass, delay, hold in lines:
        modulus, code = datapath.step(n_int, n_frac, word, enable=bool(enable),
                                      highpass_enable=bool(highpass), dac_delay=delay,
                                      hold=bool(hold))
        rows.append((modulus, code, int(datapath.n_clipped), int(datapath.dac_clipped)))
    return rows


def stimulus(seed=3):
    random = np.random.default_rng(seed)
    words = gmsk.words_per_cycle(random.integers(0, 2, 12))
    lines = []

    # GMSK at a fractional channel, then an integer one, then 1754.8 MHz
    for n in (2 * 1747.6e6 / 130e6, 27.0, 2 * 1754.8e6 / 130e6):
        n_int, n_frac = mash.channel_word(n)
        for cycle in range(1200):
            lines.append((n_int, n_frac, words[cycle % len(words)], 1, 1, 3, 0))

    # band search offset, clipped DAC, random delays, holds and gates
    n_int, n_frac = mash.channel_word(2 * 1785e6 / 130e6)
    for cycle in range(1500):
        word = 133000 if cycle < 400 else int(random.integers(-262144, 262144))
        lines.append((n_int, n_frac, word, int(random.random() > 0.05),
                      int(random.random() > 0.1), int(random.integers(0, 8)),
                      int(random.random() < 0.03)))

    # clamp at both ends
    for cycle in range(200):
        lines.append((31, 1000, 200000, 1, 1, 1, 0))
    for cycle in range(200):
        lines.append((19, 5, -200000, 1, 1, 0, 0))
    return lines


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_model_matches_rtl_every_cycle(tmp_path):
    lines = stimulus()
    expected = rtl_dump(str(tmp_path), lines)
    actual = model_dump(lines)
    mismatches = [index for index, (a, b) in enumerate(zip(actual, expected)) if a != b]
    assert not mismatches, (f"{len(mismatches)} cycles differ, first at {mismatches[0]}: "
                            f"model {actual[mismatches[0]]} RTL {expected[mismatches[0]]}")

    # the run must reach clipping, holds and every modulus range it aims at
    assert any(row[2] for row in expected) and any(row[3] for row in expected)
    assert len({row[0] for row in expected}) >= 8


def test_modulus_latency_and_mean():
    n_int, n_frac = mash.channel_word(2 * 1755.2e6 / 130e6)
    datapath = mash.settled(n_int, n_frac, cycles=50)
    moduli, _ = datapath.run(n_int, n_frac, [0] * 65536)
    mean = np.mean([mash.division(m) for m in moduli])
    assert mean == pytest.approx(n_int + n_frac / mash.ONE, abs=2e-4)

    # a word step reaches the modulus six edges after it is sampled
    datapath = mash.Datapath()
    moduli, codes = datapath.run(27, 0, [0] * 20 + [-mash.ONE // 4] * 20)
    assert moduli[20 + mash.MODULUS_LATENCY - 1] == 11
    assert moduli[20 + mash.MODULUS_LATENCY] != 11
    assert codes[19] == 0
    assert codes[20] == -mash.DAC_FULL_SCALE


def test_channel_word_rounds_and_splits():
    assert mash.channel_word(27.0) == (27, 0)
    assert mash.channel_word(26.5) == (26, 524288)
    assert mash.channel_word(2 * 1755.2e6 / 130e6) == (27, 3226)
