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


def run_lines(log_text, bench):
    """The lines in which signoff sim reports a run of the bench, one for each corner or group."""
    pattern = re.compile(rf"^{re.escape(bench)} [^:]+: ")
    return [line for line in log_text.splitlines() if pattern.match(line)]


def is_figure(word):
    """True for a figure as signoff sim prints it: name=1.2, name=0.4..1.8, name=none."""
    name, equals, value = word.partition("=")
    if not name or not equals or any(mark in name for mark in " :;"):
        return False
    if value == "none":
        return True
    value = re.sub(r"\(sigma \S+\)$", "", value)
    try:
        for number in value.split(".."):
            float(number)
    except ValueError:
        return False
    return True


def ran(line):
    """True when a run line holds figures, and not the reason why the run failed."""
    text = line.split(": ", 1)[1]
    if text == "no line 'name = number' was printed":
        return True
    words = re.sub(r" and \d+ more$", "", text).split(", ")
    return all(is_figure(word) for word in words)


def failed_runs(log_text, bench):
    """Run lines of the bench that give a failure in place of figures."""
    return [line for line in run_lines(log_text, bench) if not ran(line)]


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
                log_text = handle.read()
            rows = read_table(table_path)
        except (OSError, ValueError) as error:
            broken.append(f"{bench}: {error}")
            continue

        # A log without a run line means that signoff sim stopped before the runs.
        if not run_lines(log_text, bench):
            broken.append(f"{bench}: {log_path} reports no run of the bench")
        broken.extend(failed_runs(log_text, bench))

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
