#!/usr/bin/env python3
# ==============================================================================
# run_logic.py         logic bench and reset test, one command
# ==============================================================================

import argparse
import glob
import json
import multiprocessing
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VERIF = os.path.join(ROOT, "verif")
RTL = os.path.join(ROOT, "rtl")
sys.path.insert(0, VERIF)

import logic_bench   # noqa: E402

WORKERS = 2

# rough CPU weight of a scenario by the first word of its name
WEIGHTS = {"power": 3, "trim": 6, "band": 2, "burst": 2}


# ------------------------------------------------------------------------------
# Folders and sources
# ------------------------------------------------------------------------------

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    return os.path.abspath(folder)


def sources(rtl):
    files = sorted(glob.glob(os.path.join(rtl, "*.sv")))
    if not files:
        raise FileNotFoundError(f"no RTL in {rtl}")
    return files


# ------------------------------------------------------------------------------
# Scenario runs
# ------------------------------------------------------------------------------

def build(folder, rtl):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sources(rtl), includes=[rtl], hdl_toplevel="erdm_logic",
                 build_dir=os.path.join(folder, "sim_build"), build_args=["-g2012"],
                 timescale=("1ns", "1ps"), always=True,
                 log_file=os.path.join(folder, "build.log"))
    return runner


def run_group(arguments):
    folder, rtl, index, names = arguments
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    test_dir = os.path.join(folder, f"group{index}")
    os.makedirs(test_dir, exist_ok=True)
    results = os.path.join(test_dir, "scenarios.json")
    if os.path.exists(results):
        os.remove(results)
    runner.test(test_module="logic_bench", hdl_toplevel="erdm_logic", hdl_toplevel_lang="verilog",
                build_dir=os.path.join(folder, "sim_build"), test_dir=test_dir,
                extra_env={"LOGIC_SCENARIOS": ",".join(names), "LOGIC_RESULTS": results,
                           "PYTHONPATH": VERIF + os.pathsep + os.environ.get("PYTHONPATH", "")},
                log_file=os.path.join(test_dir, "sim.log"))
    if not os.path.exists(results):
        raise RuntimeError(f"group {index} wrote no results, see {test_dir}/sim.log")
    with open(results) as handle:
        rows = json.load(handle)
    done = {row["name"] for row in rows}
    missing = [name for name in names if name not in done]
    if missing:
        raise RuntimeError(f"group {index} did not finish {', '.join(missing)}")
    return rows


def split(names, groups):
    """Deal the scenarios round the groups, longest first."""
    order = sorted(names, key=lambda name: -WEIGHTS.get(name.split("_")[0], 1))
    shares = [[] for _ in range(groups)]
    loads = [0] * groups
    for name in order:
        index = loads.index(min(loads))
        shares[index].append(name)
        loads[index] += WEIGHTS.get(name.split("_")[0], 1)
    return [share for share in shares if share]



# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def reset_unknowns(folder, rtl):
    image = os.path.join(folder, "tb_reset.vvp")
    command = ["iverilog", "-g2012", "-I", rtl, "-o", image] + sources(rtl)
    command.append(os.path.join(VERIF, "tb_reset.sv"))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("tb_reset does not build:\n" + result.stdout + result.stderr)
    result = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    match = re.search(r"^reset_unknowns = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise RuntimeError("tb_reset gave no count:\n" + result.stdout + result.stderr)
    return int(match.group(1))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def figures_text(figures):
    return " ".join(f"{key}={value}" for key, value in figures.items())


def main():
    parser = argparse.ArgumentParser(description="ERDM logic bench")
    parser.add_argument("--only", help="comma-separated scenario names")
    parser.add_argument("--rtl", default=RTL, help="RTL folder, for a patched copy")
    parser.add_argument("--workers", type=int, default=WORKERS)
    options = parser.parse_args()

    names = list(logic_bench.SCENARIOS)
    if options.only:
        names = [name for name in options.only.split(",") if name]
        unknown = [name for name in names if name not in logic_bench.SCENARIOS]
        if unknown:
            raise SystemExit(f"unknown scenario: {', '.join(unknown)}")

    folder = run_folder()
    rtl = os.path.abspath(options.rtl)
    wall = time.time()
    build(folder, rtl)
    groups = split(names, max(1, options.workers))
    with multiprocessing.Pool(len(groups)) as pool:
        outcomes = pool.map(run_group, [(folder, rtl, index, share) for index, share in enumerate(groups)])
    unknowns = reset_unknowns(folder, rtl)

    rows = {row["name"]: row for group in outcomes for row in group}
    failures = sum(1 for name in names if not rows[name]["passed"])
    # A scenario that stopped on a bench error is a failure and did not run
    # to its end, so it is not counted among the scenarios.
    finished = sum(1 for name in names
                   if not any(note.startswith("bench error") for note in rows[name]["notes"]))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime

    for name in names:
        row = rows[name]
        verdict = "PASS" if row["passed"] else "FAIL"
        print(f"{verdict} {name}: {row['description']}; cycles={row['cycles']} {figures_text(row['figures'])}")
        for note in row["notes"]:
            print(f"    {note.strip()}")
    print(f"cpu_seconds = {cpu:.0f}")
    print(f"wall_seconds = {time.time() - wall:.0f}")
    print(f"failures = {failures}")
    print(f"scenarios = {finished}")
    print(f"reset_unknowns = {unknowns}")
    with open(os.path.join(folder, "logic_bench.json"), "w") as handle:
        json.dump({"failures": failures, "scenarios": finished, "reset_unknowns": unknowns,
                   "rows": [rows[name] for name in names]}, handle, indent=1)


if __name__ == "__main__":
    main()
