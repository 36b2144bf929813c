# ==============================================================================
# test_div23_post.py   CML 2/3 cell post script on known waveforms
# ==============================================================================

import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "div23_post.py")

spec = importlib.util.spec_from_file_location("div23_post", SCRIPT)
div23_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(div23_post)

VDD = 1.2
MHZ = 3500
OUT_DELAY = 0.45
MODOUT_DELAY = 70e-12
CURRENT = 3.4e-3
CYCLES = div23_post.CYCLES


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def levels(time, changes, start, ramp=20e-12):
    """A level with linear ramps centred on the (time, level) changes."""
    points_t, points_v = [0.0], [start]
    for at, level in changes:
        points_t += [at - ramp / 2, at + ramp / 2]
        points_v += [points_v[-1], level]
    return np.interp(time, points_t, points_v)


def plan_moduli(case, count):
    plan = div23_post.PLANS[case]
    return [plan[k % len(plan)] for k in range(count)]


def waves(case="m3", counts=None, moduli=None, mhz=MHZ, end=None):
    """Bench waveforms of a cell that counts counts[k] in output cycle k while p asks for moduli[k].

    The clock rises through zero at whole periods, restart falls a quarter
    period before the fourth, and the first output edge comes two periods later.
    """
    period = 1e-6 / mhz
    longest = {"m2": 2, "m3": 3, "m32": 2.5}[case]
    stop = (13 + 11 * longest) * period if end is None else end
    total = int(stop / period) + 2
    moduli = plan_moduli(case, total) if moduli is None else list(moduli) + plan_moduli(case, total)[len(moduli):]
    counts = list(moduli) if counts is None else list(counts) + moduli[len(counts):]
    time = np.arange(0.0, stop, period / 40)

    launches = [6]
    while launches[-1] * period < stop:
        launches.append(launches[-1] + counts[len(launches) - 1])
    out, modout, select = [], [], []
    for index, launch in enumerate(launches):
        out += [((launch + OUT_DELAY) * period, 0.45), ((launch + 1 + OUT_DELAY) * period, -0.45)]
        modout += [((launch + 1) * period + MODOUT_DELAY, 0.4), ((launch + 2) * period + MODOUT_DELAY, -0.4)]
        select.append(((launch + 0.35) * period, VDD * (moduli[index] == 3)))

    clock = 0.33 * np.sin(2 * np.pi * time / period)
    out_diff = levels(time, out, -0.45)
    modout_diff = levels(time, modout, -0.4)
    return {"time": time, "v(ck_p)": 0.72 + clock, "v(ck_n)": 0.72 - clock,
            "v(out_p)": 0.8 + out_diff / 2, "v(out_n)": 0.8 - out_diff / 2,
            "v(modout_p)": 1.0 + modout_diff / 2, "v(modout_n)": 1.0 - modout_diff / 2,
            "v(p)": levels(time, select, VDD * (moduli[0] == 3)),
            "v(restart)": levels(time, [(3.75 * period, 0.0)], VDD),
            "i(vcell)": -CURRENT + 0.5e-3 * np.sin(2 * np.pi * time / period)}


def write(folder, case, mhz, table):
    with open(os.path.join(folder, div23_post.file_name(case, mhz)), "w") as handle:
        handle.write(" ".join(div23_post.NAMES) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in div23_post.NAMES]))


def write_sweep(folder, failing_from=None, skip=()):
    """Every run of the sweep, clean below failing_from and counting 4 for 3 from there."""
    for mhz in div23_post.CLOCKS_MHZ:
        for case in div23_post.PLANS:
            if (case, mhz) in skip:
                continue
            broken = failing_from is not None and mhz >= failing_from and case == "m3"
            write(folder, case, mhz, waves(case, counts=[4] * 40 if broken else None, mhz=mhz))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def check(table, case="m3"):
    return div23_post.check_case(table, div23_post.PLANS[case], VDD, MHZ)[:2]


# ------------------------------------------------------------------------------
# Known counts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["m2", "m3", "m32"])
def test_clean_counts(case):
    assert check(waves(case), case) == (0, CYCLES)


@pytest.mark.parametrize("case", ["m2", "m3", "m32"])
def test_one_wrong_count(case):
    counts = plan_moduli(case, 40)
    counts[4] += 1
    assert check(waves(case, counts=counts), case) == (1, CYCLES)


@pytest.mark.parametrize("case", ["m2", "m3"])
def test_doubled_count_caught(case):
    counts = [2 * modulus for modulus in plan_moduli(case, 40)]
    assert check(waves(case, counts=counts), case)[0] == CYCLES


def test_halved_clock_fails():
    table = waves("m2")
    clock = 0.33 * np.sin(np.pi * table["time"] * MHZ * 1e6)
    table["v(ck_p)"], table["v(ck_n)"] = 0.72 + clock, 0.72 - clock
    with pytest.raises(ValueError, match="1750 MHz, 3500 MHz expected"):
        check(table, "m2")


def test_swapped_output_caught():
    table = waves("m32")
    table["v(out_p)"], table["v(out_n)"] = table["v(out_n)"], table["v(out_p)"]
    assert check(table, "m32")[0] == CYCLES


def test_cell_deaf_to_select_caught():
    assert check(waves("m32", counts=[2] * 40), "m32")[0] == CYCLES // 2


def test_select_stuck_caught():
    moduli = [3] * 40
    assert check(waves("m32", counts=plan_moduli("m32", 40), moduli=moduli), "m32")[0] == CYCLES // 2


@pytest.mark.parametrize("case, modulus, wrong", [("m2", 3, CYCLES), ("m32", 3, CYCLES // 2)])
def test_select_off_plan_caught(case, modulus, wrong):
    table = waves(case, counts=[modulus] * 40, moduli=[modulus] * 40)
    assert check(table, case)[0] == wrong


def test_output_edge_during_restart_caught():
    table = waves("m3")
    period = 1e-6 / MHZ
    pulse = levels(table["time"], [(1.2 * period, 0.9), (1.8 * period, 0.0)], 0.0)
    table["v(out_p)"] = table["v(out_p)"] + pulse / 2
    table["v(out_n)"] = table["v(out_n)"] - pulse / 2
    assert check(table, "m3")[0] == 1


def test_wiggle_at_a_crossing_is_one_edge():
    time = np.linspace(0, 3e-9, 30001)
    value = 0.6e9 * (time - 1e-9) + 0.01 * np.sin(2 * np.pi * time / 2e-12)
    assert div23_post.measure.crossing_times(time, value).size > 1
    assert div23_post.rising_edges(time, value) == pytest.approx([1e-9], abs=20e-12)


# ------------------------------------------------------------------------------
# Delay, supply and the highest clock
# ------------------------------------------------------------------------------

def judged_window(table):
    errors, cycles, edges = div23_post.check_case(table, div23_post.PLANS["m3"], VDD, MHZ)
    out = edges["out"][edges["out"] > edges["release"]]
    return edges, out[div23_post.SETTLE], out[div23_post.SETTLE + CYCLES]


def test_modout_delay_known():
    edges, start, stop = judged_window(waves("m3"))
    assert div23_post.modout_delay(edges, start, stop) == pytest.approx(MODOUT_DELAY, abs=0.5e-12)


def test_modout_delay_from_rising_clock_edge():
    table = waves("m3")
    table["v(ck_p)"], table["v(ck_n)"] = table["v(ck_n)"], table["v(ck_p)"]
    edges, start, stop = judged_window(table)
    half = 0.5e-6 / MHZ
    assert div23_post.modout_delay(edges, start, stop) == pytest.approx(MODOUT_DELAY + half, abs=0.5e-12)


def test_supply_current_known():
    table = waves("m3")
    _, start, stop = judged_window(table)
    assert div23_post.supply_current(table, start, stop) == pytest.approx(CURRENT, rel=2e-3)


def test_supply_current_sign_checked():
    table = waves("m3")
    table["i(vcell)"] = -table["i(vcell)"]
    _, start, stop = judged_window(table)
    with pytest.raises(ValueError, match="sign"):
        div23_post.supply_current(table, start, stop)


def test_highest_clock_stops_at_first_failure():
    passing = {mhz: mhz != 4750 for mhz in div23_post.CLOCKS_MHZ}
    assert div23_post.highest_clock(passing) == 4.5
    passing[3000] = False
    assert div23_post.highest_clock(passing) == 0.0
    assert div23_post.highest_clock({mhz: True for mhz in div23_post.CLOCKS_MHZ}) == 6.0


# ------------------------------------------------------------------------------
# Whole runs
# ------------------------------------------------------------------------------

def test_script_on_known_sweep(tmp_path):
    write_sweep(tmp_path, failing_from=4750)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "count_errors = 0" in result.stdout
    assert "cycles_judged = 90" in result.stdout
    assert "max_clock_ghz = 4.50" in result.stdout
    assert "delay_ps = 70.0" in result.stdout
    assert "supply_ma = 3.400" in result.stdout


def test_script_counts_errors_at_judged_clocks(tmp_path):
    write_sweep(tmp_path, failing_from=4000)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert f"count_errors = {CYCLES}" in result.stdout
    assert "max_clock_ghz = 3.75" in result.stdout


def test_silent_cell_above_judged_clocks_fails_the_step(tmp_path):
    write_sweep(tmp_path, skip={("m2", 5000)})
    table = waves("m2", mhz=5000)
    table["v(out_p)"], table["v(out_n)"] = np.full_like(table["time"], 0.6), np.full_like(table["time"], 1.0)
    write(tmp_path, "m2", 5000, table)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "max_clock_ghz = 4.75" in result.stdout


# ------------------------------------------------------------------------------
# Missing, short or garbled input
# ------------------------------------------------------------------------------

def test_silent_cell_at_judged_clock_fails():
    table = waves("m3")
    table["v(out_p)"] = np.full_like(table["time"], 0.6)
    table["v(out_n)"] = np.full_like(table["time"], 1.0)
    with pytest.raises(div23_post.NoOutput):
        check(table, "m3")


def test_no_clock_fails():
    table = waves("m3")
    table["v(ck_p)"] = table["v(ck_n)"]
    with pytest.raises(ValueError, match="no clock"):
        check(table, "m3")


def test_restart_never_released_fails():
    table = waves("m3")
    table["v(restart)"] = np.full_like(table["time"], VDD)
    with pytest.raises(ValueError, match="restart"):
        check(table, "m3")


def test_short_run_fails():
    period = 1e-6 / MHZ
    with pytest.raises(ValueError, match="before the last judged cycle"):
        check(waves("m3", end=30 * period), "m3")


@pytest.mark.parametrize("missing", [("m32", 3500), ("m2", 6000)])
def test_missing_run_fails(tmp_path, missing):
    write_sweep(tmp_path, skip={missing})
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "count_errors" not in result.stdout


def test_garbled_run_fails(tmp_path):
    write_sweep(tmp_path, skip={("m3", 3000)})
    with open(tmp_path / div23_post.file_name("m3", 3000), "w") as handle:
        handle.write(" ".join(div23_post.NAMES) + "\n" + "0.0 0.7 0.7\n" * 200)
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "count_errors" not in result.stdout


def test_repeated_last_time_is_read_once(tmp_path):
    # ngspice's last points at the stop time can print with equal times
    table = waves("m3")
    path = tmp_path / "run.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(div23_post.NAMES) + "\n")
        rows = np.column_stack([table[name] for name in div23_post.NAMES])
        np.savetxt(handle, np.vstack([rows, rows[-1:], rows[-1:]]))
    loaded = div23_post.load(path)
    assert loaded["time"].size == table["time"].size
    assert np.all(np.diff(loaded["time"]) > 0)
    assert div23_post.check_case(loaded, div23_post.PLANS["m3"], VDD, MHZ)[0] == 0


def test_time_going_back_fails(tmp_path):
    table = waves("m3")
    rows = np.column_stack([table[name] for name in div23_post.NAMES])
    rows[500, 0], rows[501, 0] = rows[501, 0], rows[500, 0]
    path = tmp_path / "run.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(div23_post.NAMES) + "\n")
        np.savetxt(handle, rows)
    with pytest.raises(ValueError, match="time goes back"):
        div23_post.load(path)


def test_wrong_columns_fail(tmp_path):
    table = waves("m3")
    path = tmp_path / "run.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(div23_post.NAMES[:-1]) + " i(vnext)\n")
        np.savetxt(handle, np.column_stack([table[name] for name in div23_post.NAMES]))
    with pytest.raises(ValueError, match="columns"):
        div23_post.load(path)


def test_missing_corner_supply_fails(tmp_path):
    write_sweep(tmp_path)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "count_errors" not in result.stdout
