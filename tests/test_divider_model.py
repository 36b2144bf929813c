# ==============================================================================
# test_divider_model.py  fitted divider against the exact sum of moduli
# ==============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

FREQUENCY = 3.49e9
FRACTION = 880803                 # a typical channel, N = 26.84
END = 3e-6


def divider_deck(vdd=1.2):
    """Model and datapath alone at a fixed vtune, clk_div read at the model's output."""
    model = os.path.join(ROOT, "benches/models/vco_divider_model.spice")
    crossing = 10e-9
    text = f"""fitted divider with the MASH sequence of the datapath
.include {model}
vdd vdd 0 {vdd}
vtune vtune 0 0.6
vmod vmod 0 0.6
xosc vtune vmod boundary highpass clk_div update vdd 0 vco_divider_model
+ f0={FREQUENCY} k1=0 kmod=0 phase0={loop.BOUNDARY_START - FREQUENCY * crossing}
vrst rst_n 0 pwl(0 0 {loop.T_RESET} 0 {loop.T_RESET + 100e-12} {vdd})
vstep step 0 0
"""
    # the datapath as the settling decks have it, with the DAC code held; the
    # code's kit buffers drive no DAC here, so an ideal buffer stands in
    text += ".subckt sg13g2_buf_1 x a vdd vss\nebuf x vss a vss 1\n.ends\n"
    text += loop.parameter_lines(dict(vddv=vdd, modulus_high=1.0, divider_model=1, code_live=0,
                                      **loop.bits("code", 0, 9)))
    text += f".include {os.path.join(ROOT, 'benches/loop_logic.sp')}\n"
    text += f"""
.options method=trap xtrtol=7
.tran 10p {END} 0 100p
.control
run
wrdata divider.txt v(clk_div)
.endc
.end
"""
    return text


@pytest.fixture(scope="module")
def divider_run(tmp_path_factory):
    if shutil.which("ngspice") is None or shutil.which("iverilog") is None:
        pytest.fail("ngspice and iverilog are needed")
    folder = str(tmp_path_factory.mktemp("divider_model"))
    loop.compile_logic(folder, dict(N_A_INT=26, N_A_FRAC=FRACTION, N_B_INT=26, N_B_FRAC=FRACTION,
                                    PREROLL=loop.PREROLL, BOUNDARY_START=loop.BOUNDARY_START))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset numdgt=10\n")
    with open(os.path.join(folder, "divider.sp"), "w") as handle:
        handle.write(divider_deck())
    result = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder


def test_every_edge_at_the_sum_of_moduli(divider_run):
    t, v = measure.read_wrdata(os.path.join(divider_run, "divider.txt"))
    edges = measure.crossing_times(t, v, 0.6)
    times, boundary, moduli, live = measure.read_edges(os.path.join(divider_run, "edges.txt"))
    index = measure.pair_records(edges, times[live])
    placed = boundary[live][index]

    # an edge lies where the phase reaches its boundary, so edge time times
    # the frequency less the boundary is one constant
    residue = edges * FREQUENCY - placed
    deviation = (residue - np.median(residue)) / FREQUENCY
    assert edges.size > 350
    assert np.max(np.abs(deviation)) < 0.5e-12

    # each boundary is the one before plus the modulus in force after it
    assert np.array_equal(np.diff(placed), moduli[live][index][:-1])
    assert set(moduli[live]) >= {24, 25, 26, 27, 28, 29}


def test_mash_phase_mean_period(divider_run):
    t, v = measure.read_wrdata(os.path.join(divider_run, "divider.txt"))
    edges = measure.crossing_times(t, v, 0.6)
    n_mean = 26 + FRACTION / 2 ** 20
    _, _, moduli, live = measure.read_edges(os.path.join(divider_run, "edges.txt"))
    index = measure.pair_records(edges, measure.read_edges(os.path.join(divider_run, "edges.txt"))[0][live])
    phase = measure.mash_phase(moduli[live][index], n_mean) / FREQUENCY
    straight = edges - phase
    slope, _ = np.polyfit(np.arange(edges.size), straight, 1)
    assert slope == pytest.approx(n_mean / FREQUENCY, rel=1e-6)
    assert np.max(np.abs(straight - np.polyval(np.polyfit(np.arange(edges.size), straight, 1),
                                               np.arange(edges.size)))) < 0.5e-12
