# ==============================================================================
# test_logic_bench.py  measurements of the logic bench
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "verif"))
import gmsk          # noqa: E402
import logic_bench   # noqa: E402

F_REF = 130e6


# ------------------------------------------------------------------------------
# Carrier phase
# ------------------------------------------------------------------------------

def test_carrier_phase_is_half_the_excess():
    # 0.1 oscillator cycle ahead of N each reference cycle is 0.05 carrier cycles
    n = 27.25
    phases = n * np.arange(5) + 0.1 * np.arange(5)
    phase = logic_bench.carrier_phase(phases, n)
    assert phase == pytest.approx(math.pi * 0.1 * np.arange(5))


def test_carrier_phase_counts_from_start_cycle():
    n = 27.0
    phases = n * (10 + np.arange(4))
    assert logic_bench.carrier_phase(phases, n, start_cycle=10) == pytest.approx(np.zeros(4))


@pytest.mark.parametrize("phases, n", [([1.0, 2.0], 27.0), ([1.0, math.nan, 3.0], 27.0),
                                       ([1.0, 2.0, 3.0], 0.0), ([[1.0, 2.0, 3.0]], 27.0)])
def test_carrier_phase_rejects_garbled_input(phases, n):
    with pytest.raises(ValueError):
        logic_bench.carrier_phase(phases, n)


# ------------------------------------------------------------------------------
# Burst phase error
# ------------------------------------------------------------------------------

BITS = [1, 0, 0, 1, 1, 1, 0, 1]


def test_burst_error_finds_the_delay():
    # an exact trajectory 40 cycles late gives no error at that delay only
    times = np.arange(1, 6000) / F_REF
    delay = 40 / F_REF
    phase = gmsk.ideal_phase(BITS, times - delay)
    candidates = [c / F_REF for c in (0, 20, 40, 60)]
    error, found = logic_bench.burst_phase_error_deg(times, phase, BITS, candidates)
    assert found == pytest.approx(delay)
    assert error < 1e-9
    error, found = logic_bench.burst_phase_error_deg(times, phase, BITS, candidates[::-1])
    assert found == pytest.approx(delay)


def test_burst_error_known_ripple():
    # a 2 degree sine on the phase reads as 2 / sqrt(2) rms
    times = np.arange(1, 9601) / F_REF
    ripple = math.radians(2.0) * np.sin(2 * math.pi * 1e6 * times)
    phase = gmsk.ideal_phase(BITS, times) + ripple
    error, found = logic_bench.burst_phase_error_deg(times, phase, BITS, [0.0])
    assert error == pytest.approx(2.0 / math.sqrt(2), rel=0.02)


def test_fitted_burst_error_coarse_then_fine():
    times = np.arange(1, 6000) / F_REF
    phase = gmsk.ideal_phase(BITS, times - 47 / F_REF)
    error, found = logic_bench.fitted_burst_error_deg(times, phase, BITS)
    assert round(found * F_REF) == 47
    assert error < 1e-6


def test_burst_error_rejects_missing_input():
    times = np.arange(1, 100) / F_REF
    with pytest.raises(ValueError):
        logic_bench.burst_phase_error_deg(times, np.zeros(99), [], [0.0])
    with pytest.raises(ValueError):
        logic_bench.burst_phase_error_deg(times, np.zeros(99), BITS, [])
    with pytest.raises(ValueError):
        logic_bench.burst_phase_error_deg(times, np.zeros(98), BITS, [0.0])


# ------------------------------------------------------------------------------
# Edge count, worst value and trim scaling
# ------------------------------------------------------------------------------

def test_edges_between_is_open_closed():
    edges = [10, 20, 30, 40]
    assert logic_bench.edges_between(edges, 10, 30) == 2
    assert logic_bench.edges_between(edges, 9, 40) == 4
    assert logic_bench.edges_between(edges, 40, 50) == 0


@pytest.mark.parametrize("edges, start, stop", [([10, 5], 0, 20), ([1, math.inf], 0, 2), ([1, 2], 5, 1)])
def test_edges_between_rejects_garbled_input(edges, start, stop):
    with pytest.raises(ValueError):
        logic_bench.edges_between(edges, start, stop)


def test_worst_deviation_either_order():
    assert logic_bench.worst_deviation([0.2, -0.5]) == -0.5
    assert logic_bench.worst_deviation([-0.5, 0.2]) == -0.5
    assert logic_bench.worst_deviation([100.4, 99.0], centre=100.0) == 99.0
    assert logic_bench.worst_deviation([99.0, 100.4], centre=100.0) == 99.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan], ["x"]])
def test_worst_deviation_rejects_garbled_input(values):
    with pytest.raises((ValueError, TypeError)):
        logic_bench.worst_deviation(values)


def test_scaled_trim_known_answer():
    # (42 + 63.5) (27 / 26.3)^3 - 63.5 = 50.6, and the other way 33.2
    assert logic_bench.scaled_trim(42, 27.0, 26.3) == 51
    assert logic_bench.scaled_trim(42, 26.3, 27.0) == 34
    assert logic_bench.scaled_trim(42, 27.0, 27.0) == 42
    assert logic_bench.scaled_trim(127, 27.5, 26.3) is None
    with pytest.raises(ValueError):
        logic_bench.scaled_trim(128, 27.0, 27.0)


def test_channel_register_packs_integer_and_fraction():
    # 1755 MHz is N = 27 exactly and 1747.5 MHz is 26.884615...
    assert logic_bench.channel_register(1755e6) == 27 << 20
    value = logic_bench.channel_register(1747.5e6)
    assert value >> 20 == 26
    assert (value & 0xFFFFF) / 2 ** 20 == pytest.approx(0.884615, abs=1e-6)


def test_bench_plant_scales_kmod_and_pump():
    plant = logic_bench.bench_plant(kmod_scale=1.1, pump_scale=0.7)
    base = logic_bench.bench_plant()
    assert plant["kmod"] == pytest.approx(1.1 * base["kmod"])
    assert plant["pump"]["icp_training"] == pytest.approx(0.7 * base["pump"]["icp_training"])
    assert plant["pump"]["charge_full"]["q"][0] == pytest.approx(0.7 * base["pump"]["charge_full"]["q"][0])


# ------------------------------------------------------------------------------
# Calibration ring
# ------------------------------------------------------------------------------

RING = {"corner": "typ", "source": "unit test", "code": [0, 31], "period_ps": [4000.0, 10200.0]}


def test_ring_period_is_linear_between_codes():
    ring = logic_bench.check_ring(RING)
    assert logic_bench.ring_period_ps(ring, 0) == pytest.approx(4000.0)
    assert logic_bench.ring_period_ps(ring, 31) == pytest.approx(10200.0)
    assert logic_bench.ring_period_ps(ring, 10) == pytest.approx(6000.0)
    with pytest.raises(ValueError):
        logic_bench.ring_period_ps(ring, 32)
    with pytest.raises(ValueError):
        logic_bench.ring_period_ps(ring, 2.5)


def test_ideal_lead_code_known_answer():
    # 7692.3 ps lies (7692.3 - 4000) / 200 = 18.46 codes up the line
    ring = logic_bench.check_ring(RING)
    assert logic_bench.ideal_lead_code(ring) == pytest.approx(18.4615, abs=1e-3)
    # past the kink at code 16: 16 + 692.3 / 6000 * 15 = 17.73
    kinked = logic_bench.check_ring({**RING, "code": [0, 16, 31], "period_ps": [4000, 7000, 13000]})
    assert logic_bench.ideal_lead_code(kinked) == pytest.approx(17.731, abs=1e-3)


def test_ideal_lead_code_outside_the_table_fails():
    ring = logic_bench.check_ring(RING)
    with pytest.raises(ValueError):
        logic_bench.ideal_lead_code(ring, period_ps=3000.0)
    with pytest.raises(ValueError):
        logic_bench.ideal_lead_code(ring, period_ps=11000.0)


@pytest.mark.parametrize("change", [
    {"source": None}, {"code": [0, 30]}, {"code": [31, 0]}, {"code": [0, 16.0, 31]},
    {"code": [False, 31]}, {"code": [0, 31], "period_ps": [10200.0, 4000.0]},
    {"period_ps": [4000.0, math.nan]}, {"period_ps": [4000.0]}, {"code": [0], "period_ps": [4000.0]},
])
def test_ring_table_rejects_garbled_input(change):
    ring = {**RING, **change}
    if ring.get("source") is None:
        del ring["source"]
    if len(ring["code"]) == 3:
        ring["period_ps"] = [4000.0, 7000.0, 10200.0]
    with pytest.raises(ValueError):
        logic_bench.check_ring(ring)


def test_ring_file_must_be_json(tmp_path):
    path = tmp_path / "lead_ring_typ.json"
    path.write_text('{"corner": "typ", "code": [0, 31')
    with pytest.raises(ValueError):
        logic_bench.load_ring(path)


def test_ring_case_files_order_the_corners():
    # a slower ring reaches the reference period at a lower code
    ideal = {}
    for corner in ("typ", "slow", "fast"):
        ring = logic_bench.load_ring(logic_bench.ring_file(corner))
        assert ring["corner"] == corner
        ideal[corner] = logic_bench.ideal_lead_code(ring)
    assert 0 < ideal["slow"] < ideal["typ"] < ideal["fast"] < logic_bench.LEAD_CODES - 1
