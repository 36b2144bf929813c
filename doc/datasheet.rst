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

The figures below come from the CI run of the project (``signoff run
signoff/erdm.toml`` in a clean clone) on 2026-12-20, at the corners named.
All are schematic figures. A row marked open stands in the pending list.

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
     - 25.5
     - 18.5 (not judged)
     -
     - at most 80
   * - lock drift, phase / channel / two-point step (ps)
     - 11.0 / 40.8 / 12.8 (open)
     - 5.1 / 46.4 / 36.5 (open)
     - no value (open)
     - at most 20
   * - cycle run count errors
     - 0
     - 0
     - no value (open)
     - 0
   * - cycle run correction ratio
     - 0.968
     - 0.649
     - no value (open)
     - 0.5 to 2
   * - two-point residual (%)
     - 109 (open)
     - 136 (open)
     - no value (open)
     - at most 20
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

At fast the loop bench stopped when one settling run failed to converge at
ref_in, so none of its rows has a value there. The loop bench also printed
Kvco at the preset band (104.7 MHz/V at typ, 110.3 at fast), Kmod (2.09 and
2.23 MHz/V), the trim that matches the DAC to the varactor (52 at typ, 36 at
fast) and the PFD time error at which the pump gives no net charge (217 ps
at typ). The two-point figures are open (see the failure notes).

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
     - chain at 3.5 and 4.0 GHz, moduli 16 to 31
     - 15 to 17 min (design runs at slow, typ, fast)
   * - duty
     - divide-by-2 and buffer at 3.5 and 4.0 GHz, 20 mismatch samples at slow
     - 18 s a sample (design run at slow)
   * - pump
     - Icp, Icp·R2, mismatch and compliance
     - 5 to 9 s (design runs)
   * - ref_loss
     - squarer with the reference stopped and seeded noise
     - 80 to 87 s (design runs)
   * - pfd
     - seven offsets, reset pulse, lead and window
     - 6 to 8 min (design runs)
   * - loop
     - oscillator, DAC, alignment and offset benches, five settling runs and
       the cycle run side by side
     - block benches 4 to 5 min, each settling run 14 to 15 min, cycle run
       13 to 14 min plus a 3 min prefix (CI run, typ and slow); the whole
       CI run took 41 min of wall time on 8 cores

5. Open items
=============

The rows and parts that are not met or not built are listed in
``signoff/pending``, which CI prints after the sign-off run. They include
the phase-domain model and every row that it judges, the spur bench, the
logic top with its bench, the OpenROAD flow, the drawn CML 2/3 cell and the
four planted faults.
