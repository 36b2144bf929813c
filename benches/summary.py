#!/usr/bin/env python3
# ==============================================================================
# summary.py           rows met, missed and unmeasured after the bench runs
# ==============================================================================

import os
import re
import sys

COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
STATUS_ORDER = ("met", "missed", "not measured")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_table(path):
    """Rows of one bench's spec/table.md as dicts keyed by COLUMNS."""
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: the bench wrote no table")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no header")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if tuple(header) != COLUMNS:
        raise ValueError(f"{path}: unexpected header {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise ValueError(f"{path}: garbled row {line!r}")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def status_of(text):
    """met, missed or not measured, from a table's status cell."""
    for status in STATUS_ORDER:
        if text.startswith(status):
            return status
    raise ValueError(f"unknown status {text!r}")


def run_failures(log_text, bench):
    """Lines in which signoff sim says that a run of the bench failed."""
    pattern = re.compile(rf"^{re.escape(bench)} \S+( sample \d+)?: ")
    return [line for line in log_text.splitlines() if pattern.match(line)]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def summarise(build, config, benches):
    """Table lines and the benches that could not run."""
    lines = ["| Bench | Row | Worst | Unit | Limit | Status |", "|---|---|---|---|---|---|"]
    broken = []
    counts = dict.fromkeys(STATUS_ORDER, 0)
    for bench in benches:
        log_path = os.path.join(build, "bench", f"{bench}.log")
        table_path = os.path.join(build, "signoff", f"{config}.sim.{bench}", "spec", "table.md")
        try:
            with open(log_path) as handle:
                failures = run_failures(handle.read(), bench)
            rows = read_table(table_path)
        except (OSError, ValueError) as error:
            broken.append(f"{bench}: {error}")
            continue
        if failures:
            broken.extend(failures)
        for row in rows:
            status = status_of(row["Status"])
            counts[status] += 1
            lines.append(f"| {bench} | {row['Row']} | {row['Worst']} | {row['Unit']} "
                         f"| {row['Limit']} | {row['Status']} |")
    lines.append("")
    lines.append(", ".join(f"{counts[status]} {status}" for status in STATUS_ORDER))
    return lines, broken


def main(argv):
    if len(argv) < 3:
        print("usage: summary.py CONFIG BENCH...", file=sys.stderr)
        return 2
    config, benches = argv[1], argv[2:]
    lines, broken = summarise("build", config, benches)
    print("\n".join(lines))
    if broken:
        print("\nBenches that could not run:", file=sys.stderr)
        print("\n".join(broken), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
