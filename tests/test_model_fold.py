# ==============================================================================
# test_model_fold.py   folded MASH noise, device noise and the lead point
# ==============================================================================

import copy

import numpy as np
import pytest

import events
import noise
import plant
import time_rows

CARRIER = 1747.5e6
F_REF = 130e6


def kinked_plant(zero, up_gain=1.3, down_gain=0.7):
    """Typical plant whose full-current table bends at t_err = 0 and crosses zero at zero."""
    corner = plant.typical_plant()
    t_err = np.linspace(-1.5e-9, 1.5e-9, 61)
    icp = corner["pump"]["icp_full"]

    def bent(t):
        return icp * np.where(t > 0, up_gain * t, down_gain * t)

    corner["pump"]["charge_full"] = {"t_err": t_err.tolist(), "q": (bent(t_err) - bent(zero)).tolist()}
    return corner


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def test_phase_density_reads_white_noise_and_a_tone():
    random = np.random.default_rng(3)
    white = 1e-3 * random.standard_normal(1 << 17)
    f, density = noise.phase_density(white, F_REF)
    inside = (f > 1e6) & (f < 60e6)
    assert np.mean(density[inside]) == pytest.approx(2 * 1e-6 / F_REF, rel=0.03)

    # a 0.01 rad tone at 1 MHz holds 5e-5 rad^2 whatever its bin
    tone = 0.01 * np.sin(2 * np.pi * 1.0013e6 * np.arange(1 << 17) / F_REF)
    f, density = noise.phase_density(tone, F_REF)
    power = np.sum(density[(f > 0.9e6) & (f < 1.1e6)]) * (f[1] - f[0])
    assert power == pytest.approx(5e-5, rel=0.02)
    jitter = noise.band_jitter(f, density, 1e9)
    assert jitter == pytest.approx(np.sqrt(5e-5) / (2 * np.pi * 1e9), rel=0.02)


def test_phase_density_and_band_reject_short_or_garbled_input():
    with pytest.raises(ValueError):
        noise.phase_density(np.zeros(100), F_REF)
    with pytest.raises(ValueError):
        noise.phase_density(np.full(1 << 15, np.nan), F_REF)
    f = np.linspace(0, 20e6, 100)
    with pytest.raises(ValueError):
        noise.band_jitter(f, np.ones_like(f), 1e9)


# ------------------------------------------------------------------------------
# Folded MASH term
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def analytic_mash():
    return noise.jitter_by_source(plant.typical_plant(), CARRIER)["mash"]


def test_event_loop_with_linear_table_gives_the_analytic_term(analytic_mash):
    linear = noise.folded_mash_jitter(plant.typical_plant(), CARRIER, cycles=1 << 16, linear=True)
    assert linear == pytest.approx(analytic_mash, rel=0.10)


def test_kink_inside_the_swing_folds_and_outside_does_not(analytic_mash):
    inside = noise.folded_mash_jitter(kinked_plant(-50e-12), CARRIER, cycles=1 << 16)
    outside = noise.folded_mash_jitter(kinked_plant(-0.8e-9), CARRIER, cycles=1 << 16)
    assert inside > 2.5 * analytic_mash
    assert outside < 1.3 * analytic_mash


def test_folded_term_takes_the_place_of_the_linear_one():
    corner = plant.typical_plant()
    linear = noise.jitter_by_source(corner, CARRIER)
    folded = noise.jitter_by_source(corner, CARRIER, folded=1e-12)
    assert folded["mash_linear"] == linear["mash"]
    assert folded["mash_folded"] == 1e-12
    others = np.sqrt(linear["total"] ** 2 - linear["mash"] ** 2)
    assert folded["total"] == pytest.approx(np.hypot(others, 1e-12), rel=1e-3)
    with pytest.raises(ValueError):
        noise.jitter_by_source(corner, CARRIER, folded=float("nan"))


# ------------------------------------------------------------------------------
# Device noise sequences
# ------------------------------------------------------------------------------

def test_shaped_sequence_holds_its_density():
    random = np.random.default_rng(2)
    f = np.fft.rfftfreq(1 << 16, 1 / F_REF)
    target = 1e-20 * (1 + 1e6 / np.maximum(f, f[1]))
    sequence = noise.shaped_sequence(target, f, F_REF, random)
    f_read, density = noise.phase_density(sequence, F_REF, segment=1 << 12)
    for low, high in ((2e6, 4e6), (20e6, 40e6)):
        inside = (f_read > low) & (f_read < high)
        expected = np.mean(np.interp(f_read[inside], f, target))
        assert np.mean(density[inside]) == pytest.approx(expected, rel=0.1)


def test_event_loop_with_device_noise_gives_the_analytic_total():
    corner = plant.typical_plant()
    sequences = noise.device_sequences(corner, CARRIER, cycles=1 << 16)
    phase, _ = events.locked_phase(corner, CARRIER, 1 << 16, linear=True, noise=sequences)
    f, density = noise.phase_density(phase, F_REF)
    analytic = noise.jitter_by_source(corner, CARRIER)["total"]
    assert noise.band_jitter(f, density, CARRIER) == pytest.approx(analytic, rel=0.10)


def test_device_sequences_need_the_noise_keys():
    corner = plant.typical_plant()
    del corner["osc_noise"]
    with pytest.raises(KeyError):
        noise.device_sequences(corner, CARRIER, cycles=1 << 12)


# ------------------------------------------------------------------------------
# Tables at a vcp and the lead point
# ------------------------------------------------------------------------------

def vcp_plant():
    corner = plant.typical_plant()
    t_err = np.linspace(-1.5e-9, 0.6e-9, 22)
    tables = {}
    for current, icp in (("full", 100e-6), ("training", 12.5e-6)):
        tables[current] = [{"t_err": t_err.tolist(), "q": (icp * (t_err - zero)).tolist()}
                           for zero in (-0.9e-9, -0.7e-9, -0.4e-9)]
    corner["pump"]["charge_vcp"] = {"vcp": [0.35, 0.6, 0.85], **tables}
    return corner


def test_tables_blend_in_vcp_and_hold_outside():
    corner = vcp_plant()
    cases = ((0.35, -0.9e-9), (0.475, -0.8e-9), (0.725, -0.55e-9), (0.85, -0.4e-9), (0.2, -0.9e-9), (1.0, -0.4e-9))
    for vcp, zero in cases:
        model = events.Model(corner)
        model.set_vcp(vcp)
        assert events.loop_gain.lock_offset(*model.charge_full) == pytest.approx(zero, abs=1e-13)
        assert events.loop_gain.lock_offset(*model.charge_training) == pytest.approx(zero, abs=1e-13)
        assert model.charge(zero, events.ICP_NOMINAL_CODE) == pytest.approx(0.0, abs=1e-19)
        assert model.charge(zero + 0.1e-9, events.ICP_TRAINING_CODE) == pytest.approx(1.25e-15, rel=1e-6)


def test_lead_point_is_a_tenth_of_the_reference_period():
    # the detector's delay is trimmed to the reference, so neither vcp nor the tables move it
    model = events.Model(vcp_plant(), lead_shift=50e-12)
    for vcp in (0.35, 0.85, 0.6):
        model.set_vcp(vcp)
        assert model.lead_point == pytest.approx(-0.1 / F_REF + 50e-12, abs=1e-15)
    slow = vcp_plant()
    slow["f_ref"] = 100e6
    assert events.Model(slow).lead_point == pytest.approx(-1e-9, abs=1e-15)


def test_charge_vcp_tables_are_checked():
    corner = vcp_plant()
    corner["pump"]["charge_vcp"]["training"].pop()
    with pytest.raises(ValueError):
        plant.check_plant(corner)
    corner = vcp_plant()
    del corner["pump"]["charge_vcp"]["full"]
    with pytest.raises(KeyError):
        plant.check_plant(corner)


def test_loop_takes_the_tables_at_the_lock_vtune():
    corner = vcp_plant()
    loop = events.Loop(corner, CARRIER, trim=40)
    vtune = plant.lock_point(corner, 2 * CARRIER)[1]
    assert loop.model.vcp == pytest.approx(vtune)
    zero = np.interp(vtune, [0.35, 0.6, 0.85], [-0.9e-9, -0.7e-9, -0.4e-9])
    assert events.loop_gain.lock_offset(*loop.model.charge_full) == pytest.approx(zero, abs=1e-13)
    assert abs(zero + 0.7e-9) > 20e-12
    assert loop.model.lead_point == pytest.approx(-0.1 / F_REF, abs=1e-15)


@pytest.mark.parametrize("wait, lead, in_window", [
    (-0.759e-9, True, True), (-0.779e-9, False, True), (0.72e-9, True, True),
    (0.74e-9, True, False), (-2.26e-9, False, True), (-2.28e-9, False, False)])
@pytest.mark.parametrize("vcp", [0.6, 0.85])
def test_lead_and_window_sit_at_a_tenth_of_the_period(wait, lead, in_window, vcp):
    model = events.Model(vcp_plant())
    model.set_vcp(vcp)
    controls = events.Controls(pump_enable=False)
    state = events.PlantState(0.6)
    state.phase = state.division - wait * model.band_frequency(controls.band, 0.6)
    _, got_lead, got_window = events.plant_cycle(model, state, controls, (11, 0))
    assert state.t_err == pytest.approx(wait, abs=1e-14)
    assert (got_lead, got_window) == (lead, in_window)


# ------------------------------------------------------------------------------
# Training with the lead decision off the zero
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("away", [250e-12, -250e-12])
def test_trim_reaches_the_match_with_the_lead_off_the_zero(away):
    # the decision is placed 250 ps either side of the training zero at the calibration channel
    corner = plant.typical_plant()
    model = events.Model(corner)
    matched = model.matched_trim(2 * CARRIER)
    start = int(round((matched + 63.5) * 1.1 - 63.5))
    vcp = plant.lock_point(corner, 2 * CARRIER)[1]
    zero = events.loop_gain.lock_offset(*plant.charge_at(corner, "training", vcp))
    shift = zero + away + 0.1 / F_REF
    loop, _ = time_rows.train(corner, 1, start=start, lead_shift=shift)
    assert loop.model.lead_point == pytest.approx(zero + away, abs=1e-15)
    assert loop.trim_valid and not loop.trim_out_of_range
    assert abs(loop.model.mismatch(loop.calibration_trim, 2 * CARRIER)) < 0.02


# ------------------------------------------------------------------------------
# Spread that the table's reading leaves
# ------------------------------------------------------------------------------

def read_plant(dq=0.4e-15):
    corner = vcp_plant()
    for current in ("full", "training"):
        for table in corner["pump"]["charge_vcp"][current]:
            count = len(table["t_err"])
            table["reads"] = [2] * (count - 2) + [1, 1]
            table["dq"] = [dq] * (count - 2) + [0.0, 0.0]
    return corner


def test_perturbed_plant_moves_each_point_by_its_reading_difference():
    corner = read_plant()
    plant.check_plant(corner)
    moved = noise.perturbed_plant(corner, 3)
    random = np.random.default_rng(3)
    for current in ("full", "training"):
        for before, after in zip(corner["pump"]["charge_vcp"][current], moved["pump"]["charge_vcp"][current]):
            shift = np.array(after["q"]) - np.array(before["q"])
            assert shift == pytest.approx(np.array(before["dq"]) * random.standard_normal(len(shift)), abs=1e-24)
            assert shift[-2:] == pytest.approx([0.0, 0.0], abs=0)
    assert moved["pump"]["charge_vcp"]["full"][0]["q"] != noise.perturbed_plant(corner, 4)["pump"]["charge_vcp"][
        "full"][0]["q"]


def test_perturbed_plant_needs_the_reading_difference():
    with pytest.raises(KeyError):
        noise.perturbed_plant(vcp_plant(), 1)
    with pytest.raises(KeyError):
        noise.perturbed_plant(plant.typical_plant(), 1)
    corner = read_plant()
    corner["pump"]["charge_vcp"]["training"][1]["dq"].pop()
    with pytest.raises(ValueError):
        noise.perturbed_plant(corner, 1)


def test_reading_columns_are_checked():
    corner = read_plant()
    corner["pump"]["charge_vcp"]["full"][0]["dq"][-1] = 1e-16
    with pytest.raises(ValueError):
        plant.check_plant(corner)
    corner = read_plant()
    del corner["pump"]["charge_vcp"]["full"][2]["reads"]
    with pytest.raises(KeyError):
        plant.check_plant(corner)
    corner = read_plant()
    corner["pump"]["charge_vcp"]["training"][0]["reads"][0] = 0
    with pytest.raises(ValueError):
        plant.check_plant(corner)


def test_spread_of_an_exact_reading_is_the_figure_itself():
    corner = read_plant(dq=0.0)
    figure = noise.folded_mash_jitter(corner, CARRIER, cycles=1 << 15)
    spread = noise.folded_spread(corner, CARRIER, seeds=(1, 2), cycles=1 << 15)
    assert spread == pytest.approx([figure, figure], rel=1e-12, abs=0)
    moved = noise.folded_spread(read_plant(dq=2e-15), CARRIER, seeds=(1, 2), cycles=1 << 15)
    assert abs(moved[0] / figure - 1) > 1e-3 and abs(moved[0] / moved[1] - 1) > 1e-3
