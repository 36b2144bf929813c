# ERDM

ERDM is a two-point-modulation fractional-N synthesizer IP for the DCS 1800 transmit path, at transistor level in IHP SG13G2 1.2 V. A 3.42 to 3.57 GHz LC oscillator, locked to a 130 MHz reference through a MASH-driven 2/3 divider chain and modulated at a DAC-driven varactor, gives the 1710 to 1785 MHz carrier after a divide-by-2.

## 1. Block diagram

```
 ref_in ─► ref_squarer ─► pfd ─► charge_pump ─► loop_filter ─► vtune ─► vco + coil ─► tank ─┬─► div2_cml ─► out_buffer ─► lo_p/n
                           ▲        ▲ cp_bias                          ▲ vmod    ▲ band[3:0]   │
                           │                                 dac ──────┘                       │
                           └── clk_div ◄── divider (div23_cml ×2, cml_to_cmos, div23_tspc ×2) ◄┘
                                               ▲ modulus[3:0]        ▲ dac_code[8:0]
                        word ─► mod_datapath (rtl/) ─► MASH 1-1-1 ───┘ (word >>> 3, delayed)
```

The shaped frequency word is added to the whole N before the split into the integer part and the MASH input (low-pass point). The same word, shifted right by 3 and delayed, drives the 9-bit DAC onto the modulation varactor (high-pass point).

## 2. Results

The table gives the figures of the last whole sign-off run at the typical corner (`signoff run signoff/erdm.toml`, report in `build/signoff/erdm/report.json`). Every figure comes from the schematic (transistors with junction areas and estimated wire loads); no layout is drawn yet and the phase-domain model is not built yet.

RESULTS_TABLE

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints. The datasheet is `doc/datasheet.rst`.

## 3. Set-up and commands

The machine needs ngspice 45 with XSPICE and `ivlng.so`, Icarus Verilog, Yosys and the IHP SG13G2 PDK under `$PDK_ROOT` (the `chip` machine image has them), and the `signoff` command. `signoff` is the project's sign-off tool; only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, from the project's root:

```
python3 -m pip install -r requirements.txt && make bench    # benches and figures at the typical corner
bash .ci/run                                                # installs what it uses, then: make test
```

`make test` runs the unit tests (`pytest`), then `signoff run` on each configuration in `signoff/`, then prints the pending list.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `divider.spice` is a level, not a leaf |
| `benches/` | ngspice decks, their post scripts and the closed-loop script `loop.py`; `benches/models/` holds the fitted oscillator and divider of the settling runs |
| `rtl/`, `verif/` | MASH 1-1-1, modulation datapath, d_cosim wrapper and their testbenches |
| `model/` | measurement and loop-gain code |
| `signoff/` | configuration, copied limits, pending list |
| `doc/` | datasheet, design review findings, failure notes, plots |
| `tests/` | unit tests; `tests/cases/` for inputs written here, `tests/fixtures/` for files taken from elsewhere |
