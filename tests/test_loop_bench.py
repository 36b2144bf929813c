# ==============================================================================
# test_loop_bench.py   helpers of the closed-loop bench
# ==============================================================================

import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import loop  # noqa: E402


# ------------------------------------------------------------------------------
# Channel word and trim
# ------------------------------------------------------------------------------

def test_channel_word_splits_n():
    assert loop.channel_word(27.0) == (27, 0)
    assert loop.channel_word(26.5) == (26, 2 ** 19)
    assert loop.channel_word(27 - 0.1 / 2 ** 20) == (27, 0)


def test_matched_trim_known_line():
    # LSB of 0.3, 0.5 and 0.8 mV at trims 0, 42, 127 is close to a line; a
    # varactor of 2.087 MHz/V needs 0.475 mV a code for 992 Hz.
    lsb = {0: 0.3e-3, 42: 0.5e-3, 127: 0.8e-3}
    trim, target = loop.matched_trim(lsb, 2.087e6)
    assert target == pytest.approx(8 * 130e6 / 2 ** 20 / 2.087e6)
    assert 35 <= trim <= 45
    stronger, _ = loop.matched_trim(lsb, 1.5e6)
    assert stronger > trim


def test_matched_trim_out_of_range():
    lsb = {0: 0.3e-3, 42: 0.5e-3, 127: 0.8e-3}
    with pytest.raises(loop.BenchError):
        loop.matched_trim(lsb, 0.5e6)
    with pytest.raises(loop.BenchError):
        loop.matched_trim(lsb, 20e6)


# ------------------------------------------------------------------------------
# Averaging and step response
# ------------------------------------------------------------------------------

def test_averaged_removes_ripple():
    t = np.arange(0, 2e-6, 10e-12)
    ripple = 0.6 + 0.01 * np.sin(2 * np.pi * 130e6 * t)
    grid, mean = loop.averaged(t, ripple, loop.T_REF)
    middle = (grid > 0.1e-6) & (grid < 1.9e-6)
    assert np.max(np.abs(mean[middle] - 0.6)) < 1e-4


STEP_END = 1.4e-6


def test_step_response_against_reference():
    t = np.arange(0, STEP_END, 50e-12)
    drift = 0.6 - 0.002 * t / STEP_END
    step = np.where(t > loop.T_STEP, 1e-3, 0.0)
    run, reference, grid = loop.step_response({"t": t, "vtune": drift + step}, {"t": t, "vtune": drift}, STEP_END)
    late = slice(len(run) // 2, None)
    assert np.max(np.abs(run - reference)[late]) == pytest.approx(1e-3, rel=0.02)
    assert grid[0] == pytest.approx(loop.T_STEP)
    assert STEP_END - 9 * loop.T_REF < grid[-1] < STEP_END - 7 * loop.T_REF
    down, reference, _ = loop.step_response({"t": t, "vtune": drift - step}, {"t": t, "vtune": drift}, STEP_END)
    assert np.min((down - reference)[late]) == pytest.approx(-1e-3, rel=0.02)


# ------------------------------------------------------------------------------
# Step runs' window
# ------------------------------------------------------------------------------

def test_window_peak_inside_the_window():
    grid = np.linspace(0.1e-6, 1.4e-6, 400)
    overshoot = -1.6e-3 * (1 - np.exp(-(grid - 0.1e-6) / 0.2e-6)) - 0.3e-3 * np.sin(np.pi * (grid - 0.1e-6) / 1.3e-6)
    time, value = loop.window_peak(grid, overshoot, "low-pass step")
    assert value == pytest.approx(overshoot.min())
    assert value < 0
    assert 0.1e-6 < time < 1.4e-6

    # a larger rise and fall later wins over the first
    trace = 30e-6 * np.exp(-((grid - 0.4e-6) / 0.1e-6) ** 2) - 40e-6 * np.exp(-((grid - 1.0e-6) / 0.1e-6) ** 2)
    time, value = loop.window_peak(grid, trace, "two-point difference")
    assert time == pytest.approx(1.0e-6, abs=5e-9)
    assert value == pytest.approx(-40e-6, rel=0.01)
    time, value = loop.window_peak(grid, -trace, "two-point difference")
    assert value == pytest.approx(40e-6, rel=0.01)


def test_window_peak_at_the_last_point_fails():
    grid = np.linspace(0.1e-6, 0.8e-6, 200)
    rising = 1.6e-3 * (1 - np.exp(-(grid - 0.1e-6) / 0.5e-6))
    with pytest.raises(loop.BenchError):
        loop.window_peak(grid, rising, "low-pass step")
    with pytest.raises(loop.BenchError):
        loop.window_peak(grid, -rising, "low-pass step")


def test_window_peak_garbled_fails():
    grid = np.linspace(0.1e-6, 0.8e-6, 200)
    trace = np.sin(grid * 1e7)
    trace[50] = np.nan
    with pytest.raises(loop.BenchError):
        loop.window_peak(grid, trace, "low-pass step")
    with pytest.raises(loop.BenchError):
        loop.window_peak(grid[:-1], np.sin(grid * 1e7), "low-pass step")
    with pytest.raises(loop.BenchError):
        loop.window_peak(grid[:1], np.zeros(1), "low-pass step")


def test_settled_from_a_decaying_ring():
    # 10 at index 0, ringing down by e every 20 samples: below 5 % (0.5) for good after 20 ln 20 = 59.9
    index = np.arange(300)
    ring = 10 * np.exp(-index / 20) * np.cos(2 * np.pi * index / 40)
    settled = loop.settled_from(ring, 0.05)
    assert 40 <= settled <= 61
    assert np.all(np.abs(ring[settled:]) < 0.5)
    assert np.abs(ring[settled - 1]) >= 0.5
    # a late lobe above the share moves the point past it
    late = ring.copy()
    late[200] = -0.6
    assert loop.settled_from(late, 0.05) == 201
    with pytest.raises(loop.BenchError):
        loop.settled_from(np.zeros(10), 0.05)
    with pytest.raises(loop.BenchError):
        loop.settled_from(np.array([1.0, np.nan]), 0.05)


def test_lowest_gain_of_a_known_curve():
    # Kvco = 100 MHz/V - 400 MHz/V^2 (v - 0.6)^2: 91 at 0.45, 64 at 0.9, the lowest of 0.35 to 0.9
    fit = {"k1": 100e6, "k2": 0.0, "k3": -400e6 / 3}
    gain, vtune = loop.lowest_gain(fit, 0.6)
    assert gain == pytest.approx(0.64, abs=1e-3)
    assert vtune == pytest.approx(0.9)
    gain, vtune = loop.lowest_gain(fit, 0.45)
    assert gain == pytest.approx(0.64 / 0.91, abs=1e-3)

    # a tilt puts the lowest gain at the other end
    gain, vtune = loop.lowest_gain(dict(fit, k2=40e6), 0.6)
    assert vtune == pytest.approx(0.35)
    with pytest.raises(loop.BenchError):
        loop.lowest_gain({"k1": 10e6, "k2": 0.0, "k3": -400e6 / 3}, 0.6)


def bench_plant(corner):
    """A plant of the loop bench's form from a model bench plant: band 8 only, three charge points."""
    import json
    root = os.path.dirname(os.path.abspath(__file__))
    plant = json.load(open(os.path.join(root, "cases", f"plant_{corner}.json")))
    band = plant["bands"][loop.PRESET_BAND]
    coefficients = np.polyfit(np.array(band["vtune"]) - 0.6, band["f_osc"], 3)
    vtune = np.round(np.arange(0.3, 0.9 + 1e-9, 0.1), 2)
    curve = np.polyval(coefficients, vtune - 0.6)
    plant["bands"] = [{"band": index, "vtune": vtune.tolist(),
                       "f_osc": (curve + (index - loop.PRESET_BAND) * loop.NOMINAL_BAND_STEP).tolist()}
                      for index in range(16)]
    table = plant["pump"]["charge_full"]
    points = np.array([-400e-12, 0.0, 400e-12])
    charges = np.interp(points, table["t_err"], table["q"])
    plant["pump"]["charge_full"] = {"t_err": (points - 750e-12).tolist(), "q": charges.tolist()}
    plant["pump"]["charge_training"] = {"t_err": (points - 750e-12).tolist(), "q": (charges / 8).tolist()}
    fit = {"k3": coefficients[0], "k2": coefficients[1], "k1": coefficients[2], "f0": coefficients[3]}
    return plant, fit


def test_step_window_from_the_model():
    import events
    import time_rows

    plant, fit = bench_plant("typ")
    carrier = fit["f0"] / 2
    trim = time_rows.matched_code(events.Model(plant))
    window = loop.step_window(plant, carrier, trim, 1.0)
    assert 0.5e-6 < window["peak_own"] < 1.0e-6
    assert window["peak_low"] == pytest.approx(window["peak_own"])
    assert window["end"] >= window["peak_low"] + loop.PEAK_MARGIN - 1e-12
    assert window["end"] >= window["settled"] - 1e-12
    assert window["fraction"] < loop.TIMING_SHARE
    assert window["end"] / loop.T_REF == pytest.approx(round(window["end"] / loop.T_REF), abs=1e-6)

    # at half the loop gain the low-pass step peaks later, so the window is longer
    slower = loop.step_window(plant, carrier, trim, 0.5)
    assert slower["peak_low"] > 1.3 * window["peak_low"]
    assert slower["end"] > window["end"]
    assert slower["peak_own"] == pytest.approx(window["peak_own"])


def test_scaled_pump_and_ideal_dac_leave_the_plant_alone():
    plant, fit = bench_plant("typ")
    before = str(plant)
    scaled = loop.scaled_pump(plant, 0.5)
    assert scaled["pump"]["charge_full"]["q"][0] == pytest.approx(0.5 * plant["pump"]["charge_full"]["q"][0])
    assert scaled["pump"]["icp_full"] == pytest.approx(0.5 * plant["pump"]["icp_full"])
    ideal = loop.ideal_dac(plant, fit["f0"] / 2)
    assert len(set(ideal["dac"]["lsb_v"])) == 1
    assert str(plant) == before


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

def test_lock_point_centres_the_mash_phase():
    # time errors of a loop locked at -750 ps with a MASH swing; the phase is
    # counted from an edge 300 ps off its mean, which must not move the figure
    rng = np.random.default_rng(3)
    swing = rng.uniform(-565e-12, 565e-12, 200)
    swing -= swing[-32:].mean()
    errors = -750e-12 + swing
    assert loop.lock_point(errors, swing + 300e-12) == pytest.approx(-750e-12, abs=1e-15)
    assert loop.lock_point(errors, swing - 300e-12) == pytest.approx(-750e-12, abs=1e-15)

    # counted from the edge, the level would read -1050 ps
    assert np.mean((errors - (swing + 300e-12))[-32:]) == pytest.approx(-1050e-12)
    assert loop.lock_point(-1500e-12 + swing, swing) == pytest.approx(-1500e-12, abs=1e-15)
    assert loop.lock_point(750e-12 + swing, swing) == pytest.approx(750e-12, abs=1e-15)

    # only the last 32 cycles count
    early = np.concatenate([np.full(100, 5e-9), errors[100:]])
    assert loop.lock_point(early, swing) == pytest.approx(-750e-12, abs=1e-15)


def test_lock_point_refuses_short_or_garbled_records():
    with pytest.raises(loop.BenchError):
        loop.lock_point(np.zeros(31), np.zeros(31))
    with pytest.raises(loop.BenchError):
        loop.lock_point(np.zeros(40), np.zeros(39))
    errors = np.zeros(40)
    errors[-1] = np.nan
    with pytest.raises(loop.BenchError):
        loop.lock_point(errors, np.zeros(40))


# ------------------------------------------------------------------------------
# DAC delay
# ------------------------------------------------------------------------------

def test_dac_delay_from_pole():
    # the modulus moves six edges after a code at dac_delay 0
    assert loop.dac_delay_for(20e-9) == 3
    assert loop.dac_delay_for(0.0) == 6
    assert loop.dac_delay_for(3 * loop.T_REF) == 3
    assert loop.dac_delay_for(5.4 * loop.T_REF) == 1
    with pytest.raises(loop.BenchError):
        loop.dac_delay_for(8 * loop.T_REF)


# ------------------------------------------------------------------------------
# Run lengths from the model
# ------------------------------------------------------------------------------

def test_settled_cycles_of_an_exponential_tail():
    # 100 ps decaying with 50 cycles: two 32-cycle means drift by 100 ps * a * exp(-(c - 64) / 50),
    # with a = (1 - e^(-32/50))^2 / (32 (1 - e^(-1/50))), so within 5 ps from c = 161.7 on, and the grid of eight from 128 gives 168
    errors = 100e-12 * np.exp(-np.arange(400) / 50.0)
    cycles, drift = loop.settled_cycles(errors, first=128, budget=5e-12)
    assert cycles == 168
    assert 4.3e-12 < drift <= 5e-12


def test_settled_cycles_skips_a_passing_dip():
    # flat, then a 40 ps step at cycle 160: flat records ahead of it do not count as settled
    errors = np.where(np.arange(420) < 160, 0.0, 40e-12)
    cycles, drift = loop.settled_cycles(errors, first=128, budget=5e-12)
    assert cycles == 224
    assert drift == 0.0


def test_settled_cycles_never_settling():
    errors = 1e-12 * np.arange(300)
    cycles, drift = loop.settled_cycles(errors, first=128)
    assert cycles is None
    assert abs(drift - 32e-12) < 1e-15


def test_settled_cycles_garbled():
    errors = np.full(300, np.nan)
    with pytest.raises(ValueError):
        loop.settled_cycles(errors, first=128)


# ------------------------------------------------------------------------------
# Zero of net charge
# ------------------------------------------------------------------------------

def test_charge_zero_between_bracketing_points():
    # 100 uA below zero and 50 uA above it: the zero lies at +40 ps, not where one line through all three puts it
    errors = np.array([-400e-12, 30e-12, 400e-12])
    charges = np.array([-44e-15, -0.5e-15, 18.0e-15])
    assert abs(loop.charge_zero(errors, charges) - 40e-12) < 0.5e-12


def test_charge_zero_sign():
    # charge rising through zero at -60 ps: a swapped sign would give +60
    errors = np.array([-300e-12, 0.0, 300e-12])
    charges = 100e-6 * (errors + 60e-12)
    assert abs(loop.charge_zero(errors, charges) + 60e-12) < 1e-15


def test_charge_zero_refuses_bad_points():
    errors = np.array([-300e-12, 0.0, 300e-12])
    with pytest.raises(loop.BenchError):
        loop.charge_zero(errors, np.array([5e-15, 10e-15, 20e-15]))       # no zero inside
    with pytest.raises(loop.BenchError):
        loop.charge_zero(errors, np.array([-5e-15, 10e-15, 8e-15]))       # falls
    with pytest.raises(loop.BenchError):
        loop.charge_zero(errors[::-1], np.array([-5e-15, 1e-15, 8e-15]))  # errors out of order


# ------------------------------------------------------------------------------
# Build-up lift of vtune
# ------------------------------------------------------------------------------

def lifted_trace(lift, r3, c3, end=14e-9, ripple=0.03):
    """vtune lifted at t = 0 and leaking through R3 into a vcp held at 0.6 V, with tank ripple."""
    t = np.arange(0.0, end, 1e-12)
    vtune = 0.6 + lift * np.exp(-t / (r3 * c3)) + ripple * np.sin(2 * np.pi * 3.5e9 * t)
    vtune[0] = 0.6
    return t, vtune, np.full(t.size, 0.6)


@pytest.mark.parametrize("lift", [0.054, 0.02, -0.03])
def test_build_up_lift_adds_back_the_leak(lift):
    filter_values = {"r3": 42e3, "c3": 0.8e-12}
    t, vtune, vcp = lifted_trace(lift, **filter_values)
    assert loop.build_up_lift(t, vtune, vcp, filter_values) == pytest.approx(lift, abs=0.5e-3)

    # the same trace read with half the capacitance overstates the leak
    halved = loop.build_up_lift(t, vtune, vcp, {"r3": 42e3, "c3": 0.4e-12})
    assert abs(halved - lift) > 0.2 * abs(lift)


def test_build_up_lift_garbled_trace():
    t, vtune, vcp = lifted_trace(0.05, 42e3, 0.8e-12)
    vtune[5000] = np.nan
    with pytest.raises(ValueError):
        loop.build_up_lift(t, vtune, vcp, {"r3": 42e3, "c3": 0.8e-12})


# ------------------------------------------------------------------------------
# Build-up run reading
# ------------------------------------------------------------------------------

def fake_build_up(end, frequency=3.5e9, vtune=0.6):
    """A run_deck stand-in that writes a tank sine and a flat vtune up to end."""
    def run(setup, name, text):
        folder = os.path.join(setup["dir"], name)
        os.makedirs(folder, exist_ok=True)
        t = np.arange(0.0, end, 2e-12)
        columns = np.zeros((t.size, 6))
        columns[:, 0::2] = t[:, None]
        columns[:, 1] = np.sin(2 * np.pi * frequency * t)
        columns[:, 3], columns[:, 5] = vtune, vtune
        np.savetxt(os.path.join(folder, "build_up.txt"), columns)
        return folder, 1.0, 1.0
    return run


def build_up_setup(tmp_path):
    return {"dir": str(tmp_path), "vdd": 1.2, "caps": loop.STEP_CAPS["full"], "header": "h", "netlist": "n"}


def test_build_up_reads_its_window(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "deck_head", lambda *arguments, **options: "")
    monkeypatch.setattr(loop, "run_deck", fake_build_up(30e-9, 3.48e9, 0.61))
    frequency, vtune, _, _ = loop.build_up_bench(build_up_setup(tmp_path), 0.6, (10e-9, 28e-9))
    assert frequency == pytest.approx(3.48e9, rel=1e-4)
    assert vtune == pytest.approx(0.61, abs=1e-6)


def test_build_up_cut_short_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "deck_head", lambda *arguments, **options: "")
    monkeypatch.setattr(loop, "run_deck", fake_build_up(20e-9))
    with pytest.raises(loop.BenchError):
        loop.build_up_bench(build_up_setup(tmp_path), 0.6, (10e-9, 28e-9))


# ------------------------------------------------------------------------------
# Plain decks filled through .param lines
# ------------------------------------------------------------------------------

def test_bits_of_a_setting_least_significant_first():
    assert loop.bits("trim", 52, 7) == {"trim_b0": 0, "trim_b1": 0, "trim_b2": 1, "trim_b3": 0,
                                        "trim_b4": 1, "trim_b5": 1, "trim_b6": 0}
    assert loop.bits("band", 8, 4) == {"band_b0": 0, "band_b1": 0, "band_b2": 0, "band_b3": 1}
    with pytest.raises(loop.BenchError):
        loop.bits("icp", 8, 3)
    with pytest.raises(loop.BenchError):
        loop.bits("icp", -1, 3)


def test_parameter_lines_write_numbers_that_ngspice_reads_back():
    text = loop.parameter_lines({"n": np.int64(3), "f0": np.float64(3486599784.706173), "t": 1.2e-9})
    assert text.splitlines() == [".param n=3", ".param f0=3486599784.706173", ".param t=1.2e-09"]
    for bad in ("1.2", True, float("nan"), None):
        with pytest.raises(loop.BenchError):
            loop.parameter_lines({"x": bad})


def test_plain_decks_hold_every_parameter_that_loop_fills():
    # every .param that the settling and cycle decks read is filled, and no other
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    read = set()
    for name in ("loop_front.sp", "loop_logic.sp", "loop_settle.sp", "loop_cycle.sp"):
        text = open(os.path.join(root, "benches", name)).read()
        body = "\n".join(line.split(";")[0] for line in text.splitlines() if not line.startswith("*"))
        for expression in re.findall(r"\{([^}]*)\}", body) + re.findall(r"^\.if \((.*)\)", body, re.M):
            # names, not the unit suffixes of numbers such as 100p
            read |= set(re.findall(r"(?<![0-9.a-z_])[a-z_][a-z_0-9]*", expression))
    read -= {"vddv"}
    plan = {"trim": 52, "icp_code": 4, "switch_at": 1e-6, "phase0": 36.8, "varactor": 4.7e-13,
            "biases": {"xcp.vcas": 0.83, "xcp.pcas": 0.26}, "ends": {"settle": 2e-6, "cycle": 1e-6},
            "ref_delay": 1e-9, "squarer_bias": (np.array([0.0, 0.5]), np.array([0.6, 0.62])),
            "enable_at": 1e-8, "restart_at": 6e-9, "vlock": 0.6, "lift": 0.05, "cycle_end": 8e-8,
            "cycle_prefix_end": 1.5e-8}
    fit = {"f0": 3.49e9, "k1": 1e8, "k2": 1.6e7, "k3": -1.4e8, "kmod": 2.1e6}
    setup = {"dir": "/tmp", "vdd": 1.2, "caps": loop.STEP_CAPS["full"], "header": "h", "netlist": os.devnull}
    for deck in (loop.settling_deck(setup, fit, dict(plan, ends={"settle": 2e-6}), "settle"),
                 loop.cycle_deck(setup, plan, True), loop.cycle_deck(setup, plan, False)):
        filled = set(re.findall(r"^\.param (\w+)=", deck, re.M)) - {"vddv"}
        assert filled == read - ({"t_cap", "step_at", "t_release", "f0", "k1", "k2", "k3", "kmod", "fhp",
                                  "phase0", "cvar"} if "cycle run" in deck else
                                 {"band_b0", "band_b1", "band_b2", "band_b3", "enable_at", "restart_at",
                                  "vtune0", "vlock", "squarer_bias", "prefix", "t_step"})


def test_trend_rms_removes_a_quadratic_and_keeps_the_rest():
    index = np.arange(64)
    ripple = 2e-12 * np.where(index % 2, 1.0, -1.0)
    values = np.concatenate([np.full(10, 1.0), 5e-12 + 3e-13 * index - 2e-15 * index ** 2 + ripple])
    assert loop.trend_rms(values) == pytest.approx(2e-12, rel=0.01)
    assert loop.trend_rms(2 * values) == pytest.approx(4e-12, rel=0.01)
    assert loop.trend_rms(values[-40:], 40) == pytest.approx(2e-12, rel=0.02)


def test_trend_rms_refuses_short_or_garbled_records():
    with pytest.raises(loop.BenchError):
        loop.trend_rms(np.zeros(63))
    values = np.zeros(64)
    values[-1] = np.nan
    with pytest.raises(loop.BenchError):
        loop.trend_rms(values)
