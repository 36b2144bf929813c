#!/usr/bin/env python3
# ==============================================================================
# convergence.py       loop figures at varied time step and trtol
# ==============================================================================

import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "erdm.limits.toml")
OWN_ROWS = os.path.join(ROOT, "signoff", "erdm.toml")
BENCH = "loop"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_run(path):
    """Figures printed by a loop bench run, name to list of values in print order, and its failure.

    A run that stopped with "loop bench failed" gives the figures it printed
    before it stopped and the failure's text; any other run gives None.
    """
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no bench log")
    figures, failure = {}, None
    for line in open(path):
        if line.startswith("loop bench failed"):
            failure = line.strip().partition(": ")[2] or line.strip()
            continue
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
    return figures, failure


def read_figures(path):
    """Figures of a loop bench run that ended; a failed run is an error."""
    figures, failure = read_run(path)
    if failure is not None:
        raise ValueError(f"{path}: the bench failed: {failure}")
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

def compare(chosen, halved, tolerances, failed=False):
    """Rows of (figure, rows, chosen, halved, move, tolerance, converged).

    Where failed is set, the halved run stopped, and a figure it did not
    print gets None for its value and move and counts as not converged.
    Otherwise a figure missing from either run is an error.
    """
    results = []
    for figure, (rows, tolerance) in sorted(tolerances.items()):
        if figure not in chosen:
            raise ValueError(f"{figure} is missing from the chosen run")
        if figure not in halved:
            if not failed:
                raise ValueError(f"{figure} is missing from a run")
            results.extend((figure, rows, first, None, None, tolerance, False) for first in chosen[figure])
            continue
        if len(chosen[figure]) != len(halved[figure]):
            raise ValueError(f"{figure}: {len(chosen[figure])} values against {len(halved[figure])}")
        for first, second in zip(chosen[figure], halved[figure]):
            move = abs(second - first)
            results.append((figure, rows, first, second, move, tolerance, move <= tolerance))
    return results


def report(results, chosen_name, halved_name):
    lines = [f"{'Figure':<26} {'Rows':<36} {chosen_name:>12} {halved_name:>12} {'Move':>9} {'Tenth':>9}  Converged"]
    for figure, rows, first, second, move, tolerance, converged in results:
        if second is None:
            lines.append(f"{figure:<26} {rows:<36} {first:>12.4g} {'not run':>12} {'-':>9} {tolerance:>9.3g}  NO")
            continue
        lines.append(f"{figure:<26} {rows:<36} {first:>12.4g} {second:>12.4g} {move:>9.3g} {tolerance:>9.3g}  "
                     + ("yes" if converged else "NO"))
    return lines


def parse_runs(arguments):
    """Groups CORNER CHOSEN HALVED TIGHTER of the command line, in order."""
    if not arguments or len(arguments) % 4:
        raise ValueError("give CORNER CHOSEN_LOG HALVED_LOG TRTOL_LOG for each corner")
    return [tuple(arguments[index:index + 4]) for index in range(0, len(arguments), 4)]


def commit():
    """The checked-out commit, marked when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (not a git tree)"
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "benches", "circuits", "model", "rtl"],
                           cwd=ROOT).returncode != 0
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main(argv):
    try:
        runs = parse_runs(argv[1:])
    except ValueError as error:
        print(f"usage: convergence.py CORNER CHOSEN_LOG HALVED_LOG TRTOL_LOG [...]: {error}", file=sys.stderr)
        return 2
    tolerances = row_tolerances()
    print("Generated by benches/convergence.py, which make convergence runs. Do not edit.")
    print(f"Written at commit {commit()} on {time.strftime('%Y-%m-%d')} from the logs named below, each a")
    print("signoff sim run of the loop bench on the schematic: at the chosen step caps and trtol 1 (loop),")
    print("at half the caps (loop_half) and at trtol 0.5 (loop_trtol). ngspice lowers any trtol above 1")
    print("to 1 in a deck with an XSPICE device, so a looser trtol would leave the settling, step and cycle")
    print("runs as they are.")
    missed, total = 0, 0
    for corner_name, chosen_log, halved_log, tighter_log in runs:
        chosen = read_figures(chosen_log)
        print()
        print(f"Corner {corner_name}: chosen {os.path.relpath(chosen_log, ROOT)}")
        for name, path in (("halved", halved_log), ("trtol 0.5", tighter_log)):
            figures, failure = read_run(path)
            results = compare(chosen, figures, tolerances, failed=failure is not None)
            print(f"{name}: {os.path.relpath(path, ROOT)}")
            if failure is not None:
                print(f"This run stopped before its end: {failure}")
            for line in report(results, "chosen", name):
                print(line)
            missed += sum(1 for result in results if not result[-1])
            total += len(results)
    print()
    print(f"{total - missed} of {total} comparisons move by less than a tenth of their row's limit")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, KeyError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        sys.exit(1)
