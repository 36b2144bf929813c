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
import textwrap
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VERIF = os.path.join(ROOT, "verif")
RTL = os.path.join(ROOT, "rtl")
sys.path.insert(0, VERIF)

import logic_bench   # noqa: E402

WORKERS = 2

# rough CPU weight of a scenario by the first word of its name
WEIGHTS = {"power": 3, "trim": 6, "band": 2, "burst": 2, "train": 2}


# ------------------------------------------------------------------------------
# Folders and sources
# ------------------------------------------------------------------------------

def run_folder(name="logic"):
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", name)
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
    folder, test_root, index, names, environment = arguments
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    test_dir = os.path.join(test_root, f"group{index}")
    os.makedirs(test_dir, exist_ok=True)
    results = os.path.join(test_dir, "scenarios.json")
    if os.path.exists(results):
        os.remove(results)
    runner.test(test_module="logic_bench", hdl_toplevel="erdm_logic", hdl_toplevel_lang="verilog",
                build_dir=os.path.join(folder, "sim_build"), test_dir=test_dir,
                extra_env={"LOGIC_SCENARIOS": ",".join(names), "LOGIC_RESULTS": results,
                           "PYTHONPATH": VERIF + os.pathsep + os.environ.get("PYTHONPATH", ""),
                           **environment},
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
# Band search over every channel
# ------------------------------------------------------------------------------

def children_cpu():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def sweep_plants(paths):
    """(path, plant) of each plant file, read and checked before any run."""
    if not paths:
        raise ValueError("no plant file given")
    plants = []
    corners = set()
    for path in paths:
        plant = logic_bench.plant_module.load_plant(path)
        if plant["corner"] in corners:
            raise ValueError(f"{path} repeats the {plant['corner']} corner")
        corners.add(plant["corner"])
        plants.append((path, plant))
    return plants


def sweep_corner(folder, path, plant, workers):
    """Every channel at one plant, dealt over the workers; a summary table."""
    corner = plant["corner"]
    shares = logic_bench.deal_channels(logic_bench.sweep_channels(), workers)
    environment = {"LOGIC_PLANT": os.path.abspath(path)}
    jobs = [(folder, os.path.join(folder, corner), index, ["band_sweep_all"],
             {**environment, "LOGIC_CHANNELS": logic_bench.channels_text(share)})
            for index, share in enumerate(shares)]

    started = children_cpu()
    with multiprocessing.Pool(len(jobs)) as pool:
        outcomes = pool.map(run_group, jobs)
    cpu = children_cpu() - started

    rows = []
    for index, (share, group) in enumerate(zip(shares, outcomes)):
        row = group[0]
        errors = [note for note in row["notes"] if note.startswith("bench error")]
        if errors:
            raise RuntimeError(f"{corner} group {index} stopped: {errors[0]}")
        channels = row["figures"]["channels"]
        if [channel["carrier"] for channel in channels] != share:
            raise RuntimeError(f"{corner} group {index} did not run its {len(share)} channels")
        rows.extend(channels)

    vtunes = [row["vtune"] for row in rows if row["vtune"] is not None]
    summary = {"corner": corner, "plant": path, "channels": len(rows),
               "failed": [row for row in rows if row["faults"]],
               "vtune_min": min(vtunes) if vtunes else None,
               "vtune_max": max(vtunes) if vtunes else None,
               "bands_off_model": sum(1 for row in rows if row["vtune"] is not None
                                      and row["band"] != row["model_band"]),
               "cpu_seconds": cpu}
    with open(os.path.join(folder, corner, "band_sweep.json"), "w") as handle:
        json.dump({**summary, "rows": rows}, handle, indent=1)
    return summary


def volts(value):
    return "-" if value is None else f"{value:.3f}"


def sweep_text(summaries, command, workers):
    """The recorded summary, with no date so reruns compare line by line."""
    about = (f"Band search and lock at each of the {logic_bench.plant_module.RASTER_COUNT} channels from "
             "1710.2 to 1784.8 MHz, run on the RTL in the logic bench harness at each corner plant "
             f"with bench seed {logic_bench.SWEEP_SEED}. The channels are dealt in {workers} contiguous "
             "shares, one a worker, and each worker powers up at the first channel of its share "
             "and then writes each next channel in turn. A channel fails when it does not lock "
             "within 4000 reference cycles, when the band picked cannot reach the carrier on its "
             f"benched curve, or when vtune lies outside {logic_bench.VTUNE_LOW} to "
             f"{logic_bench.VTUNE_HIGH} V as locked rises. A band off the model is one where the "
             "RTL search picks another band than the plant model's search. CPU is the user and "
             "system time of the simulations. Plant files used:")
    lines = ["# band_sweep.txt       generated by verif/run_logic.py, do not edit",
             f"# command: {command}",
             ""]
    lines += textwrap.wrap(about, 80) + [""]
    for summary in summaries:
        lines.append(f"  {summary['corner']:<6}{summary['plant']}")
    lines += ["",
              f"{'corner':<8}{'channels':>9}{'failed':>8}{'vtune_min':>11}{'vtune_max':>11}"
              f"{'bands_off_model':>17}{'cpu_s':>8}"]
    for summary in summaries:
        lines.append(f"{summary['corner']:<8}{summary['channels']:>9}{len(summary['failed']):>8}"
                     f"{volts(summary['vtune_min']):>11}{volts(summary['vtune_max']):>11}"
                     f"{summary['bands_off_model']:>17}{summary['cpu_seconds']:>8.0f}")
    lines += ["", "Failed channels:", ""]
    failed = [(summary["corner"], row) for summary in summaries for row in summary["failed"]]
    if not failed:
        lines.append("  none")
    else:
        lines.append(f"{'corner':<8}{'carrier_mhz':>12}{'band':>6}{'model_band':>12}  fault")
    for corner, row in failed:
        band = "-" if row["band"] is None else row["band"]
        lines.append(f"{corner:<8}{row['carrier'] / 1e6:>12.1f}{band:>6}{row['model_band']:>12}  "
                     + "; ".join(row["faults"]))
    return "\n".join(lines) + "\n"


def run_sweep(options):
    plants = sweep_plants(options.plant)
    folder = run_folder("band_sweep")
    rtl = os.path.abspath(options.rtl)
    build(folder, rtl)
    summaries = []
    for path, plant in plants:
        summary = sweep_corner(folder, path, plant, max(1, options.workers))
        summaries.append(summary)
        print(f"corner {summary['corner']}: channels={summary['channels']} "
              f"failed={len(summary['failed'])} vtune_min={volts(summary['vtune_min'])} "
              f"vtune_max={volts(summary['vtune_max'])} bands_off_model={summary['bands_off_model']} "
              f"cpu_seconds={summary['cpu_seconds']:.0f}")
        for row in summary["failed"]:
            print(f"    {'; '.join(row['faults'])}")
    if options.summary:
        command = " ".join(["python3", os.path.relpath(sys.argv[0])] + sys.argv[1:])
        os.makedirs(os.path.dirname(os.path.abspath(options.summary)), exist_ok=True)
        with open(options.summary, "w") as handle:
            handle.write(sweep_text(summaries, command, max(1, options.workers)))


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
    parser.add_argument("--plant", action="append",
                        help="plant file; runs band_sweep_all at each one given instead of the bench")
    parser.add_argument("--summary", help="file for the band sweep's summary")
    options = parser.parse_args()

    if options.plant:
        if options.only:
            raise SystemExit("--only and --plant do not go together")
        run_sweep(options)
        return
    if options.summary:
        raise SystemExit("--summary needs --plant")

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
        outcomes = pool.map(run_group, [(folder, folder, index, share, {})
                                        for index, share in enumerate(groups)])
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
