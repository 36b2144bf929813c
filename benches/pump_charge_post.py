#!/usr/bin/env python3
# ==============================================================================
# pump_charge_post.py  offset, gain and charge of the pump characteristic
# ==============================================================================

import math
import os
import sys

import numpy as np

CURRENTS = {4: "full", 0: "training"}
FIELDS = ("error_ps", "charge_fc", "up_ps", "dn_ps", "vcp_mv", "steer_mv", "drift_fc")
GAIN_SPAN = 600e-12
READ_AT = {"m1500": -1.5e-9, "m600": -0.6e-9, "p600": 0.6e-9, "p1500": 1.5e-9}
END_TOLERANCE = 20e-12
MIN_POINTS = 7


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def parse(lines, kind="point"):
    """Rows of one kind from the deck's log, by icp code, in time order."""
    rows = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != kind:
            continue
        if len(words) != 2 + len(FIELDS):
            raise ValueError(f"garbled {kind} line: {line.strip()!r}")
        try:
            code = int(words[1])
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise ValueError(f"garbled {kind} line: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{kind} line holds a value that is not finite: {line.strip()!r}")
        rows.setdefault(code, []).append(dict(zip(FIELDS, values)))
    return rows


def characteristic(rows):
    """Time errors (s), charges (C) and net up-less-dn widths (s), sorted by error."""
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

def zero_crossing(errors, charges):
    """Time error of zero net charge, interpolated between the points around it."""
    signs = np.sign(charges)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    exact = np.nonzero(signs == 0)[0]
    if changes.size + exact.size == 0:
        raise ValueError("the net charge has one sign over the whole sweep")
    if changes.size + exact.size > 1:
        raise ValueError(f"the net charge changes sign {changes.size + exact.size} times")
    if exact.size:
        return float(errors[exact[0]])
    k = changes[0]
    return float(errors[k] - charges[k] * (errors[k + 1] - errors[k]) / (charges[k + 1] - charges[k]))


def side_gain(errors, charges, zero, side, span=GAIN_SPAN):
    """Charge per cycle per second of time error (A) on one side of the zero.

    A line through the zero, fitted to the points that lie within span of it.
    """
    offset = (errors - zero) * side
    inside = (offset > 0) & (offset <= span * (1 + 1e-6))
    if np.count_nonzero(inside) < 2:
        where = "above" if side > 0 else "below"
        raise ValueError(f"fewer than two points within {span * 1e12:.0f} ps {where} the zero")
    x = errors[inside] - zero
    return float(np.sum(x * charges[inside]) / np.sum(x * x))


def value_at(errors, values, at):
    """Linear reading at one time error; the ends may be extended by END_TOLERANCE."""
    if at < errors[0] - END_TOLERANCE or at > errors[-1] + END_TOLERANCE:
        raise ValueError(f"{at * 1e12:.0f} ps lies outside the sweep")
    if at < errors[0]:
        k = 0
    elif at > errors[-1]:
        k = errors.size - 2
    else:
        return float(np.interp(at, errors, values))
    slope = (values[k + 1] - values[k]) / (errors[k + 1] - errors[k])
    return float(values[k] + slope * (at - errors[k]))


def figures(rows):
    """Figures of one current, named with {current} in place of its name."""
    errors, charges, widths = characteristic(rows)
    zero = zero_crossing(errors, charges)
    result = {
        "offset_ps_{current}":      zero * 1e12,
        "gain_ua_{current}_below":  side_gain(errors, charges, zero, -1) * 1e6,
        "gain_ua_{current}_above":  side_gain(errors, charges, zero, +1) * 1e6,
        "pfd_skew_ps_{current}":    value_at(errors, widths, 0.0) * 1e12,
        "pump_offset_ps_{current}": value_at(errors, widths, zero) * 1e12,
        "drift_fc_{current}":       max(abs(row["drift_fc"]) for row in rows),
    }
    for name, at in READ_AT.items():
        result[f"charge_fc_{{current}}_{name}"] = value_at(errors, charges, at) * 1e15
    return result


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def table(rows):
    lines = ["# " + "".join(f"{field:>10}" for field in FIELDS)]
    for row in sorted(rows, key=lambda row: row["error_ps"]):
        lines.append("# " + "".join(f"{row[field]:10.2f}" for field in FIELDS))
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as handle:
        lines = handle.readlines()
    points = parse(lines)
    settles = parse(lines, "settle")
    for code, current in CURRENTS.items():
        if code not in points:
            raise ValueError(f"no points at icp code {code}")
        print(f"# {current} current, icp code {code}")
        print("\n".join(table(points[code])))
        result = figures(points[code])

        # the first point repeats the error of the warm-up blocks
        if settles.get(code):
            change = points[code][0]["charge_fc"] - settles[code][-1]["charge_fc"]
            result["warm_change_fc_{current}"] = change
        for name, value in result.items():
            print(f"{name.format(current=current)} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"pump_charge_post: {error}", file=sys.stderr)
        sys.exit(1)
