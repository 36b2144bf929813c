# ==============================================================================
# modulation.py        two-point transfer, DAC timing and training correlation
# ==============================================================================

import numpy as np

import loop_gain
import plant as plant_model

WORD_STEP_SHIFT   = 3
WORD_BITS         = 20
MODULUS_EDGES     = 6
FLAT_LOW          = 10e3
FLAT_HIGH         = 1e6
FLAT_POINTS       = 401
HARMONICS         = 401
CHOSEN_HALF       = 2.5e-6
HALF_PERIODS      = (1e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6, 3.5e-6, 4e-6, 4.5e-6, 5e-6, 5.5e-6, 6e-6)


# ------------------------------------------------------------------------------
# Gains and timing
# ------------------------------------------------------------------------------

def gain_ratio(plant, trim, f_osc):
    """High-pass over low-pass gain at a trim code and oscillator frequency.

    One DAC code carries 2^3 word steps of f_ref / 2^20 each.
    """
    dac = plant["dac"]
    if not dac["trim"][0] <= trim <= dac["trim"][-1]:
        raise ValueError(f"trim {trim} lies outside the benched codes")
    lsb = np.interp(trim, dac["trim"], dac["lsb_v"])
    step = (1 << WORD_STEP_SHIFT) * plant["f_ref"] / 2 ** WORD_BITS
    return lsb * plant_model.kmod_at(plant, f_osc) / step


def matched_trim(plant, f_osc):
    """Trim (a real number) at which the two points have equal gain."""
    dac = plant["dac"]
    ratios = [gain_ratio(plant, code, f_osc) for code in dac["trim"]]
    if np.any(np.diff(ratios) <= 0):
        raise ValueError("DAC LSB does not rise with trim")
    if not ratios[0] <= 1 <= ratios[-1]:
        raise ValueError("no trim code matches the two points")
    return float(np.interp(1.0, ratios, dac["trim"]))


def pipeline_lead(plant, delay=None):
    """Time (s) by which the DAC code moves ahead of the modulus.

    At dac_delay 0 the modulus takes effect six clk_div cycles after the DAC
    code moves, and each cycle of dac_delay takes one off that.
    """
    delay = plant["dac"]["delay_cycles"] if delay is None else delay
    return (MODULUS_EDGES - delay) / plant["f_ref"]


def dac_timing(plant, delay=None):
    """Time (s) by which the high-pass point leads the low-pass point at vmod.

    The DAC's output pole lags vmod by its time constant.
    """
    return pipeline_lead(plant, delay) - 1 / (2 * np.pi * plant["dac"]["pole_hz"])


# ------------------------------------------------------------------------------
# Transfer of the two points
# ------------------------------------------------------------------------------

def dac_path(f, lead, pole_hz):
    """High-pass path against the low-pass point: the pipeline's lead and the DAC pole."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return np.exp(s * lead) / (1 + s / (2 * np.pi * pole_hz))


def two_point_transfer(f, loop, gain=1.0, lead=0.0, pole_hz=np.inf):
    """Frequency modulation at the oscillator per unit word: H_lp + H_hp.

    The word reaches the MASH through N, so the low-pass point gives L/(1+L).
    The high-pass point gives the gain ratio through the DAC path and 1/(1+L).
    """
    _, low_pass, error = loop_gain.loop_transfers(f, **loop)
    return low_pass + gain * error * dac_path(f, lead, pole_hz)


def plant_transfer(plant, f, loop, gain=1.0):
    """Two-point transfer with the plant's DAC pole and dac_delay."""
    return two_point_transfer(f, loop, gain, pipeline_lead(plant), plant["dac"]["pole_hz"])


def flat_grid():
    return np.logspace(np.log10(FLAT_LOW), np.log10(FLAT_HIGH), FLAT_POINTS)


def flatness_db(plant, loop):
    """Max less min of |H| (dB) from 10 kHz to 1 MHz at matched gain."""
    magnitude = 20 * np.log10(np.abs(plant_transfer(plant, flat_grid(), loop)))
    return float(magnitude.max() - magnitude.min())


def doubled_gain_error_db(plant, loop):
    """Largest |20 log |H|| from 10 kHz to 1 MHz with the high-pass gain doubled."""
    magnitude = 20 * np.log10(np.abs(plant_transfer(plant, flat_grid(), loop, gain=2.0)))
    return float(np.abs(magnitude).max())


# ------------------------------------------------------------------------------
# Training correlation
# ------------------------------------------------------------------------------

def _harmonics(half_period):
    order = np.arange(1, 2 * HARMONICS, 2)
    return order, order / (2 * half_period)


def training_correlation(loop, half_period):
    """Correlation of the PFD error with the sign of the pattern's phase.

    The square frequency pattern has odd harmonics of 1/k, its phase (a
    triangle) of 1/k^2 and the sign of that phase of 1/k, all in phase, so
    harmonic k weighs 1/k^3. Normalised so that an error transfer of one
    gives one.
    """
    order, f = _harmonics(half_period)
    _, _, error = loop_gain.loop_transfers(f, **loop)
    weight = 1.0 / order ** 3
    return float(np.sum(weight * error.real) / np.sum(weight))


def trim_bias(plant, loop, half_period, lead=None):
    """Gain error (fraction) at which the training correlation settles.

    The error at the PFD is (g D - 1) / (1 + L) of the pattern's phase, with
    D the DAC path, and the trim stops where its correlation is zero. lead
    replaces the plant's pipeline lead.
    """
    order, f = _harmonics(half_period)
    _, _, error = loop_gain.loop_transfers(f, **loop)
    lead = pipeline_lead(plant) if lead is None else lead
    weight = 1.0 / order ** 3
    path = dac_path(f, lead, plant["dac"]["pole_hz"])
    settled = np.sum(weight * error.real) / np.sum(weight * (path * error).real)
    return float(settled - 1)


# ------------------------------------------------------------------------------
# Step responses
# ------------------------------------------------------------------------------

def _rational_step(numerator, denominator, t, scale):
    """Step response of numerator / denominator (ascending powers of s / scale).

    Residues are taken one pole at a time, so the poles must be distinct.
    """
    poles = np.polynomial.polynomial.polyroots(denominator)
    if np.any(poles.real >= 0):
        raise ValueError("the transfer has a pole on or right of the axis")
    slope = np.polynomial.polynomial.polyder(denominator)
    value = numerator[0] / denominator[0]
    x = np.asarray(t, dtype=float) * scale
    for pole in poles:
        residue = np.polynomial.polynomial.polyval(pole, numerator) / (
            pole * np.polynomial.polynomial.polyval(pole, slope))
        value = value + residue * np.exp(pole * x)
    return np.where(x >= 0, np.real(value), 0.0)


def step_responses(loop, t, gain=1.0, lead=0.0, pole_hz=np.inf):
    """Oscillator frequency per unit word after a word step at t = 0.

    Returns (two_point, low_pass): the sum of both points, and the low-pass
    point alone. The high-pass point's step starts lead earlier.
    """
    scale = 2 * np.pi * 1e6
    forward, loop_poles = loop_gain.loop_polynomials(scale=scale, **loop)
    closed = np.polynomial.polynomial.polyadd(loop_poles, forward)
    low_pass = _rational_step(forward, closed, t, scale)
    if np.isfinite(pole_hz):
        closed = np.polynomial.polynomial.polymul(closed, [1, scale / (2 * np.pi * pole_hz)])
    high_pass = _rational_step(loop_poles, closed, np.asarray(t) + lead, scale)
    return low_pass + gain * high_pass, low_pass


def plant_step_responses(plant, loop, t, gain=1.0):
    """Step responses with the plant's DAC pole and dac_delay."""
    return step_responses(loop, t, gain, pipeline_lead(plant), plant["dac"]["pole_hz"])
