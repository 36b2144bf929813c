# ==============================================================================
# test_model_time.py   event-driven loop, trim, band search and GMSK
# ==============================================================================

import copy
import json
import math
import os
import re

import numpy as np
import pytest

import events
import gmsk
import mash
import plant
import time_rows

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CARRIER = 1747.5e6


# ------------------------------------------------------------------------------
# Plants
# ------------------------------------------------------------------------------

def ideal_dac_plant(gain=1.0):
    """Typical plant whose DAC matches the varactor exactly at CARRIER.

    The pole is pushed far out, so only the datapath's delay is left.
    """
    corner = plant.typical_plant()
    model = events.Model(corner)
    lsb = gain * 8 * model.step_hz / model.kmod_at(2 * CARRIER)
    corner["dac"]["lsb_v"] = [lsb] * len(corner["dac"]["trim"])
    corner["dac"]["pole_hz"] = 1e15
    return corner


def linear_plant(lowest=3.0e9, step=33.6e6, gain=100e6):
    """Sixteen straight bands, all inside the datapath's range of N."""
    corner = plant.typical_plant()
    vtune = np.round(np.arange(0.3, 0.901, 0.1), 3)
    corner["bands"] = [{"band": code, "vtune": vtune.tolist(),
                        "f_osc": (lowest + code * step + gain * (vtune - 0.6)).tolist()}
                       for code in range(16)]
    return corner


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

def filter_euler(c1, r2, c2, r3, c3, state, charge, period, steps=20000):
    matrix = events.filter_matrix(c1, r2, c2, r3, c3)
    x = np.array(state, dtype=float) + np.array([charge / c1, 0.0, 0.0])
    dt = period / steps
    integral = np.zeros(3)
    for _ in range(steps):
        derivative = matrix @ x
        integral += dt * (x + 0.5 * dt * derivative)
        x = x + dt * derivative
    return x, integral


def test_filter_step_matches_euler():
    values = (5.2e-12, 11.9e3, 101e-12, 42e3, 0.52e-12)
    period = 1 / 130e6
    phi, psi = events.filter_step(*values, period)
    state = np.array([0.71, 0.62, 0.55])
    charge = 40e-15

    x0 = state + np.array([charge / values[0], 0.0, 0.0])
    closed = phi @ x0
    integral = psi @ x0
    euler, euler_integral = filter_euler(*values, state, charge, period)
    assert np.allclose(closed, euler, rtol=0, atol=2e-6)
    assert np.allclose(integral, euler_integral, rtol=1e-4)

    # the charge stays on the three capacitors
    c1, _, c2, _, c3 = values
    weights = np.array([c1, c2, c3])
    assert weights @ closed == pytest.approx(weights @ x0, rel=1e-9)

    # a long run of steps ends at the common voltage
    x = x0.copy()
    for _ in range(5000):
        x = phi @ x
    assert np.allclose(x, weights @ x0 / weights.sum(), atol=1e-9)


# ------------------------------------------------------------------------------
# Plant step
# ------------------------------------------------------------------------------

def test_divider_edge_lies_at_the_sum_of_moduli():
    corner = plant.typical_plant()
    model = events.Model(corner)
    state = events.PlantState(0.6)
    controls = events.Controls(band=7, pump_enable=False, preset=True)
    frequency = model.band_frequency(7, 0.6)

    # 26 and 28 alternate: each edge lies where the phase reaches the sum
    total = 0.0
    edges = []
    moduli = iter([10, 12] * 200)
    for cycle in range(300):
        found, _, _ = events.plant_cycle(model, state, controls,
                                         lambda t: (16 + next(moduli), 0))
        edges += found
    sums = np.cumsum([27] + [26, 28] * 200)[:len(edges)]
    assert np.allclose(np.array(edges) * frequency, sums, atol=1e-6)
    assert len(edges) > 250


def test_held_modulus_and_restart():
    # pump held at the preset, so the edge walks by a known step a cycle
    model = events.Model(plant.typical_plant())
    state = events.PlantState(0.6)
    controls = events.Controls(band=7, pump_enable=False, preset=True, restart=True)
    frequency = model.band_frequency(7, 0.6)
    events.plant_cycle(model, state, controls, (11, 0))
    assert state.t_err is None and not state.in_window

    controls.restart = False
    errors = []
    for cycle in range(6):
        events.plant_cycle(model, state, controls, (11, 0))
        errors.append(state.t_err)
    walk = 27 / frequency - model.period
    assert errors[0] is None
    assert np.allclose(np.array(errors[1:]), walk * np.arange(1, 6), rtol=0, atol=1e-15)
    assert state.lead == (walk > 0) and state.in_window


def test_pump_compliance_and_table():
    model = events.Model(plant.typical_plant())
    charge = model.charge(1e-9, events.ICP_NOMINAL_CODE)
    assert charge > 0
    assert model.compliance(charge, 0.6) == charge
    assert model.compliance(charge, model.vdd) == 0.0
    assert model.compliance(-charge, 0.0) == 0.0
    assert 0 < model.compliance(charge, 1.05) < charge

    # zeros of net charge at the tables' offsets, and an eighth of the gain in training
    assert model.charge(-735e-12, events.ICP_NOMINAL_CODE) < 0 < model.charge(-715e-12, events.ICP_NOMINAL_CODE)
    assert model.charge(-663e-12, events.ICP_TRAINING_CODE) < 0 < model.charge(-643e-12, events.ICP_TRAINING_CODE)
    ratio = (events.loop_gain.pump_current(*model.charge_training)
             / events.loop_gain.pump_current(*model.charge_full))
    assert ratio == pytest.approx(12.5 / 101.7, rel=1e-3)

    # a divider late by more than a period gives one full period of current
    assert model.charge(30e-9, events.ICP_NOMINAL_CODE) == pytest.approx(101.7e-6 / 130e6)


# ------------------------------------------------------------------------------
# Two-point modulation
# ------------------------------------------------------------------------------

def word_step(corner, two_point=True, cycles=600, word=1092):
    loop = time_rows.locked_loop(corner, CARRIER, divider="exact", trim=42,
                                 dac_delay=mash.MODULUS_LATENCY)
    loop.highpass = two_point
    before = loop.run(50, record=True)
    loop.burst_words = np.full(cycles // 30 + 10, word)
    loop.burst_count = 0
    after = loop.run(cycles, record=True)
    data = events.records(before + after)
    _, frequency = time_rows.cycle_frequency(before + after)
    deviation = data["t_err"] - np.mean(data["t_err"][:50])
    return deviation[50:], frequency[49:] - np.mean(frequency[:49])


def test_ideal_two_point_tracks_a_step():
    two_point, _ = word_step(ideal_dac_plant(), True)
    low_pass, _ = word_step(ideal_dac_plant(), False)
    peak_two_point = np.max(np.abs(two_point))
    peak_low_pass = np.max(np.abs(low_pass))
    assert peak_two_point < 0.2e-12
    assert peak_low_pass > 3e-12
    assert peak_two_point < 0.02 * peak_low_pass


def test_doubled_highpass_gain_overshoots():
    step_hz = 1092 * 130e6 / 2**20
    doubled, frequency = word_step(ideal_dac_plant(gain=2.0), True)
    low_pass, _ = word_step(ideal_dac_plant(), False)

    # the first cycles carry twice the step, and the error mirrors low-pass
    jump = frequency[np.argmax(np.abs(frequency) > 0.5 * step_hz) + 1]
    assert jump == pytest.approx(2 * step_hz, rel=0.1)
    assert np.mean(frequency[-50:]) == pytest.approx(step_hz, rel=0.05)
    peak = np.argmax(np.abs(low_pass))
    assert doubled[peak] == pytest.approx(-low_pass[peak], rel=0.1)


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fraction", [-0.4, 0.0, 0.4])
def test_band_search_within_half_a_step(fraction):
    step = 33.6e6
    corner = linear_plant(step=step)
    model = events.Model(corner)
    for band in range(16):
        centre = model.band_frequency(band, 0.6)
        target = centre + fraction * step
        loop = events.Loop(corner, target / 2, trim=42)
        loop.run(events.BIAS_CYCLES + 4 * (events.SEARCH_CYCLES + 2) + 4,
                 until=lambda item: item.sequence == "RELEASE")
        chosen = loop.controls.band
        assert loop.sequence == "RELEASE"
        distance = model.band_frequency(chosen, 0.6) - target
        assert abs(distance) <= step / 2, (band, fraction, chosen, distance)


# ------------------------------------------------------------------------------
# Gain trim
# ------------------------------------------------------------------------------

TEST_WINDOW = 4 * events.TRIM_WINDOW


def trimmed(start, trim_sign=1, seed=2):
    loop, cycles = time_rows.train(plant.typical_plant(), seed, start=start,
                                   window=TEST_WINDOW, trim_sign=trim_sign)
    return loop, cycles


@pytest.fixture(scope="module")
def matched():
    return events.Model(plant.typical_plant()).matched_trim(2 * CARRIER)


@pytest.mark.parametrize("percent", [10, -10])
def test_trim_converges_from_ten_percent(matched, percent):
    start = int(round((matched + 63.5) * (1 + percent / 100) - 63.5))
    loop, cycles = trimmed(start)
    assert not loop.trim_out_of_range
    assert loop.trim_valid and loop.sequence == "READY"
    assert abs(loop.model.mismatch(loop.calibration_trim, 2 * CARRIER)) < 0.02
    assert abs(loop.calibration_trim - start) >= 6


def test_training_keeps_its_last_block_mean(matched):
    loop, _ = trimmed(int(round(matched)) - 12)
    assert len(loop.block_codes) == events.TRIM_SETTLE_BLOCK
    assert loop.calibration_trim == events.block_mean(loop.block_codes)
    assert loop.controls.trim == loop.calibration_trim


@pytest.mark.parametrize("codes, mean", [([46, 47] * 4, 47), ([47, 46] * 4, 47), ([40] * 8, 40),
                                         ([44, 45, 45, 45, 45, 45, 45, 45], 45),
                                         ([46, 45, 45, 45, 45, 45, 45, 45], 45),
                                         ([50, 49, 49, 49, 48, 48, 48, 48], 49)])
def test_block_mean_rounds_halves_up(codes, mean):
    assert events.block_mean(codes) == mean


def test_block_mean_of_no_code_fails():
    with pytest.raises(ValueError):
        events.block_mean([])


def test_inverted_trim_sign_walks_away(matched):
    start = int(round((matched + 63.5) * 1.1 - 63.5))
    loop, _ = trimmed(start, trim_sign=-1)
    assert loop.trim_out_of_range
    assert loop.trim == events.TRIM_CODES - 1
    assert not loop.highpass


def test_trim_outside_the_mash_swing_raises():
    # a training zero at 1.2 ns takes the phase out of the lock window
    corner = plant.typical_plant()
    t_err = np.linspace(-1.5e-9, 1.5e-9, 31)
    corner["pump"]["charge_training"] = {"t_err": t_err.tolist(),
                                         "q": (12.5e-6 * (t_err - 1.2e-9)).tolist()}
    with pytest.raises(RuntimeError):
        time_rows.train(corner, 1, window=TEST_WINDOW)


def test_trim_notes_carry_the_trained_code(monkeypatch):
    # each start code leaves another offset, so a note that printed a carried
    # channel's code or the wrong start's code would show
    corner = plant.typical_plant()
    model = events.Model(corner)
    matched = model.matched_trim(2 * CARRIER)
    codes = {start: int(round(matched)) + offset for start, offset in zip(time_rows.TRIM_STARTS, (-2, 1, 0))}

    def fake_trained(_plant, start):
        return None, codes[start], 1000, 1 / 130e6

    monkeypatch.setattr(time_rows, "trained", fake_trained)
    monkeypatch.setattr(time_rows.concurrent.futures, "ProcessPoolExecutor",
                        time_rows.concurrent.futures.ThreadPoolExecutor)
    notes = dict(time_rows.trim_rows(corner))
    for start, code in codes.items():
        note = notes[f"start {start}"]
        assert note.startswith(f"trim {code} in ")
        assert f"{100 * model.mismatch(code, 2 * CARRIER):+.2f} % at 1747.5 MHz" in note


def test_unfinished_training_fails_the_row(monkeypatch):
    def endless(*_args, **_options):
        raise RuntimeError("trim still running after 1200000 cycles")

    monkeypatch.setattr(time_rows, "train", endless)
    monkeypatch.setattr(time_rows.concurrent.futures, "ProcessPoolExecutor",
                        time_rows.concurrent.futures.ThreadPoolExecutor)
    rows = time_rows.trim_rows(plant.typical_plant())
    worst = [value for label, value in rows if label.endswith("worst of start codes")]
    assert worst and all(math.isnan(value) for value in worst)
    assert dict(rows)["start 0"] == "trim still running after 1200000 cycles"


def test_channel_trim_follows_the_cube():
    loop = events.Loop(plant.typical_plant(), CARRIER, trim=52)
    loop.write_channel(1785e6)
    n_cal = 2 * CARRIER / 130e6
    n = 2 * 1785e6 / 130e6
    assert loop.trim == round((52 + 63.5) * (n_cal / n) ** 3 - 63.5) == 45
    assert not loop.trim_out_of_range


# ------------------------------------------------------------------------------
# GMSK
# ------------------------------------------------------------------------------

def test_pulse_groups_sum_to_peak():
    table = gmsk.pulse_table()
    assert table.size == 64
    sums = table.reshape(gmsk.SPAN_BITS, gmsk.SAMPLES_PER_BIT).sum(axis=0)
    assert np.all(sums == 1092)
    assert np.array_equal(table, table[::-1])
    assert table.max() < 2**11 and table.min() >= 0

    # all ones give the peak word on every sample once the span is full
    words = gmsk.shaped_words([1] * 8)
    assert np.all(words[3 * 16:8 * 16] == 1092)


def test_include_file_is_current():
    with open(os.path.join(ROOT, "rtl", "gmsk_pulse.svh")) as handle:
        text = handle.read()
    assert text == gmsk.header_text()
    assert text.startswith("// Generated file")
    values = [int(sign + digits) for sign, digits in re.findall(r"([- ])12'sd(\d+)", text)]
    assert values[::-1] == gmsk.pulse_table().tolist()


def test_ideal_phase_turns_a_quarter_per_bit():
    bits = [1] * 20
    bit_time = 480 / 130e6
    phase = gmsk.ideal_phase(bits, np.array([6, 7]) * bit_time)
    assert phase[1] - phase[0] == pytest.approx(math.pi / 2, rel=1e-6)
    alternating = gmsk.ideal_phase([1, 0] * 10, np.arange(4, 16) * bit_time)
    assert np.ptp(alternating) < math.pi / 2


def test_rms_phase_error_removes_offset_and_slope():
    times = np.linspace(0, 500e-6, 5001)
    ideal = np.sin(2e4 * times)
    phase = ideal + 0.3 + 200 * times + math.radians(2) * np.sin(2 * math.pi * 1e5 * times)
    error = gmsk.rms_phase_error_deg(times, phase, ideal)
    assert error == pytest.approx(2 / math.sqrt(2), rel=0.01)
    with pytest.raises(ValueError):
        gmsk.rms_phase_error_deg(times[:-1], phase, ideal)


# ------------------------------------------------------------------------------
# Spur reading
# ------------------------------------------------------------------------------

def test_phase_spectrum_reads_a_tone():
    f_ref = 130e6
    cycles = np.arange(1 << 14)
    beta = 0.02
    tone = beta * np.sin(2 * np.pi * 400e3 * cycles / f_ref)
    frequency, level = time_rows.phase_spectrum(tone, f_ref)
    offset, worst = time_rows.largest_spur(frequency, level)
    assert offset == pytest.approx(400e3, abs=2 * f_ref / cycles.size)
    assert worst == pytest.approx(20 * math.log10(beta / 2), abs=0.1)


@pytest.mark.parametrize("order", [(1, 0.5), (0.5, 1)])
def test_largest_spur_takes_the_larger_tone(order):
    f_ref = 130e6
    cycles = np.arange(1 << 14)
    first, second = order
    phase = 0.01 * (first * np.sin(2 * np.pi * 200e3 * cycles / f_ref)
                    + second * np.sin(2 * np.pi * 600e3 * cycles / f_ref))
    frequency, level = time_rows.phase_spectrum(phase, f_ref)
    offset, _ = time_rows.largest_spur(frequency, level)
    expected = 200e3 if first > second else 600e3
    assert offset == pytest.approx(expected, abs=2 * f_ref / cycles.size)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_garbled_plant_raises(tmp_path):
    corner = plant.typical_plant()

    missing = copy.deepcopy(corner)
    del missing["pump"]["charge_training"]
    with pytest.raises(KeyError):
        events.Model(missing)

    garbled = copy.deepcopy(corner)
    garbled["filter"]["c2"] = float("nan")
    with pytest.raises(ValueError):
        events.Model(garbled)

    path = tmp_path / "plant.json"
    path.write_text(json.dumps(corner)[:-40])
    with pytest.raises(ValueError):
        plant.load_plant(str(path))


def test_settle_time_raises_without_settling(monkeypatch):
    monkeypatch.setattr(time_rows, "SETTLE_CYCLES", 200)
    with pytest.raises(time_rows.NotSettled):
        time_rows.settle_time(plant.typical_plant(), 1710e6, 1785e6)


def test_settle_rows_without_settling_give_notes_not_figures(monkeypatch):
    # a jump that has not settled leaves its row with no figure to judge
    monkeypatch.setattr(time_rows, "SETTLE_CYCLES", 200)
    rows = time_rows.settle_rows(plant.typical_plant())
    assert [label for label, _ in rows[:2]] == ["1710 to 1785 MHz", "1785 to 1710 MHz"]
    assert all(isinstance(value, str) and value.startswith("not settled") for _, value in rows[:2])


def test_settle_rows_of_a_settling_loop_are_figures():
    rows = dict(time_rows.settle_rows(plant.typical_plant()))
    up, down = rows["1710 to 1785 MHz"], rows["1785 to 1710 MHz"]
    assert isinstance(up, float) and isinstance(down, float)
    assert 1 < up < 100 and 1 < down < 100


# ------------------------------------------------------------------------------
# Step responses
# ------------------------------------------------------------------------------

def test_phase_step_response_starts_at_the_step():
    record = time_rows.phase_step_response(plant.typical_plant(), step_s=0.5e-9, cycles=300)
    after = record["time"] >= 0
    assert record["t_err_less_mash"][after][0] == pytest.approx(-0.5e-9, abs=25e-12)
    assert abs(np.mean(record["t_err_less_mash"][after][-32:])) < 25e-12
    reversed_step = time_rows.phase_step_response(plant.typical_plant(), step_s=-0.5e-9, cycles=4)
    assert reversed_step["t_err_less_mash"][reversed_step["time"] >= 0][0] > 0.45e-9


def test_frequency_step_moves_vtune_by_the_gain():
    # A straight charge line keeps the MASH from folding into low-frequency
    # wander, which would move the final mean by about a millivolt.
    corner = plant.typical_plant()
    t_err = np.linspace(-1.5e-9, 1.5e-9, 31)
    corner["pump"]["charge_full"] = {"t_err": t_err.tolist(),
                                     "q": (101.7e-6 * (t_err - 160e-12)).tolist()}
    record = time_rows.frequency_step_response(corner, words=3226, cycles=390)
    band, vtune = plant.lock_point(corner, 2 * CARRIER)
    expected = 3226 * 130e6 / 2**20 / plant.kvco_at(corner, band, vtune)
    assert np.mean(record["vtune"][-32:]) == pytest.approx(expected, rel=0.05)


def test_band_search_counts_edges_to_the_falling_reference_edge():
    # The fast plant of the model bench in the clean-clone run of commit
    # 958b6f4. At 1747.5 MHz band 6 runs 0.96 divider cycles ahead of the
    # search target over the 128 counted cycles, so its 129th edge falls just
    # after the last compared reference edge. Band 6 cannot reach the channel.
    with open(os.path.join(ROOT, "tests", "cases", "plant_fast_band_edge.json")) as handle:
        corner = json.load(handle)
    loop = events.lock(corner, 1747.5e6, trim=42)
    assert loop.controls.band == 5
    assert 0.35 <= loop.state.v[2] <= 0.85
