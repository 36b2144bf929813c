#!/usr/bin/env python3
# ==============================================================================
# divider_post.py      divider cycle counts from the bench waveforms
# ==============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import measure  # noqa: E402

RUNS = (("3g5", "divider_3g5.dat"), ("4g0", "divider_4g0.dat"))
CYCLES_EXPECTED = 12


def crossings(time, value, level, rising=True):
    return measure.crossing_times(time, value, level, "rise" if rising else "fall")


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100:
        raise ValueError(f"{path}: too few samples")
    return {name: data[:, column] for column, name in enumerate(names)}


def sample(time, value, at):
    return np.interp(at, time, value)


def check_run(waves, vdd):
    time = waves["time"]
    tank = waves["v(tank_p)"] - waves["v(tank_n)"]
    tank_edges = crossings(time, tank, 0.0)
    div_edges = crossings(time, waves["v(clk_div)"], vdd / 2)
    release = crossings(time, waves["v(restart)"], vdd / 2, rising=False)
    if len(release) != 1 or len(div_edges) < 2:
        raise ValueError("no restart release or no clk_div cycle")

    # restart to first edge
    first = div_edges[0]
    restart_count = int(np.sum((tank_edges > release[0]) & (tank_edges <= first)))

    # time left to change the modulus, up to the last cell's next clock edge
    last_clock = crossings(time, waves["v(xdiv.out2)"], vdd / 2)
    read_times = []
    for edge in div_edges:
        later = last_clock[last_clock > edge]
        if len(later):
            read_times.append(later[0] - edge)

    # counts against the modulus in force
    errors = 0
    checked = 0
    for start, stop in zip(div_edges[:-1], div_edges[1:]):
        middle = 0.5 * (start + stop)
        bits = [sample(time, waves[f"v(p{k})"], middle) > vdd / 2 for k in range(4)]
        modulus = 16 + sum(int(bit) << k for k, bit in enumerate(bits))
        count = int(np.sum((tank_edges > start) & (tank_edges <= stop)))
        checked += 1
        if count != modulus:
            errors += 1
            print(f"# cycle at {start * 1e9:.3f} ns: {count} counted, {modulus} in force")
    errors += max(0, CYCLES_EXPECTED - checked)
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
