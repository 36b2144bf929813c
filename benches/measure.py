# ==============================================================================
# measure.py           figures from ngspice waveforms
# ==============================================================================

import numpy as np


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Return (t, v) from an ngspice wrdata file; v has one column a vector."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number row: {line.strip()!r}")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    width = len(rows[0])
    if width < 2 or width % 2 or any(len(row) != width for row in rows):
        raise ValueError(f"{path}: rows are not time and value pairs")
    data = np.array(rows)
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{path}: time runs backwards")
    values = data[:, 1::2]
    return t, (values[:, 0] if values.shape[1] == 1 else values)


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def crossing_times(t, v, level=0.0, edge="rise"):
    """Interpolated times at which v crosses level on the given edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.size < 2:
        raise ValueError("time and value arrays must match and hold two points or more")
    if not np.all(np.isfinite(v)):
        raise ValueError("waveform holds a value that is not finite")
    if edge == "rise":
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    share = v[index] / (v[index] - v[index + 1])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level=0.0):
    """Mean frequency from the rising crossings of level."""
    edges = crossing_times(t, v, level, "rise")
    if edges.size < 3:
        raise ValueError(f"only {edges.size} rising crossings of {level}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(t, v, level=0.0, settle=0.0, cycles=20):
    """High time over period across a whole number of cycles after settle.

    Returns the duty cycle and the first and last rising edge used.
    """
    rises = crossing_times(t, v, level, "rise")
    rises = rises[rises > settle]
    if rises.size < cycles + 1:
        raise ValueError(f"{rises.size} rising edges after settling, {cycles + 1} needed")
    start, stop = rises[0], rises[cycles]
    falls = crossing_times(t, v, level, "fall")
    falls = falls[(falls > start) & (falls < stop)]
    if falls.size != cycles:
        raise ValueError(f"{falls.size} falling edges in {cycles} cycles")
    return float(np.sum(falls - rises[:cycles]) / (stop - start)), start, stop


# ------------------------------------------------------------------------------
# Oscillator bank
# ------------------------------------------------------------------------------

def band_overlaps(bands):
    """Overlap of each pair of adjacent band codes, in percent of their step.

    bands holds (f_low, f_high) for each code in code order.  The step is the
    distance of the two bands' centres, so 0% is a touching pair and a gap
    is negative.
    """
    if len(bands) < 2:
        raise ValueError("two bands or more are needed")
    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(bands[:-1], bands[1:]):
        if not (low_a < high_a and low_b < high_b):
            raise ValueError("each band needs f_low below f_high")
        (low_a, high_a), (low_b, high_b) = sorted([(low_a, high_a), (low_b, high_b)],
                                                  key=lambda band: band[0] + band[1])
        step = (low_b + high_b) / 2 - (low_a + high_a) / 2
        if step <= 0:
            raise ValueError("two adjacent bands share one centre")
        overlaps.append(100.0 * (high_a - low_b) / step)
    return overlaps


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def pfd_time_errors(ref_edges, div_edges):
    """Divider edge time less reference edge time, one value a reference edge.

    Each reference edge is paired with the nearest divider edge, which must
    lie within half a reference period of it.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < 2 or div_edges.size < 1:
        raise ValueError("too few edges to pair")
    half_period = np.median(np.diff(ref_edges)) / 2
    errors = []
    for edge in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) > half_period:
            raise ValueError(f"no divider edge within half a period of {edge:.4e} s")
        errors.append(nearest - edge)
    return np.array(errors)


def lock_drift(errors, window=32):
    """Change of the mean PFD time error between the last two windows."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * window:
        raise ValueError(f"{errors.size} cycles, {2 * window} needed")
    if not np.all(np.isfinite(errors[-2 * window:])):
        raise ValueError("time errors hold a value that is not finite")
    last = errors[-window:].mean()
    before = errors[-2 * window:-window].mean()
    return abs(last - before)


def read_edges(path):
    """Edge records of the co-simulated datapath.

    One row a clk_div edge: time in ns, boundary in oscillator cycles, the
    modulus in force after the edge, and 1 once the preroll is over. Rows
    of the preroll carry no meaningful time or boundary.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: expected four fields: {line.strip()!r}")
            try:
                rows.append((float(fields[0]) * 1e-9, int(fields[1]), int(fields[2]), int(fields[3])))
            except ValueError:
                raise ValueError(f"{path}:{number}: not an edge record: {line.strip()!r}")
    if not rows:
        raise ValueError(f"{path}: no edge records")
    time, boundary, modulus, live = (np.array(column) for column in zip(*rows))
    if np.any((modulus < 16) | (modulus > 31)):
        raise ValueError(f"{path}: a modulus lies outside 16 to 31")
    return time, boundary, modulus, live.astype(bool)


def mash_phase(moduli, n_mean):
    """Divider phase in oscillator cycles at each edge, less its mean.

    moduli[k] is the modulus in force after edge k, so the phase at edge k
    is the sum of (modulus - n_mean) over the edges before it.
    """
    moduli = np.asarray(moduli, dtype=float)
    if moduli.size < 2:
        raise ValueError("two moduli or more are needed")
    if not 16 <= n_mean <= 31:
        raise ValueError(f"mean modulus {n_mean} lies outside 16 to 31")
    phase = np.concatenate(([0.0], np.cumsum(moduli[:-1] - n_mean)))
    return phase - phase.mean()


def pair_records(div_edges, record_times, tolerance=1e-9):
    """Index of the edge record nearest to each divider edge."""
    div_edges = np.asarray(div_edges, dtype=float)
    record_times = np.asarray(record_times, dtype=float)
    if record_times.size < 2:
        raise ValueError("two edge records or more are needed to pair")
    index = np.clip(np.searchsorted(record_times, div_edges), 1, record_times.size - 1)
    left = record_times[index - 1]
    right = record_times[np.minimum(index, record_times.size - 1)]
    index = np.where(np.abs(div_edges - left) <= np.abs(right - div_edges), index - 1, index)
    if np.any(np.abs(record_times[index] - div_edges) > tolerance):
        raise ValueError("a divider edge has no edge record within tolerance")
    if np.any(np.diff(index) != 1):
        raise ValueError("divider edges do not pair with consecutive edge records")
    return index


def count_errors(osc_edges, div_edges, moduli):
    """Divider cycles whose oscillator count differs from the modulus sent.

    moduli[k] is the modulus in force between div_edges[k] and div_edges[k+1].
    Returns the number of wrong cycles and the counts.
    """
    osc_edges = np.asarray(osc_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size < 2:
        raise ValueError("two divider edges or more are needed")
    if len(moduli) != div_edges.size - 1:
        raise ValueError(f"{len(moduli)} moduli for {div_edges.size - 1} divider cycles")
    if osc_edges.size == 0 or osc_edges[0] > div_edges[0] or osc_edges[-1] < div_edges[-1]:
        raise ValueError("oscillator edges do not span the divider cycles")
    counts = np.diff(np.searchsorted(osc_edges, div_edges))
    wrong = int(np.sum(counts != np.asarray(moduli)))
    return wrong, counts


def correction_ratio(net_charge, pump_current, time_errors):
    """Net pump charge over the charge that the measured time errors call for.

    A time error is the divider edge less the reference edge, so a late
    divider (positive error) calls for charge into the filter (positive).
    """
    called_for = pump_current * float(np.sum(time_errors))
    if pump_current <= 0:
        raise ValueError("pump current must be positive")
    if abs(called_for) < 1e-18:
        raise ValueError("the time errors call for no charge")
    return net_charge / called_for


def charge(t, current):
    """Integral of a current over time (trapezoid)."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.size < 2:
        raise ValueError("time and current arrays must match and hold two points or more")
    return float(np.sum((current[1:] + current[:-1]) * np.diff(t)) / 2)


def step_delay(t, v, start):
    """Area above a step response normalised to its final value, from start.

    For a single pole this is the time constant. The final value is the mean
    of the last tenth of the run, which must have settled.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 10:
        raise ValueError("time and value arrays must match and hold ten points or more")
    if not t[0] < start < t[-1]:
        raise ValueError("the step lies outside the run")
    before = np.interp(start, t, v)
    tail = t >= t[-1] - (t[-1] - start) / 10
    final = v[tail].mean()
    if abs(final - before) < 1e-12 or np.ptp(v[tail]) > 0.02 * abs(final - before):
        raise ValueError("the step has no size or has not settled by the end of the run")
    after = t >= start
    grid = np.concatenate(([start], t[after]))
    shortfall = 1 - (np.concatenate(([before], v[after])) - before) / (final - before)
    return float(np.sum((shortfall[1:] + shortfall[:-1]) * np.diff(grid)) / 2)


def two_point_residual(two_point, low_pass, baseline_two_point, baseline_low_pass):
    """Peak control-voltage excursion of the two-point step, percent of the low-pass one."""
    reference = np.max(np.abs(np.asarray(low_pass, dtype=float) - baseline_low_pass))
    if reference <= 0:
        raise ValueError("the low-pass step moved the control voltage by nothing")
    excursion = np.max(np.abs(np.asarray(two_point, dtype=float) - baseline_two_point))
    return 100.0 * excursion / reference


def supply_power(t, current_drawn, vdd):
    """Mean power drawn from a supply whose current into the circuit is given."""
    t = np.asarray(t, dtype=float)
    if t[-1] <= t[0]:
        raise ValueError("the run has no length")
    power = vdd * charge(t, current_drawn) / (t[-1] - t[0])
    if power < 0:
        raise ValueError("the circuit returns power to the supply; check the current's sign")
    return power


def step_agreement(run, model, step, average=8):
    """Largest difference of two step responses, percent of the step.

    run and model hold one value a reference cycle from the cycle of the
    step on; each is averaged over `average` cycles first, so the ripple of
    a single cycle does not count. The shorter record sets the span.
    """
    run = np.asarray(run, dtype=float)
    model = np.asarray(model, dtype=float)
    if step == 0 or not np.isfinite(step):
        raise ValueError("the step has no size")
    count = min(run.size, model.size)
    if count < 2 * average:
        raise ValueError("too few cycles to compare")
    if not (np.all(np.isfinite(run[:count])) and np.all(np.isfinite(model[:count]))):
        raise ValueError("a response holds a value that is not finite")
    kernel = np.ones(average) / average
    difference = np.convolve(run[:count] - model[:count], kernel, mode="valid")
    return 100.0 * float(np.max(np.abs(difference))) / abs(step)
