# ==============================================================================
# test_measure.py      waveform measurements against known answers
# ==============================================================================

import numpy as np
import pytest

import measure


def sine(frequency, duration, step=1e-12, phase=0.0):
    t = np.arange(0, duration, step)
    return t, np.sin(2 * np.pi * frequency * t + phase)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.0\n 1e-9 2.0\n 2e-9 3.0\n")
    t, v = measure.read_wrdata(path)
    assert list(t) == [0.0, 1e-9, 2e-9]
    assert list(v) == [1.0, 2.0, 3.0]


def test_read_wrdata_two_vectors(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 5\n1 2 1 6\n")
    t, v = measure.read_wrdata(path)
    assert v.shape == (2, 2) and v[1, 1] == 6


@pytest.mark.parametrize("text", ["", "0 1\n", "0 1\n1 nan? \n", "0 1\n1 2 3\n", "1 1\n0 2\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------

def test_frequency_of_sine():
    t, v = sine(3.5e9, 10e-9)
    assert measure.frequency(t, v) == pytest.approx(3.5e9, rel=1e-4)


def test_frequency_of_square_with_offset_level():
    t = np.arange(0, 100e-9, 10e-12)
    v = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 130e6 * t + 0.1))
    assert measure.frequency(t, v, level=0.6) == pytest.approx(130e6, rel=2e-3)


def test_crossing_edges_are_not_swapped():
    t = np.linspace(0, 1, 1001)
    v = np.where(t < 0.3, 0.0, 1.0) * np.where(t < 0.7, 1.0, 0.0)
    assert measure.crossing_times(t, v, 0.5, "rise")[0] == pytest.approx(0.3, abs=1e-3)
    assert measure.crossing_times(t, v, 0.5, "fall")[0] == pytest.approx(0.7, abs=1e-3)
    with pytest.raises(ValueError):
        measure.crossing_times(t, v, 0.5, "both")


def test_frequency_needs_oscillation():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        measure.frequency(t, np.zeros_like(t))
    with pytest.raises(ValueError):
        measure.frequency(t, np.full_like(t, np.nan))


# ------------------------------------------------------------------------------
# Band overlap
# ------------------------------------------------------------------------------

def test_band_overlap_known():
    # Centres 100 apart, each band 150 wide: 50 of overlap, 50% of the step.
    bands = [(1000, 1150), (1100, 1250), (1200, 1350)]
    assert measure.band_overlaps(bands) == pytest.approx([50.0, 50.0])


def test_band_overlap_gap_is_negative_in_either_order():
    bands = [(1000, 1080), (1100, 1180)]
    assert measure.band_overlaps(bands) == pytest.approx([-20.0])
    assert measure.band_overlaps(bands[::-1]) == pytest.approx([-20.0])


def test_band_overlap_unequal_pairs_both_orders():
    bands = [(1000, 1150), (1100, 1250), (1240, 1390)]
    low_first = measure.band_overlaps(bands)
    high_first = measure.band_overlaps(bands[::-1])
    assert low_first == pytest.approx([50.0, 10 / 140 * 100])
    assert high_first == pytest.approx(low_first[::-1])


@pytest.mark.parametrize("bands", [[(1000, 1100)], [(1100, 1000), (1050, 1200)], [(1000, 1100), (1000, 1100)]])
def test_band_overlap_bad_input(bands):
    with pytest.raises(ValueError):
        measure.band_overlaps(bands)


# ------------------------------------------------------------------------------
# Lock drift and time errors
# ------------------------------------------------------------------------------

def test_pfd_time_errors_sign():
    ref = np.arange(10) * 7.7e-9
    late = measure.pfd_time_errors(ref, ref + 200e-12)
    early = measure.pfd_time_errors(ref, ref - 50e-12)
    assert late == pytest.approx(np.full(10, 200e-12))
    assert early == pytest.approx(np.full(10, -50e-12))


def test_pfd_time_errors_missing_partner():
    ref = np.arange(10) * 7.7e-9
    with pytest.raises(ValueError):
        measure.pfd_time_errors(ref, ref[:3])


def test_lock_drift_known():
    errors = np.concatenate([np.zeros(40), np.full(32, 10.0), np.full(32, 14.0)])
    assert measure.lock_drift(errors) == pytest.approx(4.0)
    assert measure.lock_drift(errors[::-1][:64][::-1] * -1) == pytest.approx(4.0)


def test_lock_drift_flat_ramp():
    errors = np.arange(96, dtype=float)
    assert measure.lock_drift(errors) == pytest.approx(32.0)


def test_lock_drift_short_or_garbled():
    with pytest.raises(ValueError):
        measure.lock_drift(np.zeros(63))
    with pytest.raises(ValueError):
        measure.lock_drift(np.append(np.zeros(70), np.nan))


# ------------------------------------------------------------------------------
# Modulus count
# ------------------------------------------------------------------------------

def test_count_errors_known():
    osc = np.arange(0, 200) * 1.0 + 0.5
    div = np.array([1.0, 28.0, 52.0, 81.0])
    wrong, counts = measure.count_errors(osc, div, [27, 24, 29])
    assert wrong == 0 and list(counts) == [27, 24, 29]
    wrong, counts = measure.count_errors(osc, div, [27, 29, 24])
    assert wrong == 2


def test_count_errors_bad_input():
    osc = np.arange(0, 100) + 0.5
    with pytest.raises(ValueError):
        measure.count_errors(osc, np.array([0.0, 27.0]), [27, 27])
    with pytest.raises(ValueError):
        measure.count_errors(osc, np.array([0.0, 270.0]), [270])


# ------------------------------------------------------------------------------
# Correction, residual and power
# ------------------------------------------------------------------------------

def test_charge_of_pulses():
    t = np.array([0, 1e-9, 1e-9, 1.2e-9, 1.2e-9, 5e-9])
    current = np.array([0, 0, 100e-6, 100e-6, 0, 0])
    assert measure.charge(t, current) == pytest.approx(20e-15)


def test_correction_ratio_right_and_wrong_sign():
    errors = np.full(10, 200e-12)
    assert measure.correction_ratio(200e-15, 100e-6, errors) == pytest.approx(1.0)
    assert measure.correction_ratio(100e-15, 100e-6, errors) == pytest.approx(0.5)
    assert measure.correction_ratio(-200e-15, 100e-6, errors) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        measure.correction_ratio(1e-15, 100e-6, np.zeros(10))


def test_two_point_residual():
    base = 0.6
    low_pass = base + np.array([0, 0.01, 0.04, 0.02, 0.0])
    two_point = base + np.array([0, -0.002, 0.004, 0.001, 0.0])
    assert measure.two_point_residual(two_point, low_pass, base, base) == pytest.approx(10.0)
    assert measure.two_point_residual(low_pass, two_point, base, base) == pytest.approx(1000.0)
    with pytest.raises(ValueError):
        measure.two_point_residual(two_point, np.full(5, base), base, base)


def test_supply_power_and_sign():
    t = np.linspace(0, 1e-6, 101)
    assert measure.supply_power(t, np.full(101, 10e-3), 1.2) == pytest.approx(12e-3)
    with pytest.raises(ValueError):
        measure.supply_power(t, np.full(101, -10e-3), 1.2)


# ------------------------------------------------------------------------------
# Duty cycle
# ------------------------------------------------------------------------------

def test_duty_cycle_known_and_not_inverted():
    t = np.arange(0, 30e-9, 1e-12)
    phase = (t * 1e9) % 1.0
    v = np.where(phase < 0.48, 1.0, -1.0)
    duty, start, stop = measure.duty_cycle(t, v, 0.0, settle=2e-9, cycles=20)
    assert duty == pytest.approx(0.48, abs=1e-3)
    assert stop - start == pytest.approx(20e-9, rel=1e-3)
    inverted, _, _ = measure.duty_cycle(t, -v, 0.0, settle=2e-9, cycles=20)
    assert inverted == pytest.approx(0.52, abs=1e-3)


def test_duty_cycle_too_few_cycles():
    t = np.arange(0, 5e-9, 1e-12)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, 0.0, settle=0.0, cycles=20)


# ------------------------------------------------------------------------------
# Edge records and MASH phase
# ------------------------------------------------------------------------------

def test_read_edges_known(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("1.0040 64 27 0\n10.0000 64 26 1\n17.4500 90 28 1\n")
    times, boundary, moduli, live = measure.read_edges(str(path))
    assert times[1] == pytest.approx(10e-9)
    assert list(boundary) == [64, 64, 90]
    assert list(moduli) == [27, 26, 28]
    assert list(live) == [False, True, True]


@pytest.mark.parametrize("text", ["", "10.0 64 x 1\n", "10.0 64 27\n", "10.0 64 12 1\n"])
def test_read_edges_garbled(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_edges(str(path))


def test_read_edges_missing(tmp_path):
    with pytest.raises(OSError):
        measure.read_edges(str(tmp_path / "none.txt"))


def test_mash_phase_known_and_scaled():
    # two cycles of 28 then two of 26 around N = 27: phase 0, 1, 2, 1
    phase = measure.mash_phase([28, 28, 26, 26], 27)
    assert list(phase) == pytest.approx([-1, 0, 1, 0])
    doubled = measure.mash_phase([29, 29, 25, 25], 27)
    assert list(doubled) == pytest.approx([-2, 0, 2, 0])
    reversed_order = measure.mash_phase([26, 26, 28, 28], 27)
    assert list(reversed_order) == pytest.approx([1, 0, -1, 0])


def test_mash_phase_bad_input():
    with pytest.raises(ValueError):
        measure.mash_phase([27], 27)
    with pytest.raises(ValueError):
        measure.mash_phase([27, 27], 40)


def test_pair_records_nearest_and_consecutive():
    records = np.array([1e-9, 8.7e-9, 16.4e-9, 24.1e-9])
    assert list(measure.pair_records([8.75e-9, 16.35e-9], records)) == [1, 2]
    with pytest.raises(ValueError):
        measure.pair_records([8.7e-9, 24.1e-9], records)
    with pytest.raises(ValueError):
        measure.pair_records([12e-9], records)
    with pytest.raises(ValueError):
        measure.pair_records([8.7e-9], records[:1])


def test_lock_drift_less_mash_phase():
    # a loop in lock whose time error is the MASH phase alone
    moduli = np.array([28, 26, 27, 29, 25, 27, 28, 26] * 8)
    f = 27 * 130e6
    errors = 200e-12 + measure.mash_phase(moduli, 27) / f
    assert measure.lock_drift(errors - measure.mash_phase(moduli, 27) / f) == pytest.approx(0, abs=1e-15)


# ------------------------------------------------------------------------------
# Step delay
# ------------------------------------------------------------------------------

def test_step_delay_single_pole_both_directions():
    t = np.linspace(0, 300e-9, 30001)
    rising = 0.5 + 0.1 * (t > 5e-9) * (1 - np.exp(-(t - 5e-9) / 20e-9))
    assert measure.step_delay(t, rising, 5e-9) == pytest.approx(20e-9, rel=1e-3)
    falling = 0.5 - 0.1 * (t > 5e-9) * (1 - np.exp(-(t - 5e-9) / 40e-9))
    assert measure.step_delay(t, falling, 5e-9) == pytest.approx(40e-9, rel=0.01)


def test_step_delay_pure_delay():
    t = np.linspace(0, 100e-9, 10001)
    late = np.where(t > 15e-9, 1.0, 0.0)
    assert measure.step_delay(t, late, 5e-9) == pytest.approx(10e-9, rel=1e-3)


def test_step_delay_unsettled_or_flat():
    t = np.linspace(0, 50e-9, 5001)
    slow = 0.1 * (t > 5e-9) * (1 - np.exp(-(t - 5e-9) / 40e-9))
    with pytest.raises(ValueError):
        measure.step_delay(t, slow, 5e-9)
    with pytest.raises(ValueError):
        measure.step_delay(t, np.zeros_like(t), 5e-9)
    with pytest.raises(ValueError):
        measure.step_delay(t, slow, 60e-9)


def test_two_point_residual_doubled_high_pass():
    # vtune against the reference run: the low-pass step needs the whole
    # excursion, a doubled high-pass gain overdrives by the same amount
    t = np.linspace(0, 2e-6, 2001)
    shape = 1.3e-3 * (1 - np.exp(-t / 0.3e-6) * np.cos(2 * np.pi * t / 2e-6))
    reference = np.full_like(t, 0.6)
    low_pass = reference + shape
    doubled = reference - shape
    matched = reference + 0.02 * shape
    assert measure.two_point_residual(doubled, low_pass, reference, reference) == pytest.approx(100, rel=1e-6)
    assert measure.two_point_residual(matched, low_pass, reference, reference) == pytest.approx(2, rel=1e-6)


# ------------------------------------------------------------------------------
# Step agreement
# ------------------------------------------------------------------------------

def test_step_agreement_known_answer():
    cycles = np.arange(200)
    model = -500e-12 * np.exp(-cycles / 40.0)
    assert measure.step_agreement(model, model, 500e-12) == pytest.approx(0.0, abs=1e-9)
    run = model + 50e-12 * (cycles >= 100)
    assert measure.step_agreement(run, model, 500e-12) == pytest.approx(10.0, rel=1e-9)
    assert measure.step_agreement(model, run, -500e-12) == pytest.approx(10.0, rel=1e-9)


def test_step_agreement_averages_cycle_ripple():
    cycles = np.arange(160)
    model = np.zeros(160)
    run = 20e-12 * (-1.0) ** cycles
    assert measure.step_agreement(run, model, 100e-12) == pytest.approx(0.0, abs=1e-9)
    assert measure.step_agreement(run, model, 100e-12, average=1) == pytest.approx(20.0)


def test_step_agreement_bad_input():
    with pytest.raises(ValueError):
        measure.step_agreement(np.zeros(100), np.zeros(100), 0.0)
    with pytest.raises(ValueError):
        measure.step_agreement(np.zeros(10), np.zeros(100), 1.0)
    run = np.zeros(100)
    run[50] = np.nan
    with pytest.raises(ValueError):
        measure.step_agreement(run, np.zeros(100), 1.0)
