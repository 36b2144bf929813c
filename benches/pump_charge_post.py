#!/usr/bin/env python3
# ==============================================================================
# pump_charge_post.py  zero, kink and slopes of the pump characteristic
# ==============================================================================

import math
import os
import sys

import numpy as np

CURRENTS = {4: "full", 0: "training"}
LEVELS_MV = (350, 600, 850)
FIELDS = ("error_ps", "charge_fc", "up_ps", "dn_ps", "steer_mv", "drift_fc")
SLOPE_SPAN = 150e-12
SWING = 565e-12
END_TOLERANCE = 20e-12
MIN_POINTS = 7
TABLE = "charge_table.txt"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def parse(lines, kind="point"):
    """Rows of one kind from the deck's log, by (icp code, vcp in mV), in time order."""
    rows = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != kind:
            continue
        if len(words) != 3 + len(FIELDS):
            raise ValueError(f"garbled {kind} line: {line.strip()!r}")
        try:
            code = int(words[1])
            level = int(round(float(words[2])))
            values = [float(word) for word in words[3:]]
        except ValueError:
            raise ValueError(f"garbled {kind} line: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{kind} line holds a value that is not finite: {line.strip()!r}")
        rows.setdefault((code, level), []).append(dict(zip(FIELDS, values)))
    return rows


def characteristic(rows):
    """Time errors (s), charges (C) and up-less-dn widths (s), sorted by error."""
    if len(rows) < MIN_POINTS:
        raise ValueError(f"{len(rows)} points, {MIN_POINTS} needed")
    rows = sorted(rows, key=lambda row: row["error_ps"])
    errors = np.array([row["error_ps"] for row in rows]) * 1e-12
    charges = np.array([row["charge_fc"] for row in rows]) * 1e-15
    widths = np.array([row["up_ps"] - row["dn_ps"] for row in rows]) * 1e-12
    if np.any(np.diff(errors) <= 0):
        raise ValueError("two points at the same time error")
    return errors, charges, widths


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def crossing(errors, values, what):
    """Time error where values cross zero, interpolated between the points around it."""
    signs = np.sign(values)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    exact = np.nonzero(signs == 0)[0]
    if changes.size + exact.size == 0:
        raise ValueError(f"the {what} has one sign over the whole sweep")
    if changes.size + exact.size > 1:
        raise ValueError(f"the {what} changes sign {changes.size + exact.size} times")
    if exact.size:
        return float(errors[exact[0]])
    k = changes[0]
    return float(errors[k] - values[k] * (errors[k + 1] - errors[k]) / (values[k + 1] - values[k]))


def value_at(errors, values, at):
    """Linear reading at one time error; the ends may be extended by END_TOLERANCE."""
    if at < errors[0] - END_TOLERANCE or at > errors[-1] + END_TOLERANCE:
        raise ValueError(f"{at * 1e12:.0f} ps lies outside the sweep")
    if errors[0] <= at <= errors[-1]:
        return float(np.interp(at, errors, values))
    k = 0 if at < errors[0] else errors.size - 2
    slope = (values[k + 1] - values[k]) / (errors[k + 1] - errors[k])
    return float(values[k] + slope * (at - errors[k]))


def side_slope(errors, charges, at, side, span=SLOPE_SPAN):
    """Charge per cycle per second of time error (A) on one side of a point.

    A straight line fitted to the points within span of the point on that
    side, or to the nearest two where the sweep is coarser there; the point
    itself is left out, because a kink may sit on it.
    """
    offset = (errors - at) * side
    beside = np.nonzero(offset > 1e-15)[0]
    if beside.size < 2:
        where = "above" if side > 0 else "below"
        raise ValueError(f"fewer than two points {where} {at * 1e12:.0f} ps")
    beside = beside[np.argsort(offset[beside])]
    inside = beside[offset[beside] <= span * (1 + 1e-6)]
    if inside.size < 2:
        inside = beside[:2]
    slope, _ = np.polyfit(errors[inside] - at, charges[inside], 1)
    return float(slope)


def widest_step(errors, at, span=SLOPE_SPAN):
    """Longest stretch without a point within span of a point (s)."""
    if at - span < errors[0] - END_TOLERANCE or at + span > errors[-1] + END_TOLERANCE:
        raise ValueError(f"the sweep does not reach {span * 1e12:.0f} ps around {at * 1e12:.0f} ps")
    inside = errors[(errors > at - span) & (errors < at + span)]
    marks = np.concatenate(([at - span], inside, [at + span]))
    return float(np.max(np.diff(marks)))


def figures(rows):
    """Figures of one current and vcp level."""
    errors, charges, widths = characteristic(rows)
    zero = crossing(errors, charges, "net charge")
    kink = crossing(errors, widths, "up-less-dn width")
    return {
        "zero_ps":          zero * 1e12,
        "zero_below_ua":    side_slope(errors, charges, zero, -1) * 1e6,
        "zero_above_ua":    side_slope(errors, charges, zero, +1) * 1e6,
        "kink_ps":          kink * 1e12,
        "kink_below_ua":    side_slope(errors, charges, kink, -1) * 1e6,
        "kink_above_ua":    side_slope(errors, charges, kink, +1) * 1e6,
        "kink_margin_ps":   (abs(kink - zero) - SWING) * 1e12,
        "zero_step_ps":     widest_step(errors, zero) * 1e12,
        "kink_step_ps":     widest_step(errors, kink) * 1e12,
        "sweep_step_ps":    float(np.max(np.diff(errors))) * 1e12,
        "drift_fc":         max(abs(row["drift_fc"]) for row in rows),
    }


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

COLUMNS = ("zero_ps", "zero_below_ua", "zero_above_ua", "kink_ps", "kink_below_ua", "kink_above_ua",
           "kink_margin_ps")


def points_table(rows):
    lines = ["# " + "".join(f"{field:>10}" for field in FIELDS)]
    for row in sorted(rows, key=lambda row: row["error_ps"]):
        lines.append("# " + "".join(f"{row[field]:10.2f}" for field in FIELDS))
    return lines


def summary_table(results):
    """Plain-text table of every current and level, one row each."""
    head = f"{'vcp_v':>6} {'current':>9}" + "".join(f"{column:>15}" for column in COLUMNS)
    lines = [head]
    for (code, level), result in results:
        lines.append(f"{level / 1000:6.2f} {CURRENTS[code]:>9}"
                     + "".join(f"{result[column]:15.1f}" for column in COLUMNS))
    return lines


def datasheet_row(code, level, result):
    cells = [f"{level / 1000:.2f}", CURRENTS[code]] + [f"{result[column]:.1f}" for column in COLUMNS]
    return "datasheet | " + " | ".join(cells) + " |"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as handle:
        lines = handle.readlines()
    points = parse(lines)
    settles = parse(lines, "settle")

    results = []
    for code, current in CURRENTS.items():
        for level in LEVELS_MV:
            if (code, level) not in points:
                raise ValueError(f"no points at icp code {code} and vcp {level} mV")
            rows = points[(code, level)]
            print(f"# {current} current, icp code {code}, vcp {level} mV")
            print("\n".join(points_table(rows)))
            result = figures(rows)

            # the first point repeats the error of the warm-up blocks
            if settles.get((code, level)):
                result["warm_change_fc"] = rows[0]["charge_fc"] - settles[(code, level)][-1]["charge_fc"]
            for name, value in result.items():
                print(f"{name}_{current}_{level} = {value:.3f}")
            results.append(((code, level), result))

    table = summary_table(results)
    with open(os.path.join(folder, TABLE), "w") as handle:
        handle.write("\n".join(table) + "\n")
    print("# " + "\n# ".join(table))
    print("datasheet | vcp (V) | current | zero (ps) | below zero (uA) | above zero (uA) | kink (ps) "
          "| below kink (uA) | above kink (uA) | kink beyond swing (ps) |")
    for (code, level), result in results:
        print(datasheet_row(code, level, result))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"pump_charge_post: {error}", file=sys.stderr)
        sys.exit(1)
