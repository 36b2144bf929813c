#!/usr/bin/env python3
# ==============================================================================
# div23_post.py        CML 2/3 cell counts, delay and supply
# ==============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

CLOCKS_MHZ    = tuple(range(3000, 6001, 250))
JUDGED_MHZ    = (3000, 3500, 4000)
DATASHEET_MHZ = 3500

# moduli in force on successive output cycles, as div23.sp sets p
PLANS = {"m2": (2,), "m3": (3,), "m32": (3, 2)}

SETTLE = 1
CYCLES = 10

# Differential edges need 50 mV past zero on each side, so a wiggle at a
# crossing is not taken for a second edge.
HYSTERESIS = 0.05

NAMES = ["time", "v(ck_p)", "v(ck_n)", "v(out_p)", "v(out_n)", "v(modout_p)", "v(modout_n)",
         "v(p)", "v(restart)", "i(vcell)"]


class NoOutput(ValueError):
    """The cell made fewer than two output edges after the restart release."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def file_name(case, mhz):
    return f"div23_{case}_{mhz}.dat"


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    if names != NAMES:
        raise ValueError(f"{path}: columns {names}, expected {NAMES}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != len(names):
        raise ValueError(f"{path}: too few samples or a garbled table")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")

    # ngspice can end a run with a few points closer than the printed digits
    # of time, so equal times are kept once; time that goes back is garbled.
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise ValueError(f"{path}: time goes back")
    data = data[np.concatenate(([True], step > 0))]
    return {name: data[:, column] for column, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def rising_edges(time, value, hysteresis=HYSTERESIS):
    """Zero crossings of a differential signal that go from below -hysteresis to above it."""
    crossings = measure.crossing_times(time, value, 0.0, "rise")
    state = np.where(value > hysteresis, 1, np.where(value < -hysteresis, -1, 0))
    known = np.nonzero(state)[0]
    if known.size < 2:
        return np.array([])
    steps = known[1:][(state[known[1:]] == 1) & (state[known[:-1]] == -1)]
    index = np.searchsorted(crossings, time[steps], side="right") - 1
    return crossings[index[index >= 0]]


def waves_edges(waves, vdd, mhz):
    time = waves["time"]
    clock = rising_edges(time, waves["v(ck_p)"] - waves["v(ck_n)"])
    if clock.size < 3:
        raise ValueError("no clock at the cell")
    measured = 1e-6 / np.median(np.diff(clock))
    if abs(measured / mhz - 1) > 0.01:
        raise ValueError(f"clock at {measured:.0f} MHz, {mhz} MHz expected")
    release = measure.crossing_times(time, waves["v(restart)"], vdd / 2, "fall")
    if release.size != 1:
        raise ValueError(f"restart released {release.size} times, once expected")
    return {"clock": clock, "release": release[0], "period": float(np.median(np.diff(clock))),
            "out": rising_edges(time, waves["v(out_p)"] - waves["v(out_n)"]),
            "modout": rising_edges(time, waves["v(modout_p)"] - waves["v(modout_n)"])}


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def modulus_in_force(waves, edges, start, stop, vdd):
    """2 or 3 as p stands at the clock edge that reads it in the output cycle from start to stop.

    That edge is the second after the edge that launched the output edge at
    start, and the first after the modout rise between them. modout is used
    where the cycle holds exactly one rise, because its delay stays well
    below a clock period; otherwise the launching edge is the last before
    start. p moves only well after clock edges, so its level at the edge is
    the one read.
    """
    clock = edges["clock"]
    rises = edges["modout"][(edges["modout"] > start) & (edges["modout"] < stop)]
    if rises.size == 1:
        read = np.searchsorted(clock, rises[0])
    else:
        read = np.searchsorted(clock, start) + 1
    if read >= clock.size:
        raise ValueError("the run ends before the clock edge that reads p")
    return 3 if np.interp(clock[read], waves["time"], waves["v(p)"]) > vdd / 2 else 2


def check_case(waves, plan, vdd, mhz):
    """Wrong output cycles of one run, the cycles judged, and the edges.

    Cycles start at the output rising edges after the first SETTLE cycles.
    A cycle is wrong when its clock count differs from the modulus in force,
    or when that modulus is not the plan's. Cycles that the run should hold
    and the cell did not make are wrong too, as is every output edge while
    restart is held.
    """
    edges = waves_edges(waves, vdd, mhz)
    period = edges["period"]
    errors = int(np.sum(edges["out"] <= edges["release"]))
    out = edges["out"][edges["out"] > edges["release"]]
    if out.size < 2:
        raise NoOutput(f"{out.size} output edges after the restart release")

    # run length, with up to three clock periods from the release to the first output edge
    planned_end = edges["release"] + (3 + SETTLE * max(plan) + CYCLES * np.mean(plan) + 1) * period
    if waves["time"][-1] < planned_end:
        raise ValueError(f"run ends {(planned_end - waves['time'][-1]) * 1e9:.3f} ns before the last judged cycle")
    judged = out[SETTLE:SETTLE + CYCLES + 1]
    judged = judged[judged <= edges["clock"][-1]]
    if judged.size < 2:
        return errors + CYCLES, 0, edges

    # counts against the modulus in force and the plan, in either phase
    moduli = [modulus_in_force(waves, edges, begin, end, vdd) for begin, end in zip(judged[:-1], judged[1:])]
    _, counts = measure.count_errors(edges["clock"], judged, moduli)
    mismatch = np.asarray(counts) != np.asarray(moduli)
    best = None
    for phase in range(len(plan)):
        planned = [plan[(phase + k) % len(plan)] for k in range(len(moduli))]
        bad = mismatch | (np.asarray(moduli) != np.asarray(planned))
        if best is None or bad.sum() < best.sum():
            best = bad
    errors += int(best.sum()) + CYCLES - len(moduli)
    return errors, len(moduli), edges


def modout_delay(edges, start, stop):
    """Mean delay from a rising zero crossing of ck_p - ck_n to the next rising one of modout_p - modout_n.

    Every modout rise between start and stop is timed from the last clock
    crossing before it, the edge that launches it.
    """
    rises = edges["modout"][(edges["modout"] > start) & (edges["modout"] < stop)]
    delays = []
    for rise in rises:
        before = edges["clock"][edges["clock"] < rise]
        if before.size:
            delays.append(rise - before[-1])
    if len(delays) < CYCLES:
        raise ValueError(f"{len(delays)} modout edges to time, {CYCLES} needed")
    return float(np.mean(delays))


def supply_current(waves, start, stop):
    """Mean current drawn from the cell's own vdd source over whole output cycles."""
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    time = waves["time"][inside]
    if time.size < 10:
        raise ValueError("too few samples to average the supply current")
    drawn = -measure.charge(time, waves["i(vcell)"][inside]) / (time[-1] - time[0])
    if drawn <= 0:
        raise ValueError("the cell returns current to its supply; check the current's sign")
    return drawn


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def highest_clock(passing):
    """Highest clock of the sweep at which it and every lower clock count right, 0 if 3.0 GHz fails."""
    highest = 0.0
    for mhz in CLOCKS_MHZ:
        if not passing[mhz]:
            break
        highest = mhz / 1000
    return highest


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    table, passing = [], {}
    count_errors = judged_cycles = 0
    delay = supply = None
    for mhz in CLOCKS_MHZ:
        row = []
        for case, plan in PLANS.items():
            path = os.path.join(folder, file_name(case, mhz))
            waves = load(path)
            try:
                errors, cycles, edges = check_case(waves, plan, vdd, mhz)
            except NoOutput as error:
                if mhz in JUDGED_MHZ:
                    raise ValueError(f"{path}: {error}")
                errors, cycles = CYCLES, 0
            except ValueError as error:
                raise ValueError(f"{path}: {error}")
            row.append(errors)
            if mhz in JUDGED_MHZ:
                count_errors += errors
                judged_cycles += cycles

            # datasheet figures, p held at 1
            if mhz == DATASHEET_MHZ and case == "m3":
                out = edges["out"][edges["out"] > edges["release"]]
                start, stop = out[SETTLE], out[min(SETTLE + CYCLES, out.size - 1)]
                delay = modout_delay(edges, start, stop)
                supply = supply_current(waves, start, stop)
        passing[mhz] = not any(row)
        table.append(f"# {mhz:9d}  " + "  ".join(f"{errors:4d}" for errors in row))

    print("# clock_mhz  " + "  ".join(f"{case:>4}" for case in PLANS) + "   wrong cycles")
    print("\n".join(table))
    print(f"cycles_judged = {judged_cycles}")
    print(f"count_errors = {count_errors}")
    print(f"max_clock_ghz = {highest_clock(passing):.2f}")
    print(f"delay_ps = {delay * 1e12:.1f}")
    print(f"supply_ma = {supply * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"div23_post: {error}", file=sys.stderr)
        sys.exit(1)
