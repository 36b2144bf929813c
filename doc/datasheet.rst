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

The logic top (``rtl/erdm_logic.sv``) runs the loop from power-up through
band search, lock and gain training to modulation, and a phase-domain model
fed by block benches at each corner gives the rows that a transistor run
cannot reach. Transistor figures come from the schematic (kit transistors
with junction areas, simulated in ngspice), except where a figure names the
extracted layout of the first CML 2/3 cell. Model figures say so.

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
     - clk_ref, clk_div, up, dn, enable, lead, in_window, trim[4:0],
       cal_enable, cal_clk
     - lead decided at -740 ps (clk_div first) at the calibrated code 15,
       window -2.12 to +0.94 ns (pfd); enable is tied high and never to
       pump_enable, because the band search reads lead while the pump is
       held
   * - lead_delay
     - div, ref, cal_enable, trim[4:0], div_lock, div_early, ref_late,
       cal_clk
     - rppd and cap_cmim stages with a 5-bit capacitor trim and a
       five-stage calibration ring, ring period 7694 ps at code 16, 3.0 %
       of the reference period a code, 187 µW while the ring runs
       (lead_delay)
   * - charge_pump, cp_bias
     - up, dn, enable, icp[2:0], nbias, vcp
     - 100.7 µA, Icp·R2 1.1917 V, bleed 9.7 µA into vcp, zero of net
       charge -718 ps (full) and -794 ps (training) at 0.6 V (pump, charge)
   * - loop_filter
     - vcp, vtune, preset
     - C1 5.2 pF, R2 11.8 kΩ, C2 101 pF, R3 41.5 kΩ, C3 0.81 pF with the
       loop varactor, preset to vdd/2 (model)
   * - vco, coil
     - tank_p, tank_n, vtune, vmod, band[3:0]
     - 3.22 to 3.78 GHz in 16 bands, 4.9 to 5.8 mW (osc)
   * - dac
     - code[8:0], trim[6:0], enable, vmod
     - 0.44 mV a code at trim 42, trim 0.60 to 1.78 times, pole 8.1 MHz (dac)
   * - div23_cml, div23_cml_second, div23_tspc, cml_to_cmos
     - clk, modin, p, restart, out, modout
     - N = 16 to 31 at the 4.0 GHz margin clock, no count error at any corner with the first cell extracted, 14.3 mW (divider, ``signoff sim`` of the design of commit 32ffc37)
   * - div2_cml, out_buffer
     - clk_p/n, out_p/n, lo_p/n
     - duty 50.0%, swing 534 mV into 250 fF, 10.6 mW (div2_buffer)

3. Results
==========

The figures of the table below, but the power row, come from the CI run of
commit 4f84753 (``bash .ci/run`` in a clean clone, HOME empty), with the
bleed pump and the window detector of section 2, every loop transient at
trtol 1, the offset runs at a 25 ps step cap and the step runs at 50 ps
(section 3.1). ``make convergence`` reran the loop bench at typ and slow at
half the step caps and at trtol 0.5 (doc/results/convergence.txt): every
loop figure moves by less than a tenth of its limit except the two-point
residual, which is not converged (pending two-point-convergence, failure
note 4.72). These are schematic figures. The power row is the present
design's, from the run named below the table. A row marked open stands in
the pending list. The slow corner is hot (ss, 1.14 V, 125 °C). At slow
transistors, 1.14 V and −40 °C the oscillator does not start, so its three
rows are open at that crossing (vco-start-slow-cold, failure note 5.6).

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
     - Limit
   * - carrier_low (MHz), open at ss, 1.14 V, −40 °C
     - 1611.8
     - 1553.7
     - 1670.5
     - at most 1710
   * - carrier_high (MHz), open at ss, 1.14 V, −40 °C
     - 1892.2
     - 1835.1
     - 1946.4
     - at least 1785
   * - band_overlap, worst pair (%), open at ss, 1.14 V, −40 °C
     - 56.1
     - 46.3
     - 65.5
     - at least 20
   * - duty_cycle, 3σ of 20 samples (%)
     -
     - 49.27 to 50.76
     -
     - 48 to 52
   * - power, two-point mode (mW)
     - 31.85
     - 23.42 (not judged)
     - 42.48 (not judged)
     - at most 80
   * - lock drift, settling run (ps)
     - 3.1
     - 0.3
     - 2.6
     - at most 20
   * - cycle run count errors
     - 0
     - 0
     - 0
     - 0
   * - cycle run correction ratio
     - 0.928
     - 0.794
     - 1.104
     - 0.5 to 2
   * - two-point residual (%)
     - 14.3 (not converged)
     - 6.7 (not converged)
     - 8.5 (convergence not run)
     - at most 20
   * - model against the phase step (%)
     - 1.8
     - 3.8
     - 1.4
     - at most 20
   * - model against the channel step (%)
     - 3.2
     - 10.3
     - 11.5
     - at most 20
   * - cycle_start, own row (ps)
     - 14.1
     - 26.5
     - 7.3
     - at most 50
   * - icp_r2_tracking, own row (V)
     - 1.1917
     - 1.1668
     - 1.2393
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

The power row comes from the loop bench of the CI run of commit 702dc06
(``bash .ci/run`` in a clean clone, HOME empty), on the schematic, within
the specification's 90 mW. With the first cell's extraction in the loop
configuration the same bench read 31.5 and 23.1 mW at typ and slow
(failure note 6.15).

The loop bench of the CI run of commit 4f84753 also printed Kvco at the
preset band (101.61, 101.52 and 100.57 MHz/V at typ, slow and fast), the
trim that matches the DAC to the varactor (52, 60 and 37), the dac_delay
chosen from the DAC's step delay (2, 0 and 3), and the PFD time error less
the MASH phase at which its offset runs put the zero of net charge (-726,
-719 and -736 ps, the bleed's offset). The settling run's mean time error
less the MASH phase over its last 32 cycles is -746, -741 and -760 ps. Less
the MASH phase and a quadratic trend, the settling run's time error has
1.26, 1.25 and 0.98 ps rms over its last 64 cycles, where the model gives
0.92, 1.05 and 0.75 ps for the same cycles. The cycle run's ten time errors
less the MASH phase walk by +1.37, +2.85 and +0.07 ps a cycle, where the
model's own correction walks by -1.29, -1.01 and -1.63 ps (pending,
rv-14-cycle-walk).

3.1 How the loop is run
-----------------------

Every loop transient runs at trtol 1 with KLU. ngspice sets trtol 1 only
where an XSPICE device is present, so every deck writes it in its options
(failure note 4.57). The largest time step is 100 ps in the settling run,
50 ps in the step runs, 25 ps in the offset runs and 5 ps in the
oscillator fit, build-up and cycle runs. ``make convergence`` runs the loop
bench at typ and slow at these caps, at half of them and at trtol 0.5, and
writes every row figure's move against a tenth of its limit. The
committed record ``doc/results/convergence.txt`` was made at typ and slow
on the bleed pump: only the two-point residual moves by more (failure
note 4.72). The typ run at half the caps stopped on its two-point window;
run again on commit 7fc3faa, whose bench prints every other figure before
such a stop, its other figures are in the record.
The settling, step and cycle runs are the plain decks
``benches/loop_settle.sp`` and ``benches/loop_cycle.sp``, which share the
front end ``benches/loop_front.sp`` (with the offset runs) and the
co-simulated datapath ``benches/loop_logic.sp``; ``benches/loop.py`` fills
them through ``.param`` lines. The settling runs put squarer, PFD, pump, bias, filter
and DAC on transistors around a fitted oscillator and divider. The divider
counts oscillator cycles and places each clk_div edge where that count
reaches the running sum of moduli, which the co-simulated wrapper keeps, so
every divider cycle lasts exactly its modulus (``tests/test_divider_model.py``
holds every edge within 0.5 ps of the sum). The divider edge is read on the
fitted model's ramp, which is linear in time between two time points, plus
the benched delay of its buffer. clk_ref is a transistor edge and is read
where the time points are dense. Each edge's record gives its MASH phase,
which is taken out of the PFD time errors. The PFD window's input gates load
up, dn, enable and both clocks in every loop deck. The wrapper holds its
outputs through the datapath's 300-cycle preroll, and a DAC code that never
moves is held at static levels through the code's kit buffers.

One settling run starts from preset with the reference 0.5 ns late. Once
the model's time error has come within 75 ps of its final value for good,
the channel steps down by three channels (9678 words, 1.2 MHz at the
oscillator), so the time error of the step meets the phase step's tail. The
run ends where the model's drift of the 32-cycle means, phase tail and
channel step together, has fallen to 10 ps, half the lock limit. The lock
rows read the last 64 cycles of that run. The two-point, low-pass and
reference runs start in lock from the same initial state and preroll, step
the word by 1092 at 0.1 µs and run side by side to a fixed time after the
step. That end is the model's low-pass peak at the corner's lowest loop
gain (the lowest fitted Kvco over vtune 0.35 to 0.90 V) plus 0.3 µs, where
the model's timing term of the two-point difference has fallen below 5 %
of its peak (1.49 µs after the step at typ). Both peaks are read inside the
window, and a peak on its last point stops the bench (failure note 4.58),
once every other figure is printed. The reference run holds the DAC at
code zero and steps the fitted
oscillator by the word's frequency on the edge of the first modulus that
carries it, so the three step runs share one MASH sequence. dac_delay is
chosen at each corner so that the DAC step, delayed by its benched pole,
meets that edge.

The oscillator is fitted with vtune driven, at the cycle run's own 5 ps
step. A build-up run starts the oscillator from rest with vtune behind the
filter's R3 and C3, as in the cycle run, and reads the mean frequency over
the cycle run's window. The varactors lift vtune by 30 to 65 mV as the
oscillation grows, and their AC-coupled gates settle over some 40 ns, so
that frequency lies 1.3 MHz above the driven fit at typ (section 3). The fit's
level at the lock voltage is taken from the build-up run, and the fitted
model loads vtune with the benched varactor capacitance.

The cycle run has every block on transistors for ten reference cycles. Its
modulus bits are launched from kit flip-flops clocked by clk_div, as in
the divider bench. The alignment run's window detector carries the delay
code that the calibration picks at the corner, from a short run of the
``lead_delay`` ring. A
prefix with the pump held, run beside the offset runs, finds the first
divider edge after restart, and the run repeats it. The
reference is placed 200 ps beyond the lock offset from the mean edge that
the preroll's MASH phase gives, vtune starts below the lock voltage by the
build-up run's lift, and the squarer's input starts at its steady-state
level for the sine's starting phase. The pump charge is integrated over
exactly the ten pulses of the ten time errors.

The lock offset comes from three offset runs of squarer, PFD, pump, bias
and filter, 44 reference cycles each, whose clk_div edges carry the MASH
phase of the channel about offsets of -400, 0 and +400 ps. Each is read
over its last 24 cycles, once the squarer's input and the pump's cascode
biases have settled, and taken less the MASH phase, and the zero is
interpolated between the two points that bracket it. The cascode biases at
the end of the middle run start the settling and cycle runs (failure note
4.31).

The model runs beside the settling run with a plant from the loop bench's
own block runs (the fitted preset band, Kmod, the DAC, the offset runs'
charge points and the filter), released at the preset band as the run is,
and steps the channel on the run's cycle. Its starting offset is found so
that its first time error against its final mean equals the run's, because
the final mean still holds the two steps' partly cancelling tails. Run and
model are compared, each less its final mean and averaged over 8 cycles,
up to the channel step in percent of the phase step and from it in percent
of the model's peak time error for the channel step alone.

3.2 Pump charge characteristic
------------------------------

The pump holds its idle switches at vcp through a steer buffer, and a bleed
of a tenth of the selected source segments sources into vcp, so the loop
locks with clk_div about a tenth of the reference period (769 ps) ahead of
clk_ref, on the dn side, at every pump code. The MASH swing of ±565 ps then
lies on one side of the kink at zero time error, where the up and dn
currents trade places, and the pump does not fold the MASH noise. The
``charge`` design bench holds vcp with a bench source and reads the net
charge a reference cycle over -1.5 to +1 ns, in 25 ps steps over -925 to
+150 ps and 100 ps steps elsewhere. The table gives the zero of net charge,
the slope within 150 ps either side of it and how far the kink lies beyond
the swing about the zero (negative where it lies inside). The figures are
schematic figures from ``signoff sim signoff/erdm.toml charge`` on the
landed pump. The slow rows come from the run of the 25 ps grid on commit
08f5650 (32 CPU-minutes of analysis, beside other runs), which puts 25 ps
steps about the training zero at 0.85 V as well. The typ and fast rows
come from the runs of commit dfa2f3b (about 31 CPU-minutes of analysis a
corner), whose grid had 100 ps steps from -525 to -150 ps; no zero at typ
or fast lies there. At slow the two grids put the zeros within 11 ps of
each other. Halving the step cap at typ moved the zeros by 0.7 ps (full)
and 9.0 ps (training) at 0.6 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcp (V)
     - Current
     - Zero (ps)
     - Slope below / above (µA)
     - Kink beyond the swing (ps)
   * - typ
     - 0.35
     - full
     - -737
     - 97.9 / 99.0
     - 172
   * - typ
     - 0.60
     - full
     - -718
     - 98.6 / 96.9
     - 152
   * - typ
     - 0.85
     - full
     - -686
     - 94.0 / 93.7
     - 121
   * - typ
     - 0.35
     - training
     - -833
     - 13.2 / 12.3
     - 267
   * - typ
     - 0.60
     - training
     - -794
     - 13.2 / 12.7
     - 228
   * - typ
     - 0.85
     - training
     - -655
     - 11.9 / 12.7
     - 90
   * - slow
     - 0.35
     - full
     - -747
     - 82.2 / 81.1
     - 183
   * - slow
     - 0.60
     - full
     - -710
     - 88.9 / 81.2
     - 145
   * - slow
     - 0.85
     - full
     - -616
     - 75.7 / 74.7
     - 51
   * - slow
     - 0.35
     - training
     - -803
     - 9.9 / 10.4
     - 239
   * - slow
     - 0.60
     - training
     - -740
     - 12.0 / 11.4
     - 175
   * - slow
     - 0.85
     - training
     - -265
     - 9.8 / 10.4
     - -300
   * - fast
     - 0.35
     - full
     - -755
     - 117.6 / 118.1
     - 190
   * - fast
     - 0.60
     - full
     - -733
     - 116.3 / 117.5
     - 167
   * - fast
     - 0.85
     - full
     - -714
     - 116.1 / 114.4
     - 149
   * - fast
     - 0.35
     - training
     - -831
     - 15.9 / 15.6
     - 265
   * - fast
     - 0.60
     - training
     - -809
     - 15.5 / 15.6
     - 243
   * - fast
     - 0.85
     - training
     - -754
     - 15.6 / 15.2
     - 189

The full-current zeros lie within -770 ±100 ps but at slow and 0.85 V
(-616 ps), and the training zeros but at slow and 0.85 V (-265 ps), where
the steer buffer's NMOS pair leaves saturation and the kink falls inside the
swing (failure note 4.47, pending rv-4-pump-offset).

The model bench reads its own charge tables at 0.35, 0.6 and 0.85 V (two
cycles a point within 0.6 ns of a zero), and in the CI run of commit
4f84753 it put the zeros at the following time errors (ps). The lead
decision of the window detector, which follows the reference period
through the delay trimmed at power-up (``lead_delay``), lies at -740.0,
-740.1 and -760.0 ps at typ, slow and fast (``signoff sim
signoff/erdm.toml pfd --corner C`` on commit a996d93, calibrated codes 15,
8 and 24). Every zero lies within ±150 ps of it except the training zero
at slow and 0.85 V, 408 ps from it (pending pfd-window-corners). A code
change in lock still moves the bias lines: the segmented pump with dump
switches of commit 0f4f422 put -50.7 fC (code 0 to 4) and +9.7 fC (4 to 0)
into vcp at slow against 10 fC and was not landed (pending
rv-25-code-change, failure note 4.60).

.. list-table::
   :header-rows: 1

   * - Corner
     - Full, 0.35 / 0.6 / 0.85 V
     - Training, 0.35 / 0.6 / 0.85 V
     - Lead decision
   * - typ
     - -755 / -730 / -706
     - -849 / -810 / -678
     - -740
   * - slow
     - -767 / -730 / -657
     - -832 / -762 / -332
     - -740
   * - fast
     - -768 / -742 / -724
     - -857 / -833 / -773
     - -760

.. image:: plots/charge_characteristic.png

3.3 Reference spur
------------------

The ``spur`` bench puts the squarer, PFD, pump, bias and filter on
transistors with their wire loads at the slow corner, and the oscillator as
the gain and tank it benches at that corner (a fitted oscillator and
behavioural divider, as in the settling runs). The DAC is left out and vmod
is held at 0.6 V through 10 kΩ of rppd.
The loop starts in lock at a
fractional channel (1747.5 MHz, band 11, vtune 0.736 V, Kvco 94.3 MHz/V) and
at an integer one (1755.0 MHz, N = 27, band 12, 0.518 V, 107.0 MHz/V) and
runs 16 cycles, then 64 settled reference cycles are read. The spur at
130 MHz from the oscillator is 20 log10(Kvco V / 2 f_ref), with V the
component of vtune at f_ref over those cycles. The figures are schematic
figures of the CI run of commit d72daf6, 20.4 CPU-minutes (17.4 in that of
commit f42b0d3, with the same figures). The CI run of commit 4f84753 gave
-87.92 dBc (fractional) and -87.25 dBc (integer) with 11.5 CPU-minutes; the
table was not redrawn from it. Halving the
step caps moved them by 0.06 dB (fractional) and 0 dB (integer) in a run
by hand on the same netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1747.5 MHz
     - 1755.0 MHz
   * - vtune at f_ref (µV)
     - 106.6
     - 104.7
   * - pulses, up / dn (ps)
     - 700 / 1392
     - 699 / 1411
   * - net pulse charge a cycle (fC)
     - -59.0
     - -58.0
   * - bleed a cycle (fC, alone as a spur in dBc)
     - 63.6 (-87.4)
     - 64.0 (-86.4)
   * - up/dn mismatch (fC, dBc)
     - -0.30 (-133.9)
     - +0.18 (-137.6)
   * - switch injection and edges (fC, dBc)
     - +1.34 (-121.0)
     - +3.37 (-111.9)
   * - leakage with the pump disabled (fC, dBc)
     - 0.003 (-174.6)
     - 0.004 (-169.8)
   * - reference spur (dBc)
     - -88.3
     - -87.3

The bleed sets the spur. Each cycle the dn pulse takes back the charge that
the bleed gave over the whole period, and the ripple on vtune is that
exchange. Mismatch, injection and leakage lie 25 dB or more below it. The
row reference_spur takes the larger of the two, -87.3 dBc against -45 dBc.

3.4 Drawn CML 2/3 cell
----------------------

The first CML 2/3 cell is drawn by ``layout/div23_cml.py`` (``make
layout``) and judged by ``signoff/div23_cml.toml``: DRC in the kit's
KLayout deck, LVS and a capacitance extraction. Its stages stand in a row
between a vss rail on a substrate tie and a vdd rail, each with its tail,
its clock or lower pair and its upper pair, and the loads above a channel
of Metal4 tracks with a free track between any two nets. Every pair is
drawn A A B B B B A A on a shared source, and every tail is a row of 4 µm
fingers equal to the reference device. The halves of each differential
net carry equal lengths of wire. The loop configuration still simulates
the schematic, because with the extraction in it the loop bench's channel
agreement at fast read 20.85 % against 20 % (pending
div23-extraction-in-loop, failure note 6.15). A picture of the layout is ``doc/plots/layout_div23_cml.png``
(``make layout-plot``).

The second CML cell (``circuits/div23_cml_second.spice``) is not drawn.
It is clocked by the first cell's output, some 0.3 V peak to peak at slow
and 2 GHz, and keeps regeneration pairs 1.6 times wider than the first
cell's so that its latches hold on the part of the tail current that such
a clock leaves them (failure note 6.14).

The size and the extracted wiring below come from ``signoff run
signoff/div23_cml.toml --only drc,lvs,pex`` and ``signoff extract`` on the
design of commit 32ffc37. Area is reported only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 111.9 × 38.9 µm, 4359 µm²
   * - Extracted wiring capacitance, whole cell
     - 556 fF
   * - clk_p, clk_n
     - 35.0, 35.4 fF (148 µm of wire each)
   * - q_p, q_n
     - 30.0, 39.3 fF (121 µm each; q_n also carries the restart device)
   * - modout_p, modout_n
     - 23.8, 26.0 fF
   * - other inter-stage nets
     - 15.4 to 21.6 fF
   * - out_p, out_n and modin_p, modin_n
     - 5.2 to 7.2 fF

The div23 bench runs the cell alone from the chain's clock coupling, with
the second cell as its load and modin held asserted, with p held at 0,
held at 1 and toggled, at 3.0 to 6.0 GHz in steps of 0.25 GHz. Both views
come from ``signoff sim signoff/div23_cml.toml div23 --corner C``, without
and with ``--schematic``, on the design of commit 32ffc37. max_clock_ghz is
the highest clock at which that clock and every lower one count right, and
the delay runs from the clock's rising zero crossing to modout's at
3.5 GHz with p held at 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ extracted
     - typ schematic
     - slow extracted
     - slow schematic
     - fast extracted
     - fast schematic
   * - count_errors at 3.0, 3.5 and 4.0 GHz
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - max_clock_ghz
     - 5.00
     - 5.25
     - 4.25
     - 4.75
     - 6.00
     - 6.00
   * - delay_ps, clock to modout
     - 58.4
     - 58.3
     - 73.1
     - 69.5
     - 52.0
     - 52.6
   * - supply_ma, cell alone
     - 5.48
     - 5.83
     - 4.34
     - 4.66
     - 6.99
     - 7.39

The extracted cell draws 5 to 7 % less than its schematic; the cause was
not traced. Above max_clock_ghz at slow the extracted cell first misses
with p held at 1 (3 of 10 cycles at 4.5 GHz).

4. Phase-domain model
=====================

The model in ``model/`` is the loop in the form of its equations. Its
frequency-domain part gives the open-loop gain G(s) with the pump gain
taken as the slope of the benched charge characteristic at its zero, the
closed-loop bandwidth and margin, the noise transfer of each source to the
carrier and the jitter integral from 10 kHz to 40 MHz, and the two-point
transfer with the DAC path's delay and pole. Its time-domain part steps the
loop one reference cycle at a time: the oscillator phase from the band's
tuning curve and Kmod, the divider edge where that phase reaches the sum of
moduli, the net pump charge from the benched table with saturation near
the rails, the filter's state over the cycle in closed form, the MASH and
the DAC path exactly as the RTL computes them, band search, the windowed
trim, the GMSK shaper and the mode switch, written as the logic does them.
``tests/test_model_frequency.py``, ``tests/test_model_time.py`` and
``tests/test_model_mash.py`` check it against hand-worked cases (DR-1's
filter, a jitter integral in closed form, an ideal two-point modulator, a
doubled high-pass gain) and the MASH against the RTL for 6000 cycles.

4.1 Block figures
-----------------

The ``model`` bench (``benches/model_bench.py``) measures the blocks at the
corner on transistors and writes them to ``plant.json``: every band at
vtune 0.3, 0.4, 0.6, 0.8 and 0.9 V with the divider, divide-by-2 and buffer
loads, Kmod at the lock band and vtune of 1710, 1747.5 and 1785 MHz and
of the middle channel of the band next to each end (one deck a channel,
read from a line through the zero crossings), the tank's impulse sensitivity from 24
charge kicks and its device noise from ``.noise`` at eight points of the
cycle, the pump's net charge against time error at eleven points from
-1.5 to +0.5 ns with vcp held at 0.35, 0.6 and 0.85 V, one read cycle a
point, for every code of the logic's icp register table (code 4 at every
band, code 0 in training) and its output noise, the filter's elements and
the loop varactor, the DAC's LSB against trim, step delay and noise, and
the edge jitter of squarer, PFD input, CML-to-CMOS converter and divider
buffer. Every row is judged with that register table at every corner, and
the model interpolates Kmod across the channel as a power law between the
benched points. gain_mismatch trains the LMS from start codes 0, 42 and 127
and keeps the worst, at each of the five Kmod channels after training at
the ends of its own band and the (N_cal/N)³ scaling within the band that
the logic applies today. ngspice has no periodic noise analysis, so the
phase noise and jitter figures are estimates from simulated sensitivities
and device noise. The MASH term of the jitter comes from the model's event
loop with the charge tables at the channel's vcp (2^17 reference cycles, no
device noise), in place of the linear transfer of the MASH's noise, and the
GMSK bursts and the fractional spur run in the same event loop with device
noise synthesised from the plant's densities. The tables give the model
bench's figures in the CI run of commit 4f84753 (``bash .ci/run`` in a
clean clone, HOME empty) at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - Kmod over the five channels (MHz/V)
     - 2.055 to 2.259
     - 2.244 to 2.396
     - 1.988 to 2.230

Over 1710 to 1785 MHz Kmod falls short of the f³ law, which is why a trim
scaled by that law is judged at the benched Kmod of each channel.

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
     - Limit
   * - jitter, two-point and low-pass, five channels (ps rms)
     - 0.810 to 0.855
     - 0.995 to 1.022
     - 0.647 to 0.706
     - at most 1.5
   * - gain_mismatch after trim, worst of three start codes, five channels (%)
     - 1.35
     - 2.24
     - 1.49
     - at most 3
   * - settling 1710 to 1785 MHz and back, open with the shipped logic (µs)
     - 12.42
     - 15.06
     - 10.29
     - at most 20
   * - bandwidth (MHz)
     - 0.917 to 1.114
     - 0.829 to 1.068
     - 0.790 to 1.186
     - 0.7 to 1.3
   * - phase_margin, lowest (°)
     - 55.6
     - 54.9
     - 55.6
     - at least 50
   * - mode_switch (kHz)
     - 9.51
     - 10.86
     - 10.08
     - at most 50
   * - flat_matched (dB)
     - 0.236
     - 0.525 (open)
     - 0.096
     - at most 0.25
   * - doubled_gain_error, lowest (dB)
     - 6.74
     - 6.81
     - 6.55
     - at least 3
   * - GMSK phase error, two-point / low-pass (°, stretch)
     - 0.54 / 1.57
     - 0.67 / 2.27
     - 0.42 / 1.48
     - at most 2
   * - fractional spur at 1754.8 and 1755.2 MHz (dBc, stretch)
     - -58.3
     - -59.6
     - -56.6
     - at most -45

The settling figures assume that the model scales the trim into the new
band, which the logic does not do for a jump into another band. With the
shipped logic the sequencer finds no valid trim for the new band after the
band search and trains again, so 1024 reference cycles after lock the pump
drops to an eighth and the training pattern moves the carrier through both
points until the training ends. The training's offset tracker alone runs
32768 reference cycles (252 µs) before the first decision, so that end
comes long after 20 µs. The settling row is therefore open with the shipped logic (settling-shipped-logic, failure note
4.75).

The training ends on the rounded mean of the codes of its last eight
decisions at step 1, so every start code lands on the same trim at each
corner (failure note 4.70). The GMSK phase error in low-pass mode at slow,
2.27°, is over its stretch aim of 2°; a stretch row gates nothing.
The jitter by source follows (fs rms at the carrier, 10 kHz to 40 MHz),
from the model bench of the CI run of commit 4f84753 (``bash .ci/run`` in a
clean clone, HOME empty), fed by that run's block runs on the schematic.
The pump's term dominates, because the bleed keeps the dn switch on for
about a tenth of each cycle more and adds its own current noise. The
folded MASH term lies between 81 and 261 fs over the channels and corners.
The bench reads each charge table point near a zero in the second of two
cycles and also prints the spread that the reading leaves: with every
point moved by its first-less-second-cycle difference times a normal
deviate (seeds 1 to 4), the folded term reaches 102 to 561 fs at typ, 102
to 882 fs at slow and 171 to 1047 fs at fast. Added in quadrature in place
of the folded figure, the largest of these puts the jitter at most at
0.99 ps at typ, 1.33 ps at slow and 1.24 ps at fast, still within 1.5 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Carrier (MHz)
     - Oscillator
     - Pump
     - R2
     - R3
     - Reference
     - Divider
     - DAC
     - MASH, linear
     - MASH, folded
     - Total
   * - typ
     - 1710.0
     - 117
     - 751
     - 101
     - 213
     - 38
     - 15
     - 6
     - 87
     - 180
     - 816
   * - typ
     - 1747.5
     - 114
     - 767
     - 103
     - 217
     - 38
     - 15
     - 6
     - 86
     - 224
     - 843
   * - typ
     - 1754.8
     - 116
     - 740
     - 99
     - 208
     - 37
     - 15
     - 6
     - 81
     - 202
     - 810
   * - typ
     - 1755.2
     - 116
     - 743
     - 99
     - 209
     - 37
     - 15
     - 6
     - 82
     - 202
     - 813
   * - typ
     - 1785.0
     - 112
     - 773
     - 104
     - 219
     - 38
     - 15
     - 6
     - 84
     - 245
     - 855
   * - slow
     - 1710.0
     - 112
     - 935
     - 131
     - 278
     - 40
     - 28
     - 8
     - 64
     - 95
     - 996
   * - slow
     - 1747.5
     - 110
     - 936
     - 131
     - 277
     - 40
     - 28
     - 8
     - 62
     - 81
     - 995
   * - slow
     - 1754.8
     - 104
     - 951
     - 135
     - 292
     - 43
     - 30
     - 7
     - 73
     - 131
     - 1019
   * - slow
     - 1755.2
     - 104
     - 953
     - 136
     - 292
     - 43
     - 30
     - 7
     - 74
     - 139
     - 1022
   * - slow
     - 1785.0
     - 105
     - 953
     - 134
     - 287
     - 41
     - 29
     - 8
     - 65
     - 94
     - 1015
   * - fast
     - 1710.0
     - 101
     - 608
     - 80
     - 165
     - 39
     - 9
     - 5
     - 106
     - 216
     - 679
   * - fast
     - 1747.5
     - 103
     - 587
     - 76
     - 157
     - 38
     - 9
     - 6
     - 94
     - 176
     - 647
   * - fast
     - 1754.8
     - 97
     - 619
     - 82
     - 170
     - 40
     - 9
     - 5
     - 108
     - 261
     - 706
   * - fast
     - 1755.2
     - 97
     - 620
     - 82
     - 170
     - 40
     - 9
     - 5
     - 108
     - 254
     - 704
   * - fast
     - 1785.0
     - 94
     - 625
     - 83
     - 172
     - 41
     - 10
     - 5
     - 109
     - 193
     - 689

The jitter is the same in both modes because the DAC sits at code zero in
low-pass mode and its noise still reaches vmod. The model bench of the CI
run of commit 001da11 also printed the following figures. Kvco at the lock
voltage spans 79 to 101 MHz/V at typ, 86 to 105 at slow and 64 to 102 at
fast. The loop-gain factor against the design point, with the register
table's code 4 at every band, stays within 0.80 to 1.22. The training
correlation at a 2.5 µs half-period is 1.08 to 1.20 at the smallest and
largest training gain at every corner, and its sign first turns between
4.0 and 4.5 µs at fast and later at typ and slow (RV-7). The DAC step lands
1.5, 2.7 and -0.4 ns from the modulus edge at typ, slow and fast (loop
bench of the same run, RV-9). The
flatness miss at slow is failure note 4.30.

.. image:: plots/model_phase_noise.png

The plot above gives the carrier's phase noise by source at 1747.5 MHz,
with the MASH's noise as the event loop passes it through the charge tables
beside its linear transfer, drawn by ``doc/plots/model_plots.py`` from the
``plant.json`` of the model bench at typ in the CI run of commit f42b0d3
(the same figures as that of commit d72daf6),
and the one below the modulation step of both modes and of a doubled
high-pass gain from the same plant. Both are model figures.

.. image:: plots/model_modulation_step.png

5. Logic
========

The logic top ``rtl/erdm_logic.sv`` holds the sequencer, band search, lock
and loss-of-lock detection, the reference-loss detector, the register
block, the Gaussian shaper with its bit FIFO, the modulation datapath and
MASH, the windowed sign-sign trim and the mode switch. Yosys with
``read_slang`` synthesises it with no latch and no undriven output
(``tests/test_rtl_logic.py``, 5377 cells of which 1159 are flip-flops before
mapping to the kit's cells).

5.1 Pins
--------

The table lists the logic pins and the clock each is timed by.

.. list-table::
   :header-rows: 1

   * - Pin
     - Dir
     - Clock
     - Function
   * - clk_ref, clk_div
     - in
     -
     - squared reference, divider output (5.5 to 9.1 ns)
   * - rst_n
     - in
     - async
     - reset, asserted asynchronously, released through a synchroniser in
       each domain
   * - lead, in_window
     - in
     - clk_ref
     - reference edge first, time error inside the lock window
   * - lead_trim[4:0], lead_cal
     - out
     - clk_ref
     - window detector's delay trim, calibration ring enable (low while the
       reference is lost)
   * - lead_cal_clk
     - in
     - own
     - calibration ring output, counted while lead_cal is high
   * - tx_data, tx_valid, tx_request
     - in, in, out
     - clk_ref
     - GMSK bits, taken while tx_request is high
   * - reg_addr[3:0], reg_wdata[31:0], reg_we, reg_rdata[31:0]
     - in, in, in, out
     - clk_ref
     - register block
   * - band[3:0], icp[2:0], vtune_preset, div_restart
     - out
     - clk_ref
     - analog controls
   * - pump_enable
     - out
     - clk_ref, cleared from clk_div
     - low while the pump is held or the reference is lost; the window
       detector's enable is tied high and never to pump_enable, because
       the band search reads lead while the pump is held
   * - modulus[3:0], dac_code[8:0]
     - out
     - clk_div
     - P inputs of the 2/3 chain (N = 16 + P), high-pass point
   * - dac_trim[6:0], dac_enable
     - out
     - clk_ref
     - DAC reference trim and enable
   * - locked, lock_lost, trim_out_of_range, train_timeout, mode
     - out
     - clk_ref
     - status
   * - ref_lost
     - out
     - clk_div
     - reference lost

5.2 Registers
-------------

The registers are written and read on clk_ref. reg_rdata follows reg_addr
one clk_ref cycle later.

.. list-table::
   :header-rows: 1

   * - Addr
     - Name
     - Bits
     - Access
     - Reset
     - Field
   * - 0x0
     - CHANNEL
     - 24:20, 19:0
     - RW
     - 27, 0
     - n_int, n_frac (2^-20); a write starts a band search
   * - 0x1
     - CONTROL
     - 0, 1, 2, 3, 4
     - RW, RW, RW, W1, RW
     - 0
     - start, low-pass mode, modulation enable, retrain request, burst
       tracking
   * - 0x2, 0x3
     - ICP_LOW, ICP_HIGH
     - 23:0
     - RW
     - 0x924924
     - icp code of bands 0 to 7 and 8 to 15, three bits a band
   * - 0x4
     - TRIM
     - 6:0, 7
     - RW
     - 42, 0
     - trim code, trim valid
   * - 0x5
     - WINDOW
     - 22:0
     - RW
     - 7340
     - training window half-width in 2^-20 oscillator cycles (±2 ps)
   * - 0x6
     - STATUS
     - 0 to 5, 11:8, 15:12
     - R (1, 2 and 5 W1C)
     - 0
     - locked, lock_lost, trim_out_of_range, mode, ref_lost,
       train_timeout, sequencer state, band
   * - 0x7
     - DAC_DELAY
     - 2:0
     - RW
     - 3
     - DAC code delay in clk_div cycles
   * - 0x8
     - LEAD_TRIM
     - 4:0, 8, 9
     - R, W1, R
     - 16, 0, 0
     - window detector's delay code from the power-up calibration,
       recalibrate (back to BIAS, reads 0), calibration running

5.3 Operation
-------------

After start the sequencer holds the pump with vtune preset to vdd/2 and
calibrates the window detector's delay, then runs a 4-bit
successive-approximation band search. The calibration sets the 5-bit delay
code by successive approximation, most significant bit first. Each trial
runs the calibration ring of ``lead_delay`` for exactly 64 reference cycles
and keeps the bit when the ring gives more than 64 rising edges, so the
code ends as the largest one whose ring period, ten stage delays, is
shorter than the reference period. A trial takes 74 cycles and BIAS 372.
The code is kept through a reference loss and calibrated again only at a
new start or on request.
Each trial restarts the divider on a reference edge with the target plus
half a nominal band step in the MASH word, counts clk_div edges over 128
reference cycles and keeps the bit unless the oscillator is fast. The loop
is released at the chosen band, and lock is declared after 64 cycles in the
window. Unless a valid trim exists for the band, the trim trains next: the
pump drops to an eighth after 1024 cycles, a ±1092-word square pattern with
a 2.5 µs half-period goes through both points, and lead is used only in
cycles whose known MASH phase lies inside the window around the tracked
static offset. Its sign, less the sign the known phase predicts, times the
sign of the pattern's zero-mean phase is summed over 256 used cycles a
decision, and the step halves from 16 at each change of direction. A code
that reaches 0 or 127 still pushing sets trim_out_of_range and selects
low-pass mode. A new channel rescales the trained code as (code + 63.5)
(N_cal/N)³ − 63.5, and the rescaled code is used only when the band search
lands in the band where the code was trained. In another band the trim is
trained again. The trim is frozen in bursts unless burst tracking is
set. TRAIN ends after 2^21 reference cycles (16.1 ms) without a converged
trim, sets train_timeout and continues in low-pass mode until the next
lock.

The shaper takes one bit every 480 clk_div cycles and updates the word every
30 cycles from a 64-entry pulse table (BT 0.3, four bits, each phase's four
entries summing to 1092), generated by ``python3 model/gmsk.py`` into
``rtl/gmsk_pulse.svh``. A mode change waits for a word within 200 steps of
zero and takes effect on a clk_div edge.

The reference-loss detector runs on clk_div. Two 2-flop chains, each
cleared by one level of clk_ref, flag a reference that has stopped high or
low, and a gray count of clk_ref edges covers the rest. The flag clears
pump_enable without a clk_ref register and freezes band, trim and MASH.

5.4 Logic bench
---------------

The ``logic`` bench (``verif/run_logic.py``) runs the logic top on Icarus
under cocotb with the model as the plant: each reference cycle the model
turns band, icp, preset, restart, pump_enable, modulus, DAC code and trim
into the next clk_div edge times, lead and in_window. The plant is the
model's typical plant, not a benched corner. Training uses a bench window
of ±0.25 oscillator cycles through the WINDOW register, because the
product's window would need about 70,000 cycles a decision. The table gives
the scenarios of the CI run of commit 9f0ca5b (372 CPU-seconds, the same
figures as the ``signoff sim`` run of commit 3cf0f01); every scenario
passed, and the Icarus reset test counted no unknown output.

.. list-table::
   :header-rows: 1

   * - Scenario
     - Figures
   * - power-up at 1747.5 MHz with training
     - band 7, lock at 0.769 V, trim 54, mismatch +1.2%, burst 1.39° rms
   * - power-up at 1710 and 1785 MHz (trim written valid)
     - bands 5 and 10, lock at 0.676 and 0.508 V, bursts 1.38° and 1.82°
   * - band search at 20 of the 374 channels
     - 20 locked, vtune 0.448 to 0.786 V, every band equal to the model's
   * - channel hop (DR-7)
     - trim 53 scaled to 61 at 1710 MHz and 46 at 1785 MHz, +0.6% and +0.3%
   * - reference stopped 10 µs in a burst (DR-5)
     - pump cut after 2 clk_div edges, 0.82 pC, holdover -0.58 MHz, relock
       in 113 cycles, trim kept
   * - loss of lock
     - lock_lost after 5 cycles, relock in 787 cycles
   * - trim that cannot succeed (Kmod ×2.5)
     - code 0, trim_out_of_range, low-pass mode, DAC enabled
   * - mode switch in a burst
     - switched at word 184, DAC at code 0 after it
   * - bursts at 1754.8, 1755.0, 1755.2 MHz (DR-8)
     - 1.61°, 1.94°, 1.64° rms, no clipping of N
   * - register writes in a burst
     - 1.49° rms, trim unchanged
   * - trim from ±10% at codes 0, 127, 42 at 0.7 and 1.46 times the
       training gain (four of twelve)
     - mismatch -2.0%, -0.4%, -0.1%, +0.4%

The calibration of the window detector's delay and the TRAIN time-out
brought seven more scenarios. The next table gives them from ``signoff sim
signoff/erdm.toml logic --corner typ`` on the working tree that became
commit 0f4f422 (343 CPU-seconds, 24 scenarios, no failure, no unknown
output in the reset test). The ring plants are the ``lead_delay`` design
bench's periods at codes 0, 1, 15, 16, 30 and 31 at each corner
(``tests/cases/lead_ring_*.json``), read linearly between them; that run
used straight-line estimates in their place, so its codes below are those
of the estimates. The two time-out scenarios move the TRAIN timer forward
rather than run 2^21 cycles.

.. list-table::
   :header-rows: 1

   * - Scenario
     - Figures
   * - calibration on the typ, slow and fast ring
     - ideal code 16.0, 8.25 and 25.48, lead_trim 16, 8 and 25, ring
       enabled 320 cycles, BIAS 372 cycles
   * - calibration with a dead ring
     - code 0, lock 787 cycles after BIAS
   * - code held through a 10 µs reference loss in lock
     - code 16 before and after, ring enabled for no cycle in the loss,
       relock in 125 cycles; a requested recalibration gives 16 again
   * - reference lost during BIAS
     - BIAS runs again on return, code 16
   * - TRAIN that cannot finish
     - train_timeout set, low-pass mode, 8-bit burst at 1.66° rms with no
       DAC code other than zero, the bit cleared by a write

Applied to a copy of the RTL before the reference-loss change of failure
note 4.29, ``tests/faults/lms_sign.patch`` raised the bench's failures from
1 to 7. The sign-off's fault check repeats it on the present RTL.

6. Benches and CPU time
=======================

The CPU times below come from the CI run of commit 4f84753 (``bash
.ci/run`` in a clean clone, HOME empty, nothing else running), with other
benches beside each. The command benches print their own CPU time; the
plain decks print none, so their figure is each run's wall time under that
load, an upper figure for the CPU of its single ngspice thread.

.. list-table::
   :header-rows: 1

   * - Bench
     - Contents
     - CPU at one corner
   * - osc
     - 32 transients of 2.8 ns, 16 bands at vtune 0.3 and 0.9 V, with
       divider loads
     - at most 4.5 min (wall)
   * - divider
     - chain at the 4.0 GHz margin clock, every modulus 16 to 31 once
     - at most 4.9 min (wall)
   * - duty
     - divide-by-2 and buffer at 3.5 and 4.0 GHz, 20 mismatch samples at slow
     - at most 30 s a sample (wall), 7.8 min for the 20
   * - pump
     - Icp, Icp·R2, mismatch and compliance
     - 6 to 8 s (ngspice's analysis time)
   * - ref_loss
     - squarer with the reference stopped and seeded noise
     - at most 1.9 min (wall)
   * - model
     - 16 bands at 5 vtune points, Kmod at five channels in one deck a
       channel, 24 charge kicks and tank noise, pump charge at 11 points
       and three vcp levels for icp codes 4 and 0 and noise, filter, DAC,
       edge jitter, four decks side by side, then the model's rows with the
       three trainings in processes of their own and the event loop's
       folded MASH term at five channels (2.7 to 3.0 min of CPU)
     - 17.2, 17.3 and 19.1 min at typ, slow and fast, rows included
   * - logic
     - 24 scenarios around the model and the Icarus reset test, no
       corners
     - 3.3 min
   * - loop
     - oscillator fit and build-up run, DAC gain and step, alignment and
       filter benches, then the offset runs beside the cycle run's prefix,
       then the settling run, three step runs and the cycle run side by
       side, then the model's phase and channel steps
     - at typ: block benches 5.2 min, offset runs 8.4 min for the three,
       prefix 2.6 min, settling run 12.1 min, each step run 11.4 to 11.5
       min, cycle run 12.6 min; 75.2, 74.1 and 88.0 min at typ, slow and
       fast
   * - spur
     - oscillator scan and fit, alignment, pump operating points, two
       prefixes and two runs in lock side by side, at slow only
     - 11.5 min

The design benches run by hand and kept out of CI take about 31 minutes of
analysis a corner (``charge``, three vcp levels and both currents), 7 to 10.5
minutes (``pfd``, with the bisection of the lead decision and the window
edges) and 3.3 to 5.0 minutes (``drift``, five supply and temperature
conditions), as measured in their own design runs; the charge bench on
the 25 ps grid took 32 minutes of analysis at slow. The CI run of commit
4f84753 took 52.0 minutes on 8 cores and 380 CPU-minutes, with the unit
tests (11.2 minutes) beside the sign-off's rows (42.2 minutes) and the
planted faults (9.7 minutes) after them, and ended with SIGNOFF OPEN. The
CI run of commit f22d0f3 ran the same benches in 98 minutes and 705
CPU-minutes on the machine of that session. Both are over the 30-minute
aim and the 200 CPU-minute aim, which stand in the pending list
(ci-cpu-time).

7. Open items
=============

The rows and parts that are not met or not built are listed in
``signoff/pending``, which CI prints after the sign-off run, each with its
figure or the reason it is not built. They include the oscillator, which
does not start at slow transistors, 1.14 V and −40 °C, the 1710 to 1785 MHz
jump, which does not settle in 20 µs with the shipped logic, flat_matched
at slow, the two-point residual's convergence, the pump's training-current
zero at slow and vcp 0.85 V with its steer buffer, its segmented switches
and quiet code changes, the lead decision against that zero, the retrain
timer and the drift of Kmod, the OpenROAD flow, the logic's repairs of the
third review, and CI's CPU time.
