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
     - N = 16 to 31 at 3.5 and 4.0 GHz, 9.7 mW (divider)
   * - div2_cml, out_buffer
     - clk_p/n, out_p/n, lo_p/n
     - duty 50.0%, swing 534 mV into 250 fF, 10.6 mW (div2_buffer)

3. Results
==========

RESULTS_SECTION

4. Benches and CPU time
=======================

CPU_SECTION

5. Open items
=============

The rows and parts that are not met or not built are listed in
``signoff/pending``, which CI prints after the sign-off run. They include
the phase-domain model and every row that it judges, the spur bench, the
logic top with its bench, the OpenROAD flow, the drawn CML 2/3 cell and the
four planted faults.
