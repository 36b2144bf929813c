# ==============================================================================
# gmsk.py              GMSK pulse table, shaper and phase error
# ==============================================================================

import math
import os
import sys

import numpy as np


# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

BT               = 0.3
SAMPLES_PER_BIT  = 16
SPAN_BITS        = 4
CYCLES_PER_BIT   = 480
CYCLES_PER_WORD  = CYCLES_PER_BIT // SAMPLES_PER_BIT
PEAK_WORD        = 1092
TABLE_BITS       = 12

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER_PATH = os.path.join(ROOT, "rtl", "gmsk_pulse.svh")


# ------------------------------------------------------------------------------
# Pulse table
# ------------------------------------------------------------------------------

def gaussian_pulse(t, bt=BT):
    """One-bit rectangle through the Gaussian filter, t in bits from its centre.

    Integrates to one bit, so a run of equal bits gives unit frequency.
    """
    width = 2 * math.pi * bt / math.sqrt(math.log(2))
    t = np.atleast_1d(np.asarray(t, dtype=float))
    upper = np.array([math.erf(width * (x + 0.5) / math.sqrt(2)) for x in t])
    lower = np.array([math.erf(width * (x - 0.5) / math.sqrt(2)) for x in t])
    return 0.5 * (upper - lower)


def pulse_table():
    """The 64 signed entries, indexed 16 k + phase for bit delay k.

    Each phase group is scaled to exactly PEAK_WORD, and the rounding
    remainder of a group is put on its largest entry so that a run of equal
    bits gives the peak deviation on every sample.
    """
    table = np.zeros(SAMPLES_PER_BIT * SPAN_BITS, dtype=np.int64)

    for phase in range(SAMPLES_PER_BIT):
        delays = np.arange(SPAN_BITS)
        t = delays + (phase + 0.5) / SAMPLES_PER_BIT - SPAN_BITS / 2
        values = gaussian_pulse(t)
        scaled = values * PEAK_WORD / values.sum()
        rounded = np.rint(scaled).astype(np.int64)
        rounded[np.argmax(scaled)] += PEAK_WORD - rounded.sum()
        table[delays * SAMPLES_PER_BIT + phase] = rounded

    return table


# ------------------------------------------------------------------------------
# Shaper
# ------------------------------------------------------------------------------

def symbols(bits):
    return np.where(np.asarray(bits, dtype=int) != 0, 1, -1)


def shaped_words(bits, table=None):
    """Shaper words, one per 30 clk_div cycles, 16 per bit.

    The bit history before the first bit is taken as zero (word 0), as the
    logic sends at the start of a burst.
    """
    if table is None:
        table = pulse_table()
    a = symbols(bits)
    history = np.concatenate([np.zeros(SPAN_BITS - 1, dtype=int), a,
                              np.zeros(SPAN_BITS - 1, dtype=int)])
    count = len(a) + SPAN_BITS - 1
    words = np.zeros(count * SAMPLES_PER_BIT, dtype=np.int64)

    for n in range(count):
        for phase in range(SAMPLES_PER_BIT):
            total = 0
            for k in range(SPAN_BITS):
                total += history[n + SPAN_BITS - 1 - k] * table[k * SAMPLES_PER_BIT + phase]
            words[n * SAMPLES_PER_BIT + phase] = total

    return words


def words_per_cycle(bits, table=None):
    """Shaper word held for each clk_div cycle."""
    return np.repeat(shaped_words(bits, table), CYCLES_PER_WORD)


# ------------------------------------------------------------------------------
# Ideal phase
# ------------------------------------------------------------------------------

def pulse_integral(bt=BT, points=4001):
    """(grid, integral) of the pulse from minus infinity, grid in bits."""
    grid = np.linspace(-SPAN_BITS / 2 - 1, SPAN_BITS / 2 + 1, points)
    density = gaussian_pulse(grid, bt)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (density[1:] + density[:-1]) * np.diff(grid))])
    return grid, integral / integral[-1]


def ideal_phase(bits, times, bit_rate=130e6 / CYCLES_PER_BIT, bt=BT):
    """Ideal GMSK carrier phase in radians at times (s) from the burst start.

    The modulation index is one half, so each bit turns the phase by pi/2.
    The pulse of bit n is centred two bits after the bit enters, as the
    shaper centres it. Bits whose pulse is over count in full, and only the
    few bits near each time need the pulse integral.
    """
    a = symbols(bits).astype(float)
    u = np.asarray(times, dtype=float) * bit_rate - SPAN_BITS / 2
    grid, integral = pulse_integral(bt)
    reach = int(math.ceil(grid[-1]))

    finished = np.concatenate([[0.0], np.cumsum(a)])
    nearest = np.floor(u).astype(int)
    phase = finished[np.clip(nearest - reach + 1, 0, len(a))]
    for offset in range(-reach + 1, reach + 1):
        index = nearest + offset
        valid = (index >= 0) & (index < len(a))
        weight = np.interp(u - index, grid, integral, left=0.0, right=1.0)
        phase = phase + np.where(valid, a[np.clip(index, 0, len(a) - 1)] * weight, 0.0)
    return 0.5 * math.pi * phase


# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------

def rms_phase_error_deg(times, phase, ideal):
    """rms phase error in degrees after a best-fit phase and frequency offset.

    Both trajectories are in radians at the same times. A straight line in
    time is removed from the difference by least squares.
    """
    times = np.asarray(times, dtype=float)
    error = np.asarray(phase, dtype=float) - np.asarray(ideal, dtype=float)
    if times.shape != error.shape or times.size < 3:
        raise ValueError("phase error needs matching trajectories of 3 or more points")
    if not np.all(np.isfinite(error)):
        raise ValueError("phase trajectory is not finite")

    basis = np.column_stack([np.ones_like(times), times - times.mean()])
    fit, *_ = np.linalg.lstsq(basis, error, rcond=None)
    residue = error - basis @ fit
    return math.degrees(math.sqrt(np.mean(residue**2)))


# ------------------------------------------------------------------------------
# Include file
# ------------------------------------------------------------------------------

def literal(value):
    text = f"{TABLE_BITS}'sd{abs(int(value))}"
    return f"{'-' if value < 0 else ' '}{text:>8}"


def header_text(table=None):
    if table is None:
        table = pulse_table()
    limit = 2**(TABLE_BITS - 1)
    if np.any(table >= limit) or np.any(table < -limit):
        raise ValueError("pulse entry exceeds the table width")

    # Icarus 13 takes no array parameter, so the table is one flat vector
    # with entry i in bits 12 i + 11 down to 12 i, read through gmsk_pulse().
    lines = [
        "// Generated file, do not edit. Made by: python3 model/gmsk.py",
        "// =============================================================================",
        "// gmsk_pulse.svh        GMSK pulse table, BT 0.3, four-bit span",
        "// =============================================================================",
        "",
        "// Entry 16 k + phase weights the bit sent k bits ago at that sample phase.",
        f"// The four entries of every phase sum to {PEAK_WORD}. Entry i sits in",
        f"// GMSK_PULSE[{TABLE_BITS} i +: {TABLE_BITS}], listed here from entry {table.size - 1} down to entry 0.",
        f"localparam logic [{table.size * TABLE_BITS - 1}:0] GMSK_PULSE = {{",
    ]
    reverse = table[::-1]
    rows = [reverse[start:start + 8] for start in range(0, table.size, 8)]
    for number, row in enumerate(rows):
        cells = ", ".join(literal(value) for value in row)
        tail = "," if number < len(rows) - 1 else ""
        lines.append(f"  {cells}{tail}")
    lines += [
        "};",
        "",
        f"function automatic logic signed [{TABLE_BITS - 1}:0] gmsk_pulse(input logic [5:0] index);",
        f"  return GMSK_PULSE[{TABLE_BITS}*index +: {TABLE_BITS}];",
        "endfunction",
    ]
    return "\n".join(lines) + "\n"


def write_header(path=HEADER_PATH):
    with open(path, "w") as handle:
        handle.write(header_text())
    return path


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else HEADER_PATH
    print(write_header(target))
