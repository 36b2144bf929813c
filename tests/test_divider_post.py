# ==============================================================================
# test_divider_post.py  divider count post script on known waveforms
# ==============================================================================

import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "divider_post.py")

spec = importlib.util.spec_from_file_location("divider_post", SCRIPT)
divider_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider_post)

VDD = 1.2
FREQUENCY = 4.0e9
PERIOD = 1 / FREQUENCY
RELEASE = 1.1e-9
FIRST = RELEASE + 12.3 * PERIOD
HIGH_CYCLES = 15
NAMES = ["time", "v(tank_p)", "v(tank_n)", "v(clk_div)", "v(restart)",
         "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(xdiv.out2)"]


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def steps(time, changes, start):
    """Logic level with 30 ps ramps through (time, level) changes."""
    points_t, points_v = [0.0], [start]
    for at, level in changes:
        points_t += [at, at + 30e-12]
        points_v += [points_v[-1], level]
    return np.interp(time, points_t, points_v)


def waves(counts=divider_post.PLAN, moduli=divider_post.PLAN, frequency=FREQUENCY, end=None):
    """Bench waveforms of a divider that counts counts[k] while moduli[k] is in force."""
    edges = FIRST + PERIOD * np.concatenate(([0.0], np.cumsum(counts)))
    stop = edges[-1] + 1e-9 if end is None else end
    time = np.arange(0.0, stop, 5e-12)
    swing = 0.4 * np.sin(2 * np.pi * frequency * time)

    clock = []
    for edge, count in zip(edges, list(counts) + [HIGH_CYCLES + 1]):
        clock += [(edge, VDD), (edge + min(HIGH_CYCLES, count - 1) * PERIOD, 0.0)]
    bits = [[(edge + 0.2e-9, VDD * ((modulus - 16) >> k & 1)) for edge, modulus in zip(edges, moduli)]
            for k in range(4)]
    last_clock = [(edge + shift, level) for edge in edges
                  for shift, level in ((1.8e-9, VDD), (2.8e-9, 0.0))]

    result = {"time": time, "v(tank_p)": 0.6 + swing, "v(tank_n)": 0.6 - swing,
              "v(clk_div)": steps(time, clock, 0.0),
              "v(restart)": steps(time, [(RELEASE, 0.0)], VDD),
              "v(xdiv.out2)": steps(time, last_clock, 0.0)}
    for k in range(4):
        result[f"v(p{k})"] = steps(time, bits[k], 0.0)
    return result


def write(folder, name, table):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        np.savetxt(handle, np.column_stack([table[key] for key in NAMES]))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known counts
# ------------------------------------------------------------------------------

def test_plan_counts_clean():
    errors, checked, restart_count, read_time = divider_post.check_run(waves(), VDD)
    assert (errors, checked, restart_count) == (0, 17, 12)
    assert read_time == pytest.approx(1.8e-9, abs=20e-12)


def test_plan_holds_every_modulus_and_the_largest_steps():
    plan = divider_post.PLAN
    steps_taken = set(zip(plan[:-1], plan[1:]))
    assert sorted(set(plan)) == list(range(16, 32))
    assert {(16, 31), (31, 16), (24, 23)} <= steps_taken


def test_one_extra_count_caught():
    counts = list(divider_post.PLAN)
    counts[6] += 1
    assert divider_post.check_run(waves(counts=counts), VDD)[0] == 1


def test_half_rate_tank_caught():
    errors, checked, _, _ = divider_post.check_run(waves(frequency=FREQUENCY / 2, end=220e-9), VDD)
    assert errors == checked == 17


def test_swapped_bits_caught():
    table = waves()
    table["v(p0)"], table["v(p1)"] = table["v(p1)"], table["v(p0)"]
    unequal = sum((m - 16) & 1 != (m - 16) >> 1 & 1 for m in divider_post.PLAN)
    assert divider_post.check_run(table, VDD)[0] == unequal


def test_off_plan_modulus_caught():
    moduli = list(divider_post.PLAN)
    moduli[3] = moduli[5] = 17
    counts = list(moduli)
    assert divider_post.check_run(waves(counts=counts, moduli=moduli), VDD)[0] == 2


def test_falling_clock_edge_caught():
    table = waves(end=FIRST + sum(divider_post.PLAN) * PERIOD + 5e-9)
    table["v(clk_div)"] = VDD - table["v(clk_div)"]
    assert divider_post.check_run(table, VDD)[0] == 13


def test_edge_during_restart_caught():
    table = waves()
    time = table["time"]
    table["v(clk_div)"] = table["v(clk_div)"] + steps(time, [(0.3e-9, VDD), (0.6e-9, 0.0)], 0.0)
    assert divider_post.check_run(table, VDD)[0] == 1


# ------------------------------------------------------------------------------
# Missing, short or garbled input
# ------------------------------------------------------------------------------

def test_short_run_fails():
    with pytest.raises(ValueError, match="before the last planned edge"):
        divider_post.check_run(waves(end=60e-9), VDD)


def test_restart_never_released_fails():
    table = waves()
    table["v(restart)"] = np.full_like(table["time"], VDD)
    with pytest.raises(ValueError, match="restart"):
        divider_post.check_run(table, VDD)


def test_script_passes_known_run(tmp_path):
    write(tmp_path, "divider_4g0.dat", waves())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "count_errors = 0" in result.stdout
    assert "cycles_checked_4g0 = 17" in result.stdout


def test_missing_run_fails(tmp_path):
    write(tmp_path, "divider_3g5.dat", waves())
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "count_errors" not in result.stdout


def test_garbled_run_fails(tmp_path):
    with open(tmp_path / "divider_4g0.dat", "w") as handle:
        handle.write(" ".join(NAMES) + "\n" + "0.0 0.6 0.6\n" * 200)
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "count_errors" not in result.stdout
