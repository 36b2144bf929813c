# ==============================================================================
# loop_gain.py         open-loop gain, pump gain and loop figures
# ==============================================================================

import numpy as np

import plant as plant_model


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


def filter_transfers(s, c1, r2, c2, r3, c3):
    """vtune per unit of pump current, of a source in series with R2 and with R3.

    Returns (Z, T2, T3): V/A from the pump, and V/V from a voltage source in
    series with R2 and with R3, with the pump open.
    """
    y_first = s * c1 + 1 / (r2 + 1 / (s * c2))
    determinant = y_first + s * c3 * (1 + y_first * r3)
    return 1 / determinant, (1 / (r2 + 1 / (s * c2))) / determinant, -y_first / determinant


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


# ------------------------------------------------------------------------------
# Pump gain from the charge characteristic
# ------------------------------------------------------------------------------

SLOPE_SPAN = 100e-12


def lock_offset(t_err, q):
    """Time error (s) at which the net charge per reference cycle is zero."""
    t_err = np.asarray(t_err, dtype=float)
    q = np.asarray(q, dtype=float)
    if t_err.shape != q.shape or t_err.size < 3:
        raise ValueError("charge table needs matching t_err and q of three points or more")
    if not (np.all(np.isfinite(t_err)) and np.all(np.isfinite(q))):
        raise ValueError("charge table holds a value that is not finite")
    if np.any(np.diff(t_err) <= 0):
        raise ValueError("charge table t_err must rise strictly")
    rising = np.nonzero((q[:-1] < 0) & (q[1:] >= 0))[0]
    if rising.size != 1 or np.any((q[:-1] > 0) & (q[1:] <= 0)):
        raise ValueError("net charge must cross zero exactly once, rising with t_err")
    index = rising[0]
    share = -q[index] / (q[index + 1] - q[index])
    return t_err[index] + share * (t_err[index + 1] - t_err[index])


def pump_current(t_err, q, span=SLOPE_SPAN):
    """Effective pump current dq/dt_err (A) at the lock offset.

    Taken as a central difference over +/-span on the interpolated table, so
    the gain is the characteristic's own at the lock point. The pump gain of
    the loop is this current over 2 pi, in amperes per radian, because a
    phase error of theta is a time error of theta / (2 pi f_ref) and the
    charge flows once every 1 / f_ref.
    """
    offset = lock_offset(t_err, q)
    t_err = np.asarray(t_err, dtype=float)
    if offset - span < t_err[0] or offset + span > t_err[-1]:
        raise ValueError("the charge table does not cover the lock offset by the slope span")
    q_low, q_high = np.interp([offset - span, offset + span], t_err, q)
    return (q_high - q_low) / (2 * span)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def loop_polynomials(icp, kvco, n, c1, r2, c2, r3, c3, scale=1.0):
    """Numerator and denominator of G(s), ascending powers of s / scale.

    G = (Icp Kvco / N) (1 + s R2 C2) / (s^2 Q(s)), with Q the filter's
    admittance polynomial less its zero at the origin. The scale keeps the
    coefficients near one for root finding.
    """
    total = c1 + c2 + c3
    first = r2 * c2 * (c1 + c3) + r3 * c3 * (c1 + c2)
    second = c1 * c2 * c3 * r2 * r3
    gain = icp * kvco / n
    numerator = np.array([gain, gain * r2 * c2 * scale]) / (total * scale ** 2)
    denominator = np.array([0.0, 0.0, total, first * scale, second * scale ** 2]) / total
    return numerator, denominator


def loop_transfers(f, icp, kvco, n, c1, r2, c2, r3, c3):
    """(L, L/(1+L), 1/(1+L)) at frequencies f."""
    gain = open_loop_gain(f, icp, kvco, n, c1, r2, c2, r3, c3)
    return gain, gain / (1 + gain), 1 / (1 + gain)


# ------------------------------------------------------------------------------
# Loop at a channel
# ------------------------------------------------------------------------------

# ICP_LOW and ICP_HIGH at reset, three bits a band from band 0 up
ICP_REGISTER_RESET = (0x924924, 0x924924)
ICP_CODE_BITS      = 3
FULL_CODE          = 4
TRAINING_CODE      = 0

# icp codes with a benched charge table, and the plant entry that holds it
BENCHED_CODES = {FULL_CODE: "charge_full", TRAINING_CODE: "charge_training"}


def register_table(words=ICP_REGISTER_RESET):
    """icp code of each band from the ICP_LOW and ICP_HIGH words."""
    if len(words) != 2 or any(isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << 24
                              for word in words):
        raise ValueError(f"ICP_LOW and ICP_HIGH must be two 24-bit words, not {words!r}")
    mask = (1 << ICP_CODE_BITS) - 1
    return tuple((words[band // 8] >> (ICP_CODE_BITS * (band % 8))) & mask for band in range(plant_model.BANDS))


ICP_TABLE = register_table()


def table_codes(table=ICP_TABLE):
    """Every icp code the logic can set: the table's and the training code."""
    return sorted(set(table) | {TRAINING_CODE})


def charge_table(plant, code, vcp=plant_model.PRESET_VTUNE):
    """(t_err, q) of the benched charge characteristic of an icp code at a vcp."""
    if code not in BENCHED_CODES:
        raise ValueError(f"icp code {code!r} has no benched charge table")
    return plant_model.charge_at(plant, BENCHED_CODES[code].split("_")[1], vcp)


# Hand-worked design point of the filter
DESIGN_ICP  = 100e-6
DESIGN_KVCO = 87e6
DESIGN_N    = 26.9
DESIGN_R2   = 11.9e3


def code_current(plant, code, vcp=plant_model.PRESET_VTUNE):
    """Effective pump current (A) of a benched icp code at the lock offset."""
    return pump_current(*charge_table(plant, code, vcp))


def gain_factor(icp, kvco, n, r2):
    """Loop gain Icp R2 Kvco / N against the hand-worked design point."""
    return (icp * r2 * kvco / n) / (DESIGN_ICP * DESIGN_R2 * DESIGN_KVCO / DESIGN_N)


def channel_loop(plant, f_carrier, code=None, table=ICP_TABLE):
    """Loop parameters at a carrier: lock point, Kvco there, N and the pump current.

    The pump runs at the code that the register table gives the lock band,
    unless a code (the training code) is given.
    """
    f_osc = 2 * f_carrier
    band, lock = plant_model.lock_point(plant, f_osc)
    code = table[band] if code is None else code
    values = plant["filter"]
    loop = {
        "icp": code_current(plant, code, lock),
        "kvco": float(plant_model.kvco_at(plant, band, lock)),
        "n": f_osc / plant["f_ref"],
        **{name: values[name] for name in plant_model.FILTER_KEYS},
    }
    factor = gain_factor(loop["icp"], loop["kvco"], loop["n"], values["r2"])
    return {"band": band, "vtune": lock, "code": code, "factor": factor, "loop": loop}
