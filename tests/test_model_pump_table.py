# ==============================================================================
# test_model_pump_table.py  icp register table and benched pump codes
# ==============================================================================

import os
import re
import sys

import numpy as np
import pytest

import events
import frequency
import loop_gain
import noise
import plant
import time_rows

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_bench as bench  # noqa: E402


# ------------------------------------------------------------------------------
# Register table
# ------------------------------------------------------------------------------

def test_reset_table_is_code_4_at_every_band():
    assert loop_gain.ICP_TABLE == (4,) * 16
    assert loop_gain.table_codes() == [0, 4]


def test_table_decodes_three_bits_a_band_from_band_0():
    low = 5 | (2 << 3) | (7 << 21)
    high = 1 | (6 << 21)
    table = loop_gain.register_table((low, high))
    assert table[:3] == (5, 2, 0) and table[7] == 7
    assert table[8] == 1 and table[15] == 6
    assert loop_gain.table_codes(table) == [0, 1, 2, 5, 6, 7]


@pytest.mark.parametrize("words", [(0x924924,), (0x924924, 1 << 24), (0x924924, -1), (0x924924, "0x924924"),
                                   (0x924924, True)])
def test_garbled_register_words_raise(words):
    with pytest.raises(ValueError):
        loop_gain.register_table(words)


def test_reset_matches_the_rtl():
    registers = open(os.path.join(ROOT, "rtl", "erdm_registers.sv")).read()
    reset = re.search(r"ICP_RESET\s*=\s*24'h([0-9a-fA-F]+)", registers)
    assert reset, "no ICP_RESET in the register block"
    assert "icp_table         <= {ICP_RESET, ICP_RESET}" in registers
    assert loop_gain.ICP_REGISTER_RESET == (int(reset.group(1), 16),) * 2

    sequencer = open(os.path.join(ROOT, "rtl", "erdm_sequencer.sv")).read()
    assert f"icp           <= 3'd{loop_gain.FULL_CODE};" in sequencer
    assert (f"icp           <= pattern_time ? 3'd{loop_gain.TRAINING_CODE} : icp_table[3*band +: 3];"
            in sequencer)


# ------------------------------------------------------------------------------
# Benched codes only
# ------------------------------------------------------------------------------

def linear_plant(full, training):
    corner = plant.typical_plant()
    t_err = np.linspace(-1.5e-9, 1.5e-9, 31)
    corner["pump"]["charge_full"] = {"t_err": t_err.tolist(), "q": (full * (t_err - 50e-12)).tolist()}
    corner["pump"]["charge_training"] = {"t_err": t_err.tolist(), "q": (training * (t_err + 50e-12)).tolist()}
    return corner


def test_code_current_reads_each_code_own_table():
    corner = linear_plant(100e-6, 11e-6)
    assert loop_gain.code_current(corner, 4) == pytest.approx(100e-6, rel=1e-9)
    assert loop_gain.code_current(corner, 0) == pytest.approx(11e-6, rel=1e-9)
    for code in (1, 2, 3, 5, 6, 7, 8):
        with pytest.raises(ValueError):
            loop_gain.code_current(corner, code)


def test_channel_loop_takes_the_table_code():
    corner = linear_plant(100e-6, 11e-6)
    assert loop_gain.channel_loop(corner, 1747.5e6)["loop"]["icp"] == pytest.approx(100e-6, rel=1e-9)
    assert loop_gain.channel_loop(corner, 1747.5e6, 0)["loop"]["icp"] == pytest.approx(11e-6, rel=1e-9)
    table = list(loop_gain.ICP_TABLE)
    table[plant.search_band(corner, 2 * 1747.5e6)] = 0
    assert loop_gain.channel_loop(corner, 1747.5e6, table=table)["code"] == 0
    table[plant.search_band(corner, 2 * 1747.5e6)] = 5
    with pytest.raises(ValueError):
        loop_gain.channel_loop(corner, 1747.5e6, table=table)


def test_halved_pump_halves_the_loop_gain_at_every_band_end():
    corner = linear_plant(100e-6, 11e-6)
    halved = linear_plant(50e-6, 5.5e-6)
    full = frequency.frequency_rows(corner)["loop_gain_factor"]
    half = frequency.frequency_rows(halved)["loop_gain_factor"]
    assert [label for label, _ in full] == [label for label, _ in half]
    assert [value for _, value in half] == pytest.approx([value / 2 for _, value in full], rel=1e-9)


def test_event_loop_charge_refuses_an_unbenched_code():
    model = events.Model(plant.typical_plant())
    assert model.charge(1e-9, 4) > 0 > model.charge(-1e-9, 4)
    assert model.charge(1e-9, 0) == pytest.approx(model.charge(1e-9, 4) * 12.5 / 101.7, rel=0.01)
    with pytest.raises(ValueError):
        model.charge(1e-9, 5)
    with pytest.raises(ValueError):
        events.Loop(plant.typical_plant(), 1747.5e6, icp_table=[4] * 15 + [5])
    with pytest.raises(ValueError):
        events.Loop(plant.typical_plant(), 1747.5e6, icp_table=[4] * 15)


def test_pump_noise_only_at_the_benched_code():
    corner = plant.typical_plant()
    f = np.array([1e4, 1e6])
    assert noise.pump_density(corner, f, 4) == pytest.approx(4e-24 * (1 + 1e5 / f), rel=1e-6)
    with pytest.raises(ValueError):
        noise.pump_density(corner, f, 5)


def test_bench_pump_codes_follow_the_table():
    assert bench.pump_codes() == [0, 4]
    with pytest.raises(bench.BenchError):
        bench.pump_codes([4] * 15 + [5])
