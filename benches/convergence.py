#!/usr/bin/env python3
# ==============================================================================
# convergence.py       loop figures at the chosen and the halved time step
# ==============================================================================

import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "erdm.limits.toml")
OWN_ROWS = os.path.join(ROOT, "signoff", "erdm.toml")
BENCH = "loop"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_figures(path):
    """Figures printed by a loop bench run, name to list of values in print order."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no bench log")
    figures = {}
    for line in open(path):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: garbled figure line {line.strip()!r}")
        figures.setdefault(match.group(1), []).append(value)
    if not figures:
        raise ValueError(f"{path}: no figure lines")
    if any(line.startswith("loop bench failed") for line in open(path)):
        raise ValueError(f"{path}: the bench failed")
    return figures


def row_tolerances(paths=(LIMITS, OWN_ROWS)):
    """A tenth of each loop row's limit, by figure name, with the row's name.

    A row bounded on both sides takes a tenth of its lower bound, the nearer
    one for a ratio about 1. A row whose limit is zero allows no move.
    """
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                bench, _, figure = spec["figure"].partition(".")
                if bench != BENCH:
                    continue
                bound = spec["min"] if "min" in spec else spec["max"]
                rows.setdefault(figure, []).append((spec["name"], abs(bound) / 10))
    return {figure: (", ".join(name for name, _ in found), min(tolerance for _, tolerance in found))
            for figure, found in rows.items()}


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(chosen, halved, tolerances):
    """Rows of (figure, rows, chosen, halved, move, tolerance, converged)."""
    results = []
    for figure, (rows, tolerance) in sorted(tolerances.items()):
        if figure not in chosen or figure not in halved:
            raise ValueError(f"{figure} is missing from a run")
        if len(chosen[figure]) != len(halved[figure]):
            raise ValueError(f"{figure}: {len(chosen[figure])} values against {len(halved[figure])}")
        for first, second in zip(chosen[figure], halved[figure]):
            move = abs(second - first)
            results.append((figure, rows, first, second, move, tolerance, move <= tolerance))
    return results


def report(results, chosen_name, halved_name):
    lines = [f"{'Figure':<26} {'Rows':<36} {chosen_name:>12} {halved_name:>12} {'Move':>9} {'Tenth':>9}  Converged"]
    for figure, rows, first, second, move, tolerance, converged in results:
        lines.append(f"{figure:<26} {rows:<36} {first:>12.4g} {second:>12.4g} {move:>9.3g} {tolerance:>9.3g}  "
                     + ("yes" if converged else "NO"))
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: convergence.py CHOSEN_RUN_LOG HALVED_RUN_LOG", file=sys.stderr)
        return 2
    chosen, halved = read_figures(argv[1]), read_figures(argv[2])
    results = compare(chosen, halved, row_tolerances())
    for line in report(results, "chosen", "halved"):
        print(line)
    missed = [result for result in results if not result[-1]]
    print(f"{len(results) - len(missed)} of {len(results)} figures move by less than a tenth of their row's limit")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, KeyError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        sys.exit(1)
