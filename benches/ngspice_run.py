# ==============================================================================
# ngspice_run.py       corner set-up and ngspice runs of the command benches
# ==============================================================================

import concurrent.futures
import os
import re
import subprocess
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
OSDI = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/osdi")


class BenchError(RuntimeError):
    pass


def corner():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ["SIGNOFF_CORNER"],
    }


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {os.path.join(OSDI, name)}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def kit_cells(netlist, names):
    """Kit cell definitions used by a bench but absent from signoff's cells."""
    have = set(re.findall(r"^\.subckt\s+(\S+)", open(netlist).read(), re.M | re.I))
    text = open(KIT_CELLS).read()
    picked = []
    for name in names:
        if name in have:
            continue
        match = re.search(rf"^\.subckt {name} .*?^\.ends.*?$", text, re.M | re.S)
        if not match:
            raise BenchError(f"kit cell {name} not found")
        picked.append(match.group(0))
    return "\n".join(picked)


def run_deck(setup, name, text, nice=0):
    """One ngspice run in its own folder; the folder, CPU seconds and wall seconds.

    A run off a bench's serial path may take a nice value, so that on a
    busy machine the runs that the bench waits for keep their cores.
    """
    folder = os.path.join(setup["dir"], name)
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    start = time.time()
    with open(os.path.join(folder, name + ".log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   preexec_fn=(lambda: os.nice(nice)) if nice else None)
        _, status, usage = os.wait4(process.pid, 0)
    log_text = open(os.path.join(folder, name + ".log")).read()
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"^\s*error", log_text, re.M | re.I):
        raise BenchError(f"{name}: ngspice failed, see {folder}/{name}.log")
    return folder, usage.ru_utime + usage.ru_stime, time.time() - start


def deck_head(setup, title, extra_cells=()):
    head = [f"* {title}",
            f".include {setup['header']}",
            f".include {setup['netlist']}",
            kit_cells(setup["netlist"], ["sg13g2_buf_1", *extra_cells]),
            f".param vddv={setup['vdd']}",
            "vdd vdd 0 {vddv}",
            "* ngspice lowers trtol to 1 only in a deck with an XSPICE device. At its",
            "* default of 7 a kit cell's edge falls inside one time point.",
            f".options method=trap klu trtol={setup.get('trtol', 1):g}"]
    return "\n".join(head) + "\n"


def trtol_override(setup):
    """A closing .options line for a run that varies trtol.

    The plain decks set trtol to 1 themselves, and ngspice keeps the last
    value it reads.
    """
    trtol = setup.get("trtol", 1)
    return "" if trtol == 1 else f".options trtol={trtol:g}\n"


def static_levels(vdd):
    """Static logic one and zero, each from a kit buffer, for settings that never move."""
    return (f"vone_src one_src 0 {vdd}\nxone one one_src vdd 0 sg13g2_buf_1\n"
            "vzero_src zero_src 0 0\nxzero zero zero_src vdd 0 sg13g2_buf_1\n")


def level(value):
    return "one" if value else "zero"


def run_parallel(jobs, workers=None):
    """Jobs {name: (function, arguments)} side by side; their results by name."""
    workers = max(1, min(len(jobs), workers or os.cpu_count() or 1))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(function, *arguments) for name, (function, arguments) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}
