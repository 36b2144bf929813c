#!/usr/bin/env python3
# ==============================================================================
# divider_post.py      divider cycle counts from the bench waveforms
# ==============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

RUNS = (("4g0", "divider_4g0.dat"),)

# moduli launched on successive clk_div edges, as in divider.sp
PLAN = (24, 23, 30, 16, 31, 16, 17, 18, 25, 19, 20, 27, 28, 21, 22, 29, 26)

# An edge a quarter tank cycle off the tank's grid is no clean count.
GRID_TOLERANCE = 0.25


def crossings(time, value, level, rising=True):
    return measure.crossing_times(time, value, level, "rise" if rising else "fall")


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != len(names):
        raise ValueError(f"{path}: too few samples or a garbled table")
    return {name: data[:, column] for column, name in enumerate(names)}


def sample(time, value, at):
    return np.interp(at, time, value)


def check_run(waves, vdd):
    time = waves["time"]
    tank = waves["v(tank_p)"] - waves["v(tank_n)"]
    tank_edges = crossings(time, tank, 0.0)
    div_edges = crossings(time, waves["v(clk_div)"], vdd / 2)
    release = crossings(time, waves["v(restart)"], vdd / 2, rising=False)
    if len(release) != 1:
        raise ValueError(f"restart released {len(release)} times, once expected")
    if len(tank_edges) < 3:
        raise ValueError("no tank cycles")
    errors = 0

    # restart to first edge
    early = div_edges[div_edges <= release[0]]
    for edge in early:
        errors += 1
        print(f"# clk_div edge at {edge * 1e9:.3f} ns while restart is held")
    div_edges = div_edges[div_edges > release[0]]
    if len(div_edges) < 2:
        raise ValueError("fewer than two clk_div edges after the restart release")
    first = div_edges[0]
    restart_count = int(np.sum((tank_edges > release[0]) & (tank_edges <= first)))

    # run length
    period = float(np.median(np.diff(tank_edges)))
    planned_end = first + sum(PLAN) * period
    if time[-1] < planned_end:
        raise ValueError(f"run ends {(planned_end - time[-1]) * 1e9:.3f} ns before the last planned edge")

    # time left to change the modulus, up to the last cell's next clock edge
    last_clock = crossings(time, waves["v(xdiv.out2)"], vdd / 2)
    read_times = []
    for edge in div_edges:
        later = last_clock[last_clock > edge]
        if len(later):
            read_times.append(later[0] - edge)
    if not read_times:
        raise ValueError("no clock edge at the last cell")

    # counts against the modulus in force and the plan
    checked = 0
    for index, (start, stop) in enumerate(zip(div_edges[:-1], div_edges[1:])):
        middle = 0.5 * (start + stop)
        bits = [sample(time, waves[f"v(p{k})"], middle) > vdd / 2 for k in range(4)]
        modulus = 16 + sum(int(bit) << k for k, bit in enumerate(bits))
        cycles = (stop - start) / period
        count = int(round(cycles))
        planned = PLAN[index] if index < len(PLAN) else None
        checked += 1
        if count != modulus or abs(cycles - count) > GRID_TOLERANCE or modulus != planned:
            errors += 1
            print(f"# cycle at {start * 1e9:.3f} ns: {cycles:.2f} counted, {modulus} in force, {planned} planned")
    errors += max(0, len(PLAN) - checked)
    return errors, checked, restart_count, min(read_times)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    total_errors = 0
    for label, name in RUNS:
        errors, checked, restart_count, read_time = check_run(load(os.path.join(folder, name)), vdd)
        total_errors += errors
        print(f"cycles_checked_{label} = {checked}")
        print(f"restart_count_{label} = {restart_count}")
        print(f"p3_read_ns_{label} = {read_time * 1e9:.3f}")
    print(f"count_errors = {total_errors}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"divider_post: {error}", file=sys.stderr)
        sys.exit(1)
