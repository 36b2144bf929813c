#!/usr/bin/env python3
# ==============================================================================
# lead_trim.py         lead delay code from calibration ring periods
# ==============================================================================

import math
import os
import re
import sys

F_REF = 130e6
T_REF = 1 / F_REF
BITS = 5
WINDOW_CYCLES = 64


def ring_count(period, t_ref=T_REF, cycles=WINDOW_CYCLES):
    """Rising cal_clk edges in one trial, with cal_enable high for the given reference cycles.

    A ring cycle begins at each falling edge of the NAND, and one begun
    before cal_enable falls still ends in a rising edge, so the count is the
    number of cycles begun inside the window.
    """
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise ValueError(f"ring period {period!r} is not a positive time")
    return math.floor(cycles * t_ref / period) + 1


def calibrated_code(period_of, t_ref=T_REF, bits=BITS, cycles=WINDOW_CYCLES):
    """Code that the logic's successive approximation settles on.

    period_of maps a code to the ring period, as a callable or an indexable
    table. A trial bit is kept when the count exceeds the window's cycles,
    because the ring is then too fast.
    """
    lookup = period_of if callable(period_of) else period_of.__getitem__
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if ring_count(lookup(trial), t_ref, cycles) > cycles:
            code = trial
    return code


def code_bits(code, bits=BITS):
    """Trim levels trim0 first, as 0 or 1."""
    if not 0 <= code < (1 << bits):
        raise ValueError(f"code {code} outside 0 to {(1 << bits) - 1}")
    return [(code >> bit) & 1 for bit in range(bits)]


# ------------------------------------------------------------------------------
# Calibration deck
# ------------------------------------------------------------------------------

def calibration_deck(vdd, trials="ring_trials.txt"):
    """Body of a deck that runs the logic's search on lead_delay alone.

    It follows a deck head that supplies the models, the cells, vdd, the
    options and a static one and zero (ngspice_run.static_levels), and
    writes each trial's ring period and the chosen code to the trials file.
    """
    text = []
    for bit in range(BITS):
        text += [f"vt{bit} t{bit}_src 0 0", f"rt{bit} t{bit}_src t{bit}_in 50",
                 f"xt{bit} trim{bit} t{bit}_in vdd 0 sg13g2_buf_1"]
    text += [f"vcal cal_src 0 pulse(0 {vdd} 1n 100p 100p 1 2)",
             "rcal cal_src cal_in 50",
             "xcal cal_enable cal_in vdd 0 sg13g2_buf_1",
             "xdl zero zero cal_enable trim0 trim1 trim2 trim3 trim4 div_lock div_early ref_late cal_clk vdd 0 lead_delay",
             "xlc cal_load cal_clk vdd 0 sg13g2_buf_1",
             ".control",
             "set num_threads=1",
             f"set half = {vdd / 2}",
             f"set per = {T_REF}",
             "set code = 0",
             "set p16 = 12e-9",
             f'echo "ring trials" > {trials}',
             "foreach bit 16 8 4 2 1",
             "  let trial = $code + $bit"]
    for bit in range(BITS):
        text.append(f"  alter vt{bit} dc = {vdd}*(floor(trial/{1 << bit}) - 2*floor(trial/{2 << bit}))")
    text += ['  set trial = "$&trial"',
             "  let t_stop = 1e-9 + 2.2*$p16*(0.6 + 0.03*trial)/(0.6 + 0.03*16)",
             "  tran 5p $&t_stop 0 20p",
             "  meas tran rise1 when v(cal_clk)=$half rise=1",
             "  meas tran rise2 when v(cal_clk)=$half rise=2",
             "  let ring = rise2 - rise1",
             "  let count = floor(64*$per/ring) + 1",
             "  let trial_ps = ring*1e12",
             f'  echo "trial $trial period $&trial_ps ps count $&count" >> {trials}',
             "  if $trial eq 16",
             '    set p16 = "$&ring"',
             "  end",
             "  if count gt 64",
             "    set code = $trial",
             "  end",
             "  destroy all",
             "end",
             f'echo "calibrated_code = $code" >> {trials}',
             ".endc",
             ".end"]
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

TRIAL_LINE = re.compile(r"^trial (\d+) period (\S+) ps count (\S+)")
CODE_LINE = re.compile(r"^calibrated_code = (\S+)")


def read_trials(lines):
    """Trial periods in seconds by code, and the code the deck chose."""
    periods, chosen = {}, None
    for line in lines:
        match = TRIAL_LINE.match(line.strip())
        if match:
            periods[int(match.group(1))] = float(match.group(2)) * 1e-12
        match = CODE_LINE.match(line.strip())
        if match:
            chosen = int(float(match.group(1)))
    if len(periods) != BITS or chosen is None:
        raise ValueError(f"{len(periods)} ring trials and code {chosen} read, {BITS} trials and a code needed")
    return periods, chosen


def check_log(path):
    """Repeat the deck's choice from its own trial periods; a differing code fails."""
    with open(path) as handle:
        periods, chosen = read_trials(handle)
    code = calibrated_code(periods)
    if code != chosen:
        raise ValueError(f"deck chose code {chosen}, its trial periods give {code}")
    return code


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        code = check_log(os.path.join(folder, "ring_trials.txt"))
    except (OSError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)
    print(f"trim_code_check = {code}")
