# ==============================================================================
# loop_gain.py         open-loop gain and filter sizing figures
# ==============================================================================

import numpy as np


# ------------------------------------------------------------------------------
# Filter and loop
# ------------------------------------------------------------------------------

def filter_impedance(s, c1, r2, c2, r3, c3):
    """Transimpedance from pump current to vtune of the third-order filter.

    The pump drives C1 in parallel with R2-C2 and with the R3-C3 branch;
    vtune is the voltage on C3.
    """
    z_c3 = 1 / (s * c3)
    z_third = r3 + z_c3
    y_shunt = s * c1 + 1 / (r2 + 1 / (s * c2)) + 1 / z_third
    return (1 / y_shunt) * z_c3 / z_third


def open_loop_gain(f, icp, kvco, n, c1, r2, c2, r3, c3):
    """G(s) of the charge-pump loop in phase, at frequencies f.

    The pump gives Icp/2pi per radian of phase error, the oscillator
    2pi Kvco/s radians per volt, and the divider 1/N.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    pump = icp / (2 * np.pi)
    oscillator = 2 * np.pi * kvco / s
    return pump * filter_impedance(s, c1, r2, c2, r3, c3) * oscillator / n


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def loop_figures(icp, kvco, n, c1, r2, c2, r3, c3, f_low=1e3, f_high=1e9, points=400001):
    """Crossover, phase margin, closed-loop -3 dB bandwidth and peaking."""
    f = np.logspace(np.log10(f_low), np.log10(f_high), points)
    gain = open_loop_gain(f, icp, kvco, n, c1, r2, c2, r3, c3)
    magnitude = np.abs(gain)
    if magnitude[0] < 1 or magnitude[-1] > 1:
        raise ValueError("the open-loop gain does not cross unity in the span")
    cross = np.nonzero(magnitude < 1)[0][0]
    crossover = f[cross]
    margin = 180 + np.degrees(np.angle(gain[cross]))

    closed = np.abs(gain / (1 + gain))
    below = np.nonzero(closed < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the closed loop does not fall 3 dB in the span")
    return {
        "crossover_hz": crossover,
        "phase_margin_deg": margin,
        "bandwidth_hz": f[below[0]],
        "peaking_db": 20 * np.log10(closed.max()),
    }
