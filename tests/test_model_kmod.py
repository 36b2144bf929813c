# ==============================================================================
# test_model_kmod.py   Kmod across the channel and the trim's mismatch
# ==============================================================================

import json
import math
import os
import sys

import numpy as np
import pytest

import events
import noise
import plant
import time_rows

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_bench as bench  # noqa: E402


def cube_table(exponent=3.0, scale=2.0e6):
    """Kmod table of a power law through scale at 3.5 GHz."""
    carriers = [1710e6, 1723e6, 1747.5e6, 1773.4e6, 1785e6]
    f_osc = [2 * carrier for carrier in carriers]
    return {"carrier": carriers, "f_osc": f_osc,
            "kmod": [scale * (f / 3.5e9) ** exponent for f in f_osc],
            "band": [5, 6, 7, 9, 10], "vtune": [0.68, 0.6, 0.75, 0.6, 0.51]}


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def test_power_law_is_exact_between_and_beyond_the_points():
    xs, ys = [1.0, 2.0, 4.0], [3.0, 24.0, 96.0]
    assert plant.power_interp(1.5, xs, ys) == pytest.approx(3 * 1.5 ** 3)
    assert plant.power_interp(3.0, xs, ys) == pytest.approx(24 * 1.5 ** 2)
    assert plant.power_interp(0.5, xs, ys) == pytest.approx(3 * 0.5 ** 3)
    assert plant.power_interp(8.0, xs, ys) == pytest.approx(96 * 2 ** 2)
    with pytest.raises(ValueError):
        plant.power_interp(1.0, [1.0], [3.0])
    with pytest.raises(ValueError):
        plant.power_interp(1.0, [1.0, 2.0], [3.0])


def test_table_kmod_follows_its_points_not_the_cube():
    corner = plant.typical_plant()
    corner["kmod"] = cube_table(exponent=1.0)
    assert plant.kmod_at(corner, 3.5e9) == pytest.approx(2.0e6, rel=1e-9)
    assert plant.kmod_at(corner, 3.57e9) == pytest.approx(2.0e6 * 1.02, rel=1e-9)
    assert plant.kmod_at(corner, 3.42e9) == pytest.approx(2.0e6 * 3.42 / 3.5, rel=1e-9)


def test_single_kmod_scales_by_the_cube_from_band_8():
    corner = plant.typical_plant()
    preset = float(plant.band_frequency(corner, 8, 0.6))
    assert plant.kmod_at(corner, preset) == pytest.approx(2.08e6, rel=1e-12)
    assert plant.kmod_at(corner, 1.1 * preset) == pytest.approx(2.08e6 * 1.331, rel=1e-9)


@pytest.mark.parametrize("table", [cube_table(), {"kmod": 2.08e6}])
def test_event_model_kmod_matches_the_plant(table):
    corner = plant.typical_plant()
    corner["kmod"] = table["kmod"] if "f_osc" not in table else table
    model = events.Model(corner)
    for f_osc in (3.3e9, 3.42e9, 3.449e9, 3.5e9, 3.57e9, 3.7e9):
        assert model.kmod_at(f_osc) == pytest.approx(plant.kmod_at(corner, f_osc), rel=1e-12)


def test_noise_takes_kmod_at_the_channel():
    corner = plant.typical_plant()
    corner["kmod"] = cube_table(exponent=0.0)
    low = noise.jitter_by_source(corner, 1747.5e6)["dac"]
    corner["kmod"] = cube_table(exponent=0.0, scale=4.0e6)
    assert noise.jitter_by_source(corner, 1747.5e6)["dac"] == pytest.approx(2 * low, rel=1e-9)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def broken(change):
    corner = plant.typical_plant()
    corner["kmod"] = cube_table()
    change(corner["kmod"])
    return corner


@pytest.mark.parametrize("change, error", [
    (lambda table: table.pop("f_osc"), KeyError),
    (lambda table: table.pop("band"), KeyError),
    (lambda table: table["kmod"].pop(), ValueError),
    (lambda table: table["f_osc"].reverse(), ValueError),
    (lambda table: table["kmod"].__setitem__(2, -1.0), ValueError),
    (lambda table: table["kmod"].__setitem__(2, float("nan")), ValueError),
    (lambda table: table["band"].__setitem__(0, 16), ValueError),
    (lambda table: table["band"].__setitem__(0, 5.0), ValueError),
])
def test_garbled_kmod_table_raises(change, error):
    with pytest.raises(error):
        plant.check_plant(broken(change))


def test_kmod_table_reads_back(tmp_path):
    corner = plant.typical_plant()
    corner["kmod"] = cube_table()
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(corner))
    assert plant.load_plant(str(path))["kmod"]["band"] == [5, 6, 7, 9, 10]
    with pytest.raises(ValueError):
        plant.check_plant(dict(corner, kmod="2.08e6"))


# ------------------------------------------------------------------------------
# Channels and bench points
# ------------------------------------------------------------------------------

def test_kmod_channels_hold_the_ends_and_one_band_in():
    corner = plant.typical_plant()
    carriers = plant.kmod_channels(corner)
    assert len(carriers) == 5 and carriers == sorted(carriers)
    assert carriers[0] == 1710e6 and carriers[2] == 1747.5e6 and carriers[-1] == 1785e6
    bands = [plant.search_band(corner, 2 * carrier) for carrier in carriers]
    assert bands[1] == bands[0] + 1 and bands[3] == bands[4] - 1
    for carrier in carriers[1], carriers[3]:
        assert (carrier - plant.RASTER_FIRST) / plant.RASTER_STEP == pytest.approx(
            round((carrier - plant.RASTER_FIRST) / plant.RASTER_STEP), abs=1e-6)


def test_kmod_deck_points_at_each_lock_point():
    corner = plant.typical_plant()
    channels, lines = bench.kmod_points(corner, 0.55, 1.2)
    assert [carrier for carrier, _, _ in channels] == plant.kmod_channels(corner)
    values = dict(line.split(" = ") for line in (entry.replace(".csparam ", "") for entry in lines.splitlines()))
    assert len(values) == 7 * 2 * len(channels)
    assert float(values["stop0"]) == bench.KMOD_SLEW_STOP
    assert all(float(values[f"stop{point}"]) == bench.KMOD_STOP for point in range(1, 2 * len(channels)))
    for index, (carrier, band, vtune) in enumerate(channels):
        assert plant.lock_point(corner, 2 * carrier) == (band, pytest.approx(vtune))
        for side, vmod in enumerate((0.45, 0.65)):
            point = 2 * index + side
            code = sum(1 << bit for bit in range(4) if float(values[f"bit{bit}at{point}"]) == 1.2)
            assert code == band
            assert all(float(values[f"bit{bit}at{point}"]) in (0.0, 1.2) for bit in range(4))
            assert float(values[f"vtune{point}"]) == pytest.approx(vtune, abs=1e-6)
            assert float(values[f"vmod{point}"]) == pytest.approx(vmod, abs=1e-9)


def write_point(path, frequency, vdd=1.2):
    """A point file as model_kmod.sp writes it: tank, divider stages and clk_div."""
    t = np.arange(0.0, bench.KMOD_SLEW_STOP, 2e-12)
    tank = 0.4 * np.sin(2 * np.pi * frequency * t)
    stage = 0.2 * np.sin(2 * np.pi * frequency / 4 * t)
    clock = vdd / 2 * (1 + np.sin(2 * np.pi * 0.5e9 * t))
    columns = [tank, -tank, stage, -stage, 4 * stage, clock, clock]
    with open(path, "w") as handle:
        for row in zip(t, *columns):
            handle.write(" ".join(f"{row[0]:.6e} {value:.6e}" for value in row[1:]) + "\n")


def test_kmod_figures_read_each_channel_from_its_own_run(tmp_path):
    channels = [(1710e6, 3, 0.5), (1785e6, 12, 0.7)]
    frequencies = [(3.40e9, 3.41e9), (3.56e9, 3.58e9)]
    folders = []
    for index, pair in enumerate(frequencies):
        folder = tmp_path / f"kmod{index}"
        folder.mkdir()
        for side, frequency in enumerate(pair):
            write_point(folder / f"point{2 * index + side}.txt", frequency)
        folders.append(str(folder))
    table, slews = bench.kmod_figures(folders, channels, 0.55, 1.2)
    span = 2 * bench.KMOD_SPAN
    assert table["kmod"] == pytest.approx([10e6 / span, 20e6 / span], rel=0.02)
    assert table["band"] == [3, 12] and table["vtune"] == [0.5, 0.7]
    assert set(slews) == {"converter", "buffer"}
    # the folders must match the channels, in their order
    with pytest.raises(OSError):
        bench.kmod_figures(folders[::-1], channels, 0.55, 1.2)
    with pytest.raises(bench.BenchError):
        bench.kmod_figures(folders[:1], channels, 0.55, 1.2)
    # a falling gain is no modulation varactor
    write_point(os.path.join(folders[1], "point3.txt"), 3.55e9)
    with pytest.raises(bench.BenchError):
        bench.kmod_figures(folders, channels, 0.55, 1.2)
    os.remove(os.path.join(folders[1], "point3.txt"))
    with pytest.raises(OSError):
        bench.kmod_figures(folders, channels, 0.55, 1.2)


# ------------------------------------------------------------------------------
# Trim across the band
# ------------------------------------------------------------------------------

def test_scaled_code_follows_the_cube_and_rounds_halves_up():
    assert time_rows.scaled_code(52, 1747.5e6, 1785e6) == round((52 + 63.5) * (1747.5 / 1785) ** 3 - 63.5) == 45
    assert time_rows.scaled_code(45, 1785e6, 1747.5e6) > 45
    assert time_rows.scaled_code(0, 1.0, 1.0) == 0
    # (10 + 63.5) r^3 just above and just below 10.5 + 63.5
    assert time_rows.scaled_code(10, (74.001 / 73.5) ** (1 / 3), 1.0) == 11
    assert time_rows.scaled_code(10, (73.999 / 73.5) ** (1 / 3), 1.0) == 10


def test_worse_in_either_order_and_with_nan():
    assert time_rows.worse(1.2, 0.4) == time_rows.worse(0.4, 1.2) == 1.2
    assert math.isnan(time_rows.worse(math.nan, 0.4))
    assert math.isnan(time_rows.worse(0.4, math.nan))


def test_training_channels_stay_in_the_band():
    corner = plant.typical_plant()
    picked = plant.band_channels(corner)
    for carrier in plant.kmod_channels(corner):
        band = plant.search_band(corner, 2 * carrier)
        channels = time_rows.training_channels(corner, carrier)
        assert picked[band][0] in channels and picked[band][1] in channels and carrier in channels
        assert all(plant.search_band(corner, 2 * channel) == band for channel in channels)
        assert (time_rows.CALIBRATION in channels) == (plant.search_band(corner, 2 * time_rows.CALIBRATION) == band)


def test_carried_mismatch_shows_kmod_off_the_cube():
    # Kmod rising as f^1 rather than f^3: a trim scaled up the band by the
    # cube rule is short by the f ratio squared, within two roundings of a code
    corner = plant.typical_plant()
    corner["kmod"] = cube_table(exponent=1.0)
    model = events.Model(corner)
    up = time_rows.carried_mismatch(model, 0.0, 1747.5e6, 1785e6)[1]
    down = time_rows.carried_mismatch(model, 0.0, 1785e6, 1747.5e6)[1]
    ratio = 1785 / 1747.5
    assert up == pytest.approx(ratio ** -2 - 1, abs=0.01)
    assert down == pytest.approx(ratio ** 2 - 1, abs=0.01)
    assert up < -0.03 and down > 0.03

    # with the cube law the scaled code is off by its rounding only
    corner["kmod"] = cube_table(exponent=3.0)
    model = events.Model(corner)
    for offset in (-1.4, 0.0, 1.7):
        code, mismatch = time_rows.carried_mismatch(model, offset, 1747.5e6, 1785e6)
        matched = model.matched_trim(2 * 1785e6)
        assert abs(code - (matched + offset)) <= 1.51
    code, mismatch = time_rows.carried_mismatch(model, 200.0, 1747.5e6, 1785e6)
    assert math.isnan(mismatch)


def test_trim_rows_judge_every_kmod_channel(monkeypatch):
    # training replaced by a loop that ends at fixed codes, one a start code
    corner = plant.typical_plant()
    codes = {0: 50, 42: 52, 127: 56}

    class Trained:
        trim_out_of_range = False

        def __init__(self, code):
            self.calibration_trim = code
            self.model = events.Model(corner)

    monkeypatch.setattr(time_rows, "train", lambda plant_in, seed, start: (Trained(codes[start]), 1000))
    rows = time_rows.trim_rows(corner)
    figures = [(label, value) for label, value in rows if not isinstance(value, str)]
    assert [label.split(" MHz")[0] for label, _ in figures] == [f"{c / 1e6:g}" for c in plant.kmod_channels(corner)]
    model = events.Model(corner)
    calibration = [value for label, value in figures if label.startswith("1747.5")][0]
    assert calibration >= 100 * abs(model.mismatch(56, 2 * 1747.5e6)) - 0.005
    assert [label for label, _ in rows if label.startswith("start")] == ["start 0", "start 42", "start 127"]

    monkeypatch.setattr(time_rows, "train", lambda plant_in, seed, start: (
        type("Lost", (), {"trim_out_of_range": start == 127, "calibration_trim": 52,
                          "model": events.Model(corner)})(), 1000))
    rows = time_rows.trim_rows(corner)
    assert all(math.isnan(value) for _, value in rows if not isinstance(value, str))


def test_trim_rows_train_from_three_start_codes():
    assert time_rows.TRIM_STARTS == (0, 42, 127)
    assert np.all(np.diff(time_rows.TRIM_STARTS) > 0)
