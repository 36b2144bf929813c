# ==============================================================================
# test_model_bench.py  model bench figures on known waveforms and spectra
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_bench as bench  # noqa: E402
import plant as plant_model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# ------------------------------------------------------------------------------
# Oscillator frequency and gain
# ------------------------------------------------------------------------------

def test_frequency_of_a_known_sine():
    t = np.arange(0, 3e-9, 5e-12)
    v = np.sin(2 * np.pi * 3.4567e9 * t + 0.3)
    assert bench.oscillator_frequency(t, v, 1e-9) == pytest.approx(3.4567e9, rel=2e-4)


def test_frequency_ignores_the_start_up():
    t = np.arange(0, 3e-9, 5e-12)
    v = np.where(t < 1e-9, np.sin(2 * np.pi * 1.7e9 * t), np.sin(2 * np.pi * 3.5e9 * t))
    assert bench.oscillator_frequency(t, v, 1.05e-9) == pytest.approx(3.5e9, rel=2e-4)


def test_frequency_waits_for_the_swing():
    t = np.arange(0, 3e-9, 2e-12)
    frequency = np.where(t < 1.5e-9, 3.3e9, 3.5e9)
    pulled = np.sin(2 * np.pi * np.cumsum(frequency) * 2e-12)
    swing = np.where(t < 1.5e-9, 0.3, 1.0)
    assert bench.oscillator_frequency(t, swing * pulled, 0.0) == pytest.approx(3.5e9, rel=2e-3)
    assert bench.oscillator_frequency(t, pulled, 0.0) < 3.45e9


def test_fitted_frequency_of_a_known_sine_in_a_short_run():
    t = np.arange(0, 3.5e-9, 5e-12)
    for frequency in (3.42e9, 3.57e9):
        v = np.sin(2 * np.pi * frequency * t + 0.3) + 0.02 * np.sin(2 * np.pi * 3 * frequency * t)
        assert bench.fitted_frequency(t, v, 1.5e-9) == pytest.approx(frequency, rel=2e-5)
    with pytest.raises(ValueError):
        bench.fitted_frequency(t, np.full(t.size, 0.6), 1e-9)


def test_fitted_frequency_weighs_every_crossing():
    # the last crossing 2.3 ps late moves the first-to-last figure about four times as far
    t = np.arange(0, 4e-9, 1e-12)
    v = np.sin(2 * np.pi * 3.5e9 * t - np.where(t > 3.8e-9, 0.05, 0.0))
    first_last = bench.oscillator_frequency(t, v, 1e-9) / 3.5e9 - 1
    fitted = bench.fitted_frequency(t, v, 1e-9) / 3.5e9 - 1
    assert first_last < -4e-4
    assert -first_last / 6 < -fitted < -first_last / 2


def test_frequency_of_a_dead_tank_raises():
    t = np.arange(0, 3e-9, 5e-12)
    with pytest.raises(ValueError):
        bench.oscillator_frequency(t, np.full(t.size, 0.6), 1e-9)
    with pytest.raises(ValueError):
        bench.oscillator_frequency(t, np.sin(2 * np.pi * 3.5e9 * t), 2.99e-9)


def test_point_lines_in_run_order():
    lines = bench.point_lines([0.3, 0.9], [0.5, 0.7]).splitlines()
    assert lines == [".csparam vtune0 = 0.3", ".csparam vmod0 = 0.5",
                     ".csparam vtune1 = 0.9", ".csparam vmod1 = 0.7"]
    with pytest.raises(ValueError):
        bench.point_lines([0.3, 0.9], [0.6])
    with pytest.raises(ValueError):
        bench.point_lines([], [])


def test_band_points_hold_the_preset_and_both_ends():
    points = bench.VTUNE_POINTS
    assert points == sorted(points) and len(points) >= 5
    assert bench.PRESET_VTUNE in points
    assert points[0] == plant_model.VTUNE_LOW and points[-1] == plant_model.VTUNE_HIGH


def test_gain_is_the_slope_in_either_order():
    assert bench.gain([0.5, 0.7], [3.5e9, 3.5004e9]) == pytest.approx(2e6)
    assert bench.gain([0.7, 0.5], [3.5004e9, 3.5e9]) == pytest.approx(2e6)
    assert bench.gain([0.5, 0.7], [3.5004e9, 3.5e9]) == pytest.approx(-2e6)
    with pytest.raises(ValueError):
        bench.gain([0.6, 0.6], [1.0, 2.0])
    with pytest.raises(ValueError):
        bench.gain([0.5, 0.6, 0.7], [1.0, 2.0, 3.0])


# ------------------------------------------------------------------------------
# Impulse sensitivity and phase noise
# ------------------------------------------------------------------------------

def kicked_sine(frequency, kicks, steps, dt=1e-12, stop=None):
    stop = stop or kicks[-1] + 2e-9
    t = np.arange(0, stop, dt)
    phase = np.zeros(t.size)
    for kick, step in zip(kicks, steps):
        phase[t >= kick] += step
    return t, np.sin(2 * np.pi * frequency * t + phase)


def test_kick_phase_shifts_recover_a_known_sensitivity():
    frequency = 3.5e9
    period = 1 / frequency
    kicks = 2e-9 + 5.382 * period * np.arange(12)
    true_phase, true_steps, carried = [], [], 0.0
    for kick in kicks:
        true_phase.append((kick / period + carried / (2 * np.pi)) % 1.0)
        true_steps.append(0.01 * np.cos(2 * np.pi * true_phase[-1]) - 0.002)
        carried += true_steps[-1]
    t, v = kicked_sine(frequency, kicks, true_steps)
    phases, steps = bench.kick_phase_shifts(t, v, kicks)
    assert np.allclose(phases, true_phase, atol=2e-3)
    assert np.allclose(steps, true_steps, atol=2e-4)


def test_a_late_edge_is_a_negative_step():
    frequency = 3.5e9
    kicks = 2e-9 + 5.382 / frequency * np.arange(4)
    t, v = kicked_sine(frequency, kicks, [-0.02, -0.02, -0.02, -0.02])
    _, steps = bench.kick_phase_shifts(t, v, kicks)
    assert np.all(steps < -0.015)


def test_kick_phase_shifts_need_kicks_in_order():
    t, v = kicked_sine(3.5e9, [1e-9, 2e-9], [0.0, 0.0])
    with pytest.raises(ValueError):
        bench.kick_phase_shifts(t, v, [1e-9])
    with pytest.raises(ValueError):
        bench.kick_phase_shifts(t, v, [2e-9, 1e-9])


def test_phase_noise_of_a_flat_sensitivity():
    # L = h^2 S / (2 (2 pi f)^2): 4e22 * 1e-22 / (2 * (2 pi 1e6)^2)
    kick_phases = np.linspace(0, 1, 20, endpoint=False)
    bias_phases = np.linspace(0, 1, 8, endpoint=False)
    level = bench.phase_noise([1e6], kick_phases, np.full(20, 2e11), bias_phases, np.full(8, 1e-22),
                              np.zeros((8, 1)), 0.0)
    expected = 10 * math.log10(4 / (2 * (2 * math.pi * 1e6) ** 2))
    assert level[0] == pytest.approx(expected, abs=0.01)
    doubled = bench.phase_noise([2e6], kick_phases, np.full(20, 2e11), bias_phases, np.full(8, 1e-22),
                                np.zeros((8, 1)), 0.0)
    assert doubled[0] == pytest.approx(expected - 20 * math.log10(2), abs=0.01)


def test_phase_noise_flicker_rides_on_the_mean_sensitivity():
    kick_phases = np.linspace(0, 1, 20, endpoint=False)
    bias_phases = np.linspace(0, 1, 8, endpoint=False)
    odd = 2e11 * np.cos(2 * np.pi * kick_phases)
    white = np.full(8, 1e-22)
    flicker = np.full((8, 1), 1e-18)
    quiet = bench.phase_noise([1e4], kick_phases, odd, bias_phases, white, np.zeros((8, 1)), 0.0)
    loud = bench.phase_noise([1e4], kick_phases, odd, bias_phases, white, flicker, 0.0)
    assert loud[0] == pytest.approx(quiet[0], abs=0.01)
    offset = bench.phase_noise([1e4], kick_phases, odd + 2e10, bias_phases, white, flicker, 0.0)
    assert offset[0] > quiet[0] + 3


def test_phase_noise_rejects_negative_or_mismatched_noise():
    phases = np.linspace(0, 1, 8, endpoint=False)
    with pytest.raises(ValueError):
        bench.phase_noise([1e6], phases, np.ones(8), phases, -np.ones(8), np.zeros((8, 1)), 0.0)
    with pytest.raises(ValueError):
        bench.phase_noise([1e6], phases, np.ones(8), phases, np.ones(7), np.zeros((8, 1)), 0.0)


# ------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------

def pump_run(errors, current=100e-6, period=1 / 130e6, cycles=3, dt=2e-12):
    t = np.arange(0, (len(errors) * cycles + 2) * period, dt)
    ref = np.zeros(t.size)
    div = np.zeros(t.size)
    pump = np.zeros(t.size)
    starts = []
    for block, error in enumerate(errors):
        starts.append(period * (1 + block * cycles))
        for cycle in range(cycles):
            edge = starts[-1] + cycle * period
            ref[(t >= edge) & (t < edge + period / 2)] = 1.2
            div[(t >= edge + error) & (t < edge + error + period / 2)] = 1.2
            low, high = sorted((edge, edge + error))
            pump[(t >= low) & (t < high)] = current * np.sign(error)
    return t, ref, div, pump, np.array(starts)


def test_cycle_charges_sign_and_size():
    t, ref, div, pump, starts = pump_run([200e-12, -300e-12])
    errors, charges = bench.cycle_charges(t, ref, div, pump, 0.6, starts, 3)
    assert errors == pytest.approx([200e-12, -300e-12], abs=3e-12)
    assert charges == pytest.approx([20e-15, -30e-15], abs=0.5e-15)


def test_cycle_charges_past_the_run_raise():
    t, ref, div, pump, starts = pump_run([200e-12])
    with pytest.raises(ValueError):
        bench.cycle_charges(t, ref, div, pump, 0.6, starts + 5e-9, 3)


def test_pump_characteristic_in_any_order():
    errors = np.array([0.0, 0.1e-9, -0.2e-9, 0.2e-9, 0.3e-9, -0.4e-9, 0.4e-9, -0.6e-9, 0.6e-9, -1.5e-9, 1.5e-9])
    charges = 100e-6 * (errors - 100e-12) * np.where(errors < 100e-12, 0.8, 1.2)
    sorted_errors, sorted_charges, zero, icp = bench.pump_characteristic(errors, charges, "full")
    assert np.all(np.diff(sorted_errors) > 0)
    assert zero == pytest.approx(100e-12, abs=1e-13)
    assert icp == pytest.approx(100e-6, rel=0.01)
    with pytest.raises(bench.BenchError):
        bench.pump_characteristic(np.array([0.0, 0.0, 1e-10]), np.array([-1e-15, -1e-15, 1e-15]), "full")


@pytest.mark.parametrize("zero", [-1000e-12, -805e-12, -725e-12, -560e-12, -320e-12, 0.0])
def test_pump_schedule_fits_the_gain_on_both_sides(zero):
    # the gain leans either way of zero time error, where up and dn trade places
    errors = np.array(bench.PUMP_ERRORS)
    lean = np.where(errors < 0, 0.9, 1.1)
    charges = 100e-6 * (errors - zero) * lean
    _, _, found, icp = bench.pump_characteristic(errors, charges, "full")
    assert found == pytest.approx(zero, abs=10e-12)
    assert 89e-6 <= icp <= 111e-6
    halved = bench.pump_characteristic(errors, charges / 2, "full")[3]
    assert halved == pytest.approx(icp / 2, rel=1e-6)


def test_twice_read_points_cover_every_zero_the_design_allows():
    twice = bench.twice_read()
    for zero in np.linspace(bench.PUMP_DESIGN_ZERO - bench.PUMP_ZERO_SPREAD,
                            bench.PUMP_DESIGN_ZERO + bench.PUMP_ZERO_SPREAD, 31):
        near = [error for error in bench.PUMP_ERRORS if abs(error - zero) <= bench.PUMP_TWICE_SPAN]
        assert set(near) <= set(twice)
    assert 0.5e-9 not in twice and 0.2e-9 not in twice


def test_schedule_settles_each_level_then_reads_twice_near_the_zero():
    errors = [-1.1e-9, -0.8e-9, 0.2e-9]
    schedule = bench.pump_schedule(errors, [0.35, 0.85], twice=[-0.8e-9], settle=2)
    design = bench.PUMP_DESIGN_ZERO
    assert schedule == [(design, 0.35, "settle"), (design, 0.35, "settle"),
                        (-1.1e-9, 0.35, "read"), (-0.8e-9, 0.35, "first"), (-0.8e-9, 0.35, "read"),
                        (0.2e-9, 0.35, "read"),
                        (design, 0.85, "settle"), (design, 0.85, "settle"),
                        (-1.1e-9, 0.85, "read"), (-0.8e-9, 0.85, "first"), (-0.8e-9, 0.85, "read"),
                        (0.2e-9, 0.85, "read")]


def read_blocks(schedule, zero=-0.75e-9, current=100e-6, carry=0.5e-15):
    """Block errors and charges of a line through zero, a first cycle reading carry more."""
    errors = np.array([error for error, _, _ in schedule])
    charges = current * (errors - zero) + np.array([carry if role == "first" else 0.0 for _, _, role in schedule])
    return errors, charges


@pytest.mark.parametrize("reverse", [False, True])
def test_level_tables_take_the_second_cycle_and_its_difference(reverse):
    errors = list(reversed(bench.PUMP_ERRORS)) if reverse else bench.PUMP_ERRORS
    schedule = bench.pump_schedule(errors, [0.35, 0.6])
    block_errors, block_charges = read_blocks(schedule)
    tables = bench.level_tables(schedule, block_errors, block_charges, "full")
    assert [table["vcp"] for table in tables] == [0.35, 0.6]
    twice = bench.twice_read()
    for table in tables:
        assert table["t_err"] == pytest.approx(sorted(bench.PUMP_ERRORS))
        assert table["q"] == pytest.approx([100e-6 * (t + 0.75e-9) for t in table["t_err"]], abs=1e-21)
        assert table["reads"] == [2 if t in twice else 1 for t in table["t_err"]]
        assert table["dq"] == pytest.approx([0.5e-15 if t in twice else 0.0 for t in table["t_err"]], abs=1e-21)
        assert bench.check_table(table, "full") == pytest.approx(-0.75e-9, abs=1e-15)


def test_level_tables_refuse_a_short_run_or_an_unknown_block():
    schedule = bench.pump_schedule([-1.1e-9, -0.8e-9, -0.5e-9], [0.6])
    block_errors, block_charges = read_blocks(schedule)
    with pytest.raises(bench.BenchError):
        bench.level_tables(schedule, block_errors[:-1], block_charges[:-1], "full")
    garbled = schedule[:-1] + [(-0.5e-9, 0.6, "skip")]
    with pytest.raises(bench.BenchError):
        bench.level_tables(garbled, block_errors, block_charges, "full")
    doubled = schedule[:-1] + [(-0.8e-9, 0.6, "read")]
    block_errors, block_charges = read_blocks(doubled)
    with pytest.raises(bench.BenchError):
        bench.level_tables(doubled, block_errors, block_charges, "full")


def table_of(charges, reads=None, errors=(-1.3e-9, -1.1e-9, -0.8e-9, -0.5e-9, -0.3e-9)):
    reads = [2] * len(errors) if reads is None else reads
    return {"vcp": 0.35, "t_err": list(errors), "q": list(charges), "reads": reads, "dq": [0.0] * len(errors)}


def test_check_table_stops_on_a_table_the_model_cannot_use():
    assert bench.check_table(table_of([-5e-15, -3e-15, -1e-15, 1e-15, 3e-15]), "training") == \
        pytest.approx(-0.65e-9, abs=1e-15)
    # the faulted training table at slow and 0.35 V in one cycle a point
    for charges in ([3.51e-15, 0.65e-15, -0.48e-15, 1.53e-15, 4.24e-15], [1e-15, 2e-15, 3e-15, 4e-15, 5e-15],
                    [-1e-15, -2e-15, -3e-15, -4e-15, -5e-15], [5e-15, 3e-15, 1e-15, -1e-15, -3e-15]):
        with pytest.raises(bench.BenchError):
            bench.check_table(table_of(charges), "training")
    with pytest.raises(bench.BenchError, match="one cycle"):
        bench.check_table(table_of([-5e-15, -3e-15, -1e-15, 1e-15, 3e-15], reads=[2, 2, 2, 2, 1]), "training")
    far = table_of([-7e-15, -5e-15, -3e-15, -1e-15, 1e-15], reads=[1, 2, 2, 2, 2])
    assert bench.check_table(far, "training") == pytest.approx(-0.4e-9, abs=1e-15)


def measured_table(zero, current=12e-6, reads=None, dent=0.0):
    errors = np.array(bench.PUMP_ERRORS) - 8e-12
    twice = bench.twice_read()
    reads = [2 if error in twice else 1 for error in bench.PUMP_ERRORS] if reads is None else reads
    charges = current * (errors - zero)
    charges[0] += dent
    return {"vcp": 0.85, "t_err": errors.tolist(), "q": charges.tolist(), "reads": reads,
            "dq": [0.0] * errors.size}


def test_reread_points_leave_a_usable_table_alone():
    assert bench.reread_points(measured_table(-0.77e-9)) is None
    assert bench.reread_points(measured_table(-0.6e-9)) is None


def test_reread_points_add_the_single_points_near_an_odd_zero():
    # the faulted training table at slow and 0.85 V, zero near -476 ps
    twice = bench.twice_read()
    assert bench.reread_points(measured_table(-0.476e-9)) == (bench.PUMP_ERRORS, sorted(set(twice) | {0.05e-9}))
    assert bench.reread_points(measured_table(-0.1e-9)) == (bench.PUMP_ERRORS,
                                                            sorted(set(twice) | {0.05e-9, 0.2e-9, 0.5e-9}))


def test_reread_points_widen_the_sweep_towards_a_zero_outside_it():
    # the faulted full-current table at slow and 0.85 V keeps a positive charge
    earlier = sorted(bench.PUMP_ERRORS + bench.PUMP_EARLIER)
    assert bench.reread_points(measured_table(-1.65e-9)) == (earlier, earlier)
    later = sorted(bench.PUMP_ERRORS + bench.PUMP_LATER)
    assert bench.reread_points(measured_table(0.7e-9)) == (later, later)
    assert min(earlier) >= -2e-9 and max(later) <= 2e-9


def test_reread_points_read_a_table_with_two_zeros_all_twice():
    assert bench.reread_points(measured_table(-0.77e-9, dent=20e-15)) == (bench.PUMP_ERRORS, bench.PUMP_ERRORS)


def test_schedule_takes_each_level_own_twice_points():
    schedule = bench.pump_schedule([-0.8e-9, 0.2e-9], [0.85, 0.35], twice={0.85: [0.2e-9], 0.35: []}, settle=1)
    roles = [(error, vcp, role) for error, vcp, role in schedule if role != "settle"]
    assert roles == [(-0.8e-9, 0.85, "read"), (0.2e-9, 0.85, "first"), (0.2e-9, 0.85, "read"),
                     (-0.8e-9, 0.35, "read"), (0.2e-9, 0.35, "read")]


def test_switch_fraction():
    t = np.arange(0, 10e-9, 1e-12)
    up = np.where((t > 1e-9) & (t < 2e-9), 1.2, 0.0)
    dn = np.where((t > 1.5e-9) & (t < 2.5e-9), 1.2, 0.0)
    assert bench.switch_fraction(t, up, dn, 0.6, 0.0, 10e-9) == pytest.approx(0.15, abs=2e-3)


# ------------------------------------------------------------------------------
# Edge jitter
# ------------------------------------------------------------------------------

def test_edge_jitter_of_white_noise():
    f = np.logspace(3, 10.5, 40)
    noise = np.full(f.size, 1e-16)
    density = bench.edge_jitter(f, noise, 1e9, 1.2e10, 1.2, 65e6)
    variance = 1e-16 * 5e9 / 1e18
    assert density == pytest.approx(2 * variance / 130e6, rel=0.01)
    faster = bench.edge_jitter(f, noise, 2e9, 1.2e10, 1.2, 65e6)
    assert faster == pytest.approx(density / 4, rel=0.01)


def test_edge_jitter_leaves_out_flicker():
    f = np.logspace(3, 10.5, 76)
    noise = 1e-16 * (1 + 1e7 / f)
    density = bench.edge_jitter(f, noise, 1e9, 1.2e10, 1.2, 65e6)
    white = bench.edge_jitter(f, np.full(f.size, 1e-16), 1e9, 1.2e10, 1.2, 65e6)
    assert white < density < 1.1 * white
    slow = bench.edge_jitter(f, np.full(f.size, 1e-16), 1e9, 2.4e7, 1.2, 65e6)
    assert slow == pytest.approx(2 * 1e-16 * 1e7 / 1e18 / 130e6, rel=0.01)


def test_edge_jitter_rejects_bad_input():
    f = np.logspace(3, 10, 30)
    with pytest.raises(ValueError):
        bench.edge_jitter(f, -np.ones(f.size), 1e9, 1e10, 1.2, 65e6)
    with pytest.raises(ValueError):
        bench.edge_jitter(f, np.ones(f.size), 0.0, 1e10, 1.2, 65e6)
    with pytest.raises(ValueError):
        bench.edge_jitter(f, np.ones(f.size), 1e9, 1e13, 1.2, 65e6)


def test_edge_slew_reads_the_ramp():
    t = np.arange(0, 4e-9, 1e-12)
    ramp = np.clip((t % 2e-9 - 0.5e-9) * 12e9, 0, 1.2)
    assert bench.edge_slew(t, ramp, ramp, 0.6, "rise") == pytest.approx(12e9, rel=1e-3)
    with pytest.raises(ValueError):
        bench.edge_slew(t, ramp, ramp, 2.0, "rise")


# ------------------------------------------------------------------------------
# DAC and filter readings
# ------------------------------------------------------------------------------

def test_dac_lsb_from_plus_and_minus_128():
    rows = [[0, 128, 0.63], [0, 384, 0.57], [42, 128, 0.656], [42, 384, 0.544]]
    assert bench.dac_lsb(rows, [0, 42]) == pytest.approx([0.06 / 256, 0.112 / 256])
    with pytest.raises(ValueError):
        bench.dac_lsb(rows, [0, 42, 127])
    with pytest.raises(ValueError):
        bench.dac_lsb([[0, 128, 0.57], [0, 384, 0.63]], [0])


def test_filter_geometry_from_the_netlist():
    parameters, units = bench.filter_parameters(bench.filter_geometry(os.path.join(CASES, "model_filter.spice")))
    assert units == 3
    assert parameters["r2_l"] == "91.3u" and parameters["r3_w"] == "1u"
    assert parameters["c2_l"] == "129.7u" and parameters["c1_wire"] == "20f"
    assert parameters["c3_w"] == "14.1u" and parameters["c3_wire"] == "30f"


def test_filter_without_r3_raises(tmp_path):
    text = open(os.path.join(CASES, "model_filter.spice")).read()
    netlist = tmp_path / "filter.spice"
    netlist.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xr3")))
    with pytest.raises(bench.BenchError):
        bench.filter_parameters(bench.filter_geometry(str(netlist)))


def test_coil_values_and_numbers():
    assert bench.coil_values(os.path.join(CASES, "model_filter.spice")) == pytest.approx((1e-9, 2.2))
    assert bench.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert bench.spice_number("10f") == pytest.approx(1e-14)
    with pytest.raises(bench.BenchError):
        bench.spice_number("ten")


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

def test_plant_is_written_and_reads_back(tmp_path):
    path = bench.write_plant(str(tmp_path / "plant.json"), plant_model.typical_plant())
    assert plant_model.load_plant(path)["kmod"] == pytest.approx(2.08e6)


def test_plant_with_a_missing_value_is_not_written(tmp_path):
    plant = plant_model.typical_plant()
    del plant["div_jitter_s2_hz"]
    with pytest.raises(KeyError):
        bench.write_plant(str(tmp_path / "plant.json"), plant)
    plant = plant_model.typical_plant()
    plant["pump"]["icp_full"] = float("nan")
    with pytest.raises(ValueError):
        bench.write_plant(str(tmp_path / "plant.json"), plant)
    assert not (tmp_path / "plant.json").exists()


def test_model_rows_print_numbers_and_note_text(capsys):
    bench.print_row("settle_us", "1710 to 1785 MHz", 12.82)
    bench.print_row("settle_us", "bands", "8, 1")
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["# settle_us 1710 to 1785 MHz", "settle_us = 12.82", "# settle_us bands: 8, 1"]
    with pytest.raises(bench.BenchError):
        bench.print_row("settle_us", "runs", [1, 2])


def test_bias_points_follow_the_cycle():
    t = np.arange(0, 3e-9, 1e-12)
    swing = 0.55 * np.sin(2 * np.pi * 3.5e9 * t)
    phases, v_p, v_n = bench.cycle_bias_points(t, 0.6 + swing, 0.6 - swing, 2.5e-9, 4)
    assert phases == pytest.approx([0, 0.25, 0.5, 0.75])
    assert v_p - v_n == pytest.approx([0, 1.1, 0, -1.1], abs=0.01)
    with pytest.raises(ValueError):
        bench.cycle_bias_points(t, 0.6 + swing, 0.6 - swing, 0.2e-9, 4)


# ------------------------------------------------------------------------------
# Code change charge
# ------------------------------------------------------------------------------
