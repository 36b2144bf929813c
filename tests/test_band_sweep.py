# ==============================================================================
# test_band_sweep.py   channel list, shares and plants of the band sweep
# ==============================================================================

import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "verif"))
import logic_bench   # noqa: E402
import plant         # noqa: E402
import run_logic     # noqa: E402

CORNER_FILES = [os.path.join(CASES, f"plant_{corner}.json") for corner in ("typ", "slow", "fast")]


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

def test_channels_cover_the_raster():
    channels = logic_bench.sweep_channels()
    assert len(channels) == 374
    assert channels[0] == 1710.2e6
    assert channels[-1] == 1784.8e6
    assert {b - a for a, b in zip(channels, channels[1:])} == {200e3}


def test_channels_survive_the_environment():
    channels = logic_bench.sweep_channels()
    assert logic_bench.parse_channels(logic_bench.channels_text(channels)) == channels


@pytest.mark.parametrize("text", ["", ",", "1710e6,abc", "1710e6,-5", "nan"])
def test_garbled_channel_list_raises(text):
    with pytest.raises(ValueError):
        logic_bench.parse_channels(text)


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------

def test_shares_keep_every_channel_once_in_order():
    channels = logic_bench.sweep_channels()
    shares = logic_bench.deal_channels(channels, 2)
    assert [len(share) for share in shares] == [187, 187]
    assert [carrier for share in shares for carrier in share] == channels


def test_shares_differ_by_one_at_most():
    shares = logic_bench.deal_channels(list(range(10)), 3)
    assert shares == [[0, 1, 2], [3, 4, 5], [6, 7, 8, 9]]


def test_more_workers_than_channels():
    assert logic_bench.deal_channels([1.0, 2.0], 4) == [[1.0], [2.0]]


@pytest.mark.parametrize("channels, workers", [([], 2), ([1.0], 0), ([1.0], -1), ([1.0], 1.5)])
def test_bad_deal_raises(channels, workers):
    with pytest.raises(ValueError):
        logic_bench.deal_channels(channels, workers)


# ------------------------------------------------------------------------------
# Channel checks
# ------------------------------------------------------------------------------

def test_picked_band_passes():
    typical = plant.typical_plant()
    carrier = 1747.6e6
    band = plant.search_band(typical, 2 * carrier)
    assert logic_bench.channel_faults(typical, carrier, band, 0.6) == []


def test_band_that_cannot_reach_fails():
    # band 0 tops out near 3.27 GHz, far below a 3.57 GHz oscillator
    typical = plant.typical_plant()
    faults = logic_bench.channel_faults(typical, 1784.8e6, 0, 0.6)
    assert faults == ["band 0 cannot reach 1784.8 MHz"]


def test_band_above_the_carrier_fails():
    typical = plant.typical_plant()
    faults = logic_bench.channel_faults(typical, 1710.2e6, 15, 0.6)
    assert faults == ["band 15 cannot reach 1710.2 MHz"]


@pytest.mark.parametrize("vtune, passes", [(0.349, False), (0.351, True), (0.849, True), (0.851, False)])
def test_vtune_limits(vtune, passes):
    typical = plant.typical_plant()
    carrier = 1747.6e6
    band = plant.search_band(typical, 2 * carrier)
    assert (logic_bench.channel_faults(typical, carrier, band, vtune) == []) == passes


def test_no_lock_fails_alone():
    typical = plant.typical_plant()
    assert logic_bench.channel_faults(typical, 1710.2e6, None, None) == ["no lock at 1710.2 MHz"]


# ------------------------------------------------------------------------------
# Plant files
# ------------------------------------------------------------------------------

def test_corner_plants_read():
    plants = run_logic.sweep_plants(CORNER_FILES)
    assert [entry["corner"] for _, entry in plants] == ["typ", "slow", "fast"]
    assert all("9f0ca5b" in entry["generated_by"] for _, entry in plants)


def test_missing_plant_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_logic.sweep_plants([CORNER_FILES[0], str(tmp_path / "absent.json")])


def test_truncated_plant_raises(tmp_path):
    path = tmp_path / "plant.json"
    with open(CORNER_FILES[1]) as handle:
        path.write_text(handle.read()[:2000])
    with pytest.raises(ValueError):
        run_logic.sweep_plants([str(path)])


@pytest.mark.parametrize("key, value", [("bands", None), ("vdd", "1.2"), ("kmod", float("nan"))])
def test_garbled_plant_raises(tmp_path, key, value):
    with open(CORNER_FILES[2]) as handle:
        entry = json.load(handle)
    if value is None:
        del entry[key]
    else:
        entry[key] = value
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(entry))
    with pytest.raises((KeyError, ValueError)):
        run_logic.sweep_plants([str(path)])


def test_repeated_corner_raises():
    with pytest.raises(ValueError):
        run_logic.sweep_plants([CORNER_FILES[0], CORNER_FILES[0]])


def test_no_plant_raises():
    with pytest.raises(ValueError):
        run_logic.sweep_plants([])


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def test_summary_lists_corners_and_failures():
    rows = [{"carrier": 1771.0e6, "band": 12, "model_band": 13, "faults": ["vtune 0.903 V at 1771.0 MHz"]},
            {"carrier": 1710.2e6, "band": None, "model_band": 9, "faults": ["no lock at 1710.2 MHz"]}]
    summaries = [{"corner": "typ", "plant": "tests/cases/plant_typ.json", "channels": 374, "failed": [],
                  "vtune_min": 0.364, "vtune_max": 0.84, "bands_off_model": 14, "cpu_seconds": 179.4},
                 {"corner": "slow", "plant": "tests/cases/plant_slow.json", "channels": 374, "failed": rows,
                  "vtune_min": None, "vtune_max": None, "bands_off_model": 0, "cpu_seconds": 210.6}]
    lines = run_logic.sweep_text(summaries, "make band-sweep", 2).splitlines()
    assert "generated by verif/run_logic.py" in lines[0]
    assert lines[1] == "# command: make band-sweep"
    assert lines.index("typ           374       0      0.364      0.840               14     179") > 2
    assert "slow          374       2          -          -                0     211" in lines
    assert "slow          1771.0    12          13  vtune 0.903 V at 1771.0 MHz" in lines
    assert "slow          1710.2     -           9  no lock at 1710.2 MHz" in lines
    assert "  none" not in lines
