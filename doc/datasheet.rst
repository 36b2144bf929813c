==============================
ERDM synthesizer datasheet
==============================

1. Description
==============

ERDM is a two-point-modulation fractional-N synthesizer for the DCS 1800
transmit path in IHP SG13G2 at 1.2 V. A complementary LC oscillator at 3.42
to 3.57 GHz is locked to a 130 MHz reference by a charge-pump loop of about
1 MHz bandwidth, and a CML divide-by-2 gives the 1710 to 1785 MHz carrier.
The divider is a chain of four 2/3 cells (N = 16 to 31) whose modulus comes
from a 20-bit MASH 1-1-1. GMSK data enters at two points: the shaped word is
added to N (low-pass point) and, shifted right by 3, drives a 9-bit DAC onto
a small modulation varactor (high-pass point).

Every figure below comes from the schematic: kit transistors with junction
areas and estimated wire loads, simulated in ngspice. No block is drawn yet,
and the phase-domain model is not built yet, so the model's rows are open.

2. Blocks
=========

The analog blocks are one subcircuit each in ``circuits/``. The table lists
their ports and their first-cut figures at the typical corner, from each
block's own bench.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Figures at typ (bench)
   * - ref_squarer
     - ref_in, clk_ref
     - AC-coupled self-biased inverter with a Schmitt stage, 39 µA (pfd)
   * - pfd
     - clk_ref, clk_div, enable, up, dn
     - two kit flip-flops, reset pulse 503 ps, no dead zone at ±20 ps (pfd)
   * - pfd_window
     - clk_ref, clk_div, up, dn, enable, lead, in_window
     - lead decides between -20 and +20 ps, window ±1.5 ns (pfd)
   * - charge_pump, cp_bias
     - up, dn, enable, icp[2:0], nbias, vcp
     - 101.7 µA, Icp·R2 1.2027 V, mismatch 0.32% at 0.6 V (pump)
   * - loop_filter
     - vcp, vtune, preset
     - C1 5.2 pF, R2 11.9 kΩ, C2 101 pF, R3 42 kΩ, C3 0.3 pF, preset to vdd/2
   * - vco, coil
     - tank_p, tank_n, vtune, vmod, band[3:0]
     - 3.22 to 3.78 GHz in 16 bands, 4.9 to 5.8 mW (osc)
   * - dac
     - code[8:0], trim[6:0], enable, vmod
     - 0.44 mV a code at trim 42, trim 0.60 to 1.78 times, pole 8.1 MHz (dac)
   * - div23_cml, div23_tspc, cml_to_cmos
     - clk, modin, p, restart, out, modout
     - N = 16 to 31 at 3.5 and 4.0 GHz, no count error at any corner, 8.5 mW (divider)
   * - div2_cml, out_buffer
     - clk_p/n, out_p/n, lo_p/n
     - duty 50.0%, swing 534 mV into 250 fF, 10.6 mW (div2_buffer)

3. Results
==========

The figures below come from the CI run of commit 61f3ea0 on 2026-12-20
(``signoff run signoff/erdm.toml`` in a clean clone, HOME empty), at the
corners named. All are schematic figures. A row marked open stands in the
pending list.

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
     - Limit
   * - carrier_low (MHz)
     - 1611.9
     - 1553.9
     - 1670.2
     - at most 1710
   * - carrier_high (MHz)
     - 1892.7
     - 1835.5
     - 1947.6
     - at least 1785
   * - band_overlap, worst pair (%)
     - 57.8
     - 44.8
     - 73.3
     - at least 20
   * - duty_cycle, 3σ of 20 samples (%)
     -
     - 49.27 to 50.76
     -
     - 48 to 52
   * - power, two-point mode (mW)
     - 25.6
     - 18.5 (not judged)
     - 34.2 (not judged)
     - at most 80
   * - lock drift, phase / channel / two-point run (ps)
     - 1.8 / 0.4 / 4.4
     - 6.3 / 1.4 / 11.0
     - 15.1 / 0.4 / 14.7
     - at most 20
   * - cycle run count errors
     - 0
     - 0
     - 0
     - 0
   * - cycle run correction ratio
     - 1.272
     - 0.983
     - 0.055 (open)
     - 0.5 to 2
   * - two-point residual (%)
     - 58.2 (open)
     - 31.9 (open)
     - 45.8 (open)
     - at most 20
   * - cycle_start, own row (ps)
     - 34.0
     - 63.1 (open)
     - 23.9
     - at most 50
   * - icp_r2_tracking, own row (V)
     - 1.2027
     - 1.1540
     - 1.2626
     - 1.1426 to 1.2628
   * - ref_loss_quiet, own row (edges)
     - 0
     - 0
     - 0
     - 0
   * - divider_count, own row (errors)
     - 0
     - 0
     - 0
     - 0

At fast the cycle run's operating point failed with the squarer's input at
its steady-state level and converged with it 10 mV lower (the bench says so
in its output).
The loop bench also printed Kvco at the preset band (105.4 MHz/V at typ),
Kmod (2.08 MHz/V at typ), the trim that matches the DAC to the varactor
(52 at typ, 61 at slow, 36 at fast), the DAC's step delay (29.3, 43.5 and
23.5 ns) with the dac_delay chosen from it (2, 0 and 3), and the PFD time
error at which the pump gives no net charge (+297, +219 and -38.5 ps).

3.1 How the loop is run
-----------------------

The settling runs put squarer, PFD, pump, bias, filter and DAC on
transistors around a fitted oscillator and divider. The divider counts
oscillator cycles and places each clk_div edge where that count reaches the
running sum of moduli, which the co-simulated wrapper keeps, so every
divider cycle lasts exactly its modulus (``tests/test_divider_model.py``
holds every edge within 0.5 ps of the sum). Each edge's record gives its
MASH phase, which is taken out of the PFD time errors before the drift of
the 32-cycle means. The datapath starts from a 300-cycle preroll of the
channel, and the first edge is placed at the lock offset from its reference
edge. The phase run starts 0.5 ns off lock and runs 2.8 µs, the channel
run steps by 3226 words (400 kHz at the oscillator) at release and runs
2.4 µs, and the two-point, low-pass and reference runs step the word by
1092 at 0.15 µs and run to 1.0 µs. The reference run holds the DAC at code
zero and steps the fitted oscillator by the word's frequency on the edge of
the first modulus that carries it, so the three step runs share one MASH
sequence. dac_delay is chosen at each corner so that the DAC step, delayed
by its benched pole, meets that edge.

The cycle run has every block on transistors for ten reference cycles. The
reference is placed 200 ps beyond the lock offset from the mean edge that
the preroll's MASH phase gives, and the squarer's input starts at its
steady-state level for the sine's starting phase.

4. Benches and CPU time
=======================

The CPU times below were measured on this machine with other runs beside
them, so they are upper figures. The deck benches were timed in the design
runs named; the loop bench's runs print their own CPU time in its log.

.. list-table::
   :header-rows: 1

   * - Bench
     - Contents
     - CPU at one corner
   * - osc
     - 32 transients, 16 bands at vtune 0.3 and 0.9 V, with divider loads
     - 5 to 8 min (design runs at typ, slow, fast)
   * - divider
     - chain at 3.5 and 4.0 GHz, every modulus 16 to 31 once
     - 10 to 13 min (design runs at typ, slow, fast)
   * - duty
     - divide-by-2 and buffer at 3.5 and 4.0 GHz, 20 mismatch samples at slow
     - 18 s a sample (design run at slow)
   * - pump
     - Icp, Icp·R2, mismatch and compliance
     - 5 to 9 s (design runs)
   * - ref_loss
     - squarer with the reference stopped and seeded noise
     - 91 to 97 s (design runs)
   * - loop
     - oscillator, DAC gain and step, alignment and offset benches, five
       settling runs and the cycle run side by side
     - block benches 5 min, phase run 17.5 min, channel run 15.5 min, each
       step run 6.5 min, cycle run 4.5 min of prefix and 16 min (CI run at
       typ), 71 to 80 min in all at the three corners

The whole CI run took 48 min on 8 cores and 294 CPU-minutes, over the
200-minute aim; this stands in the pending list.

5. Open items
=============

The rows and parts that are not met or not built are listed in
``signoff/pending``, which CI prints after the sign-off run. They include
the phase-domain model and every row that it judges, the spur bench, the
logic top with its bench, the OpenROAD flow, the drawn CML 2/3 cell and the
four planted faults.
