=======================
ERDM design failures
=======================

Each entry names the failure, its cause and its fix, in the order met.

1. Divide-by-2 and output buffer
================================

1.1 Divide-by-2 never toggled
   A separate tail device under the clock pair ran in triode at 1.2 V, so
   each latch got 0.7 mA and its hold loop gain was about 1. The tail was
   removed, and the AC-coupled clock switches now act as the tails.

1.2 Balanced divider held at its metastable point
   A symmetric netlist never leaves the metastable state in simulation. The
   bench sets an initial condition on the master latch, which names an
   internal node that an extracted view must keep.

1.3 Duty cycle 50.66% at slow
   A resize reached only part of the pair devices and left a 44 mV offset on
   the master latch. Every pair device is now 12 µm.

1.4 Misleading low-frequency check
   At 500 MHz both latches are transparent together and the divider races.
   This is the topology's lower limit, so checks run at 3.4 to 4 GHz.

1.5 Buffer tail current short of its mirror ratio
   The short tail device at about 0.3 V drain voltage gave 5 mA for 6.6 mA.
   The mirror ratio was raised to 1:14 with a 48 µm input pair.

2. Charge pump, bias and loop filter
====================================

2.1 Pump mirrors 20% high
   Low output resistance of the NMOS devices with the input diode at 0.29 V
   and the outputs at 0.6 to 0.75 V. The input diode, its copy and the
   outputs are now cascoded to one drain level.

2.2 Cascode level too low
   The output devices sat at 0.07 V and dn rose 15% over vcp 0.3 to 0.9 V.
   The level-setting device was resized to about 0.25 V.

2.3 Bias amplifier offset of 7.9 mV at fast
   A PMOS pair at 0.3 V common mode had little gain. The reference moved to
   vdd/2 across two copies of R2, with a weak-inversion NMOS pair and Miller
   compensation.

2.4 Bias amplifier dead at slow
   Longer loads could not carry the tail current. The core current was
   lowered to about 7 µA.

2.5 Off-branch node collapsed in one-sided pulses
   The steering node drifted to 0.16 V and 1.05 V and disturbed the mirror
   gates. It is now clamped from an rppd divider.

2.6 Preset too slow
   C2 charged through R2 and was 12 mV short after 3 µs. A 2.5 kΩ divider,
   gated by preset, now drives C2 directly as well.

3. Modulation datapath
======================

3.1 Phase bound exceeded in the datapath bench
   The bench counted phase from the end of warm-up and took in the MASH's
   starting residue. Phase is now counted from reset.

3.2 Integer part one clock early not caught
   Mean and range checks missed it. A zero-mean check of the accumulated
   phase was added and is exercised by a planted test bug.

3.3 Unknowns reported where none were printed
   ``$isunknown`` on a concatenation misreported in Icarus 13, so the check
   uses a reduction XOR compared with ``1'bx``.

3.4 Unsigned compare in the range check
   A 4-bit unsigned operand made the compare unsigned. It is cast to int.

3.5 d_cosim model path lower-cased
   ngspice lower-cases the model line, and a missing image gives only a
   warning with every output at zero. The image is compiled into each run
   folder under a lower-case name, and the loop bench checks for it.

4. Closed loop
==============

4.1 Settling run at 8 s a reference cycle
   The first settling deck held about 680 transistors (the PFD alone 354,
   most of them in the lead and window retiming) and the bridges of the
   co-simulated logic doubled the time points. The retiming moved to its
   own block, which feeds only the logic and is left out of the settling
   runs, static settings share one buffered level each, and the modulus
   bridges have 50 ps edges.

4.2 Logic stepped twice a divider cycle
   The settling run locked with vtune walking away, and the modulus mean
   seen by the loop was 26.66 for a channel of 26.8145. The input bridge of
   the co-simulated logic had a band between its two thresholds, so each
   rising clk_div passed through the unknown state and Icarus saw two rising
   edges (0 to x, x to 1). The MASH stepped twice a cycle and the loop saw a
   subsampled sequence with the wrong mean. The bridge now has one
   threshold at vdd/2.

4.3 Lead decision moved by the window split
   With the window detector in its own block, lead sampled the buffered up
   pulse, whose sharp edge moved the decision below -20 ps. One buffer with
   10 fF of wire load in the sampling clock puts it between -20 and +20 ps
   again at typ.

4.4 Modulus one nanosecond late in the fitted divider
   The loop locked 30 mV below the preset voltage chosen to lock it. The
   d_cosim output delay defaults to 1 ns, so the fitted divider counted the
   first nanosecond of each cycle at the old modulus, which leaves a
   frequency error of the order of the modulus variance. The delay is set
   to 20 ps.

4.74 Halved-mirror fault unjudged at fast
   In the CI run of commit 6f0d615 the halved-mirror fault's model bench
   stopped at fast with "no settling to 1710.0 MHz within 5200 cycles", so
   no row of that run had a value and the fault was judged failed for want
   of the bandwidth row. A jump that does not settle now leaves the settle
   row with a note and no figure, and the other rows are still computed.
   With the patch applied (``signoff sim`` of the model bench at fast on
   commit b969bb7) the bandwidth row read 0.39 to 0.52 MHz
   against its 0.7 MHz floor, so the fault is caught there, and the
   1785 to 1710 MHz jump printed its note.

4.75 Channel jump settled only in the model (open)
   The README and the datasheet gave the model's 12.42, 15.06 and
   10.29 µs (CI run of commit 4f84753) as the settling row met. The model
   scales the trim into the new band, but 1710 and 1785 MHz lie in
   different bands, and the shipped sequencer keeps a trim only in the
   band where it was trained. After the band search it finds no valid trim
   and trains again. 1024 reference cycles after lock the pump drops to an
   eighth and the training pattern moves the carrier through both points
   until the training ends. The offset tracker alone runs 32768 reference
   cycles (252 µs) before the first decision. The row is now listed as
   unmet with the shipped logic until training at both band ends is built
   (rv-15-band-hop).

4.76 Power of an earlier design in the documents
   The README and the datasheet gave 25.6, 18.6 and 34.3 mW at typ, slow
   and fast from the CI run of commit 4f84753, before the present first
   and second CML 2/3 cells, whose block figures already summed past
   25.6 mW. They now give 31.85, 23.42 and 42.48 mW at typ, slow and fast
   from the loop bench of the CI run of commit 702dc06, on the schematic
   of the present circuits.

5. Oscillator
=============

5.1 No proper oscillation in the first cut
   Pairs of 16 and 32 µm drew 0.77 mA with only about 0.6 V of gate drive
   at a tank common mode near 0.6 V. The widths were tripled, which gives
   4.5 mA and a 1.1 V amplitude within 1 ns at typ.

5.2 Overlap dip at the MSB
   The 7-to-8 step was 10% larger than its neighbours because the small LSB
   cell does not scale with area. The LSB capacitor is 1.6% over its share
   and bits 2 and 3 under theirs, which gives 57.8 to 63.6% at typ.

5.3 Kmod falling across vmod
   With its gate on the tank, the modulation varactor worked on the tail
   of its C-V curve and Kmod fell from 2.57 to 1.04 MHz/V. It is now coupled
   through 40 fF with its gate biased at 0.85 vdd (2.19 and 1.98 MHz/V).

5.4 Kvco droops at both ends of vtune (open)
   The wide tank swing smears each varactor slice over about 0.5 V and the
   gate bias cannot exceed vdd, so Kvco spans 68 to 107 MHz/V. Spreading the
   bias taps moved it only a few MHz/V. It stays in the pending list.

5.5 vtune lifted by the oscillation
   The varactors rectify the tank swing and lift vtune by about 34 mV above
   a source behind 42 kΩ, settling in about 20 ns. Every bench measures
   after that, as the loop filter would see it.

5.6 No start at slow transistors, 1.14 V and −40 °C (open)
   At ss, 1.14 V and −40 °C the tank swing after a kick decays at every
   band and tuning voltage tried, loaded as in the loop, and also with the
   vco and coil alone. The same deck starts when any one of the three is
   relaxed (tt, 1.2 V or 25 °C). These runs were made outside the project's
   benches and are not kept. The complementary pair has no tail and no
   bias, so its current is set by vdd against Vthn + Vthp, and at this
   crossing both pairs sit near threshold. The osc bench never ran the
   crossing, and it reads the frequency 0.8 to 2.8 ns after a 2 pC kick
   without checking that the swing holds, so a tank that rings down still
   gives a figure. No fix is built yet, and carrier_low, carrier_high and
   band_overlap stand unmet at that crossing in the pending list.

6. Divider chain
================

6.1 Three-level CML latch would not hold
   Body effect raised the threshold of 3 µm upper pairs to about 0.6 V. The
   upper pairs went to 10 µm and the clock pairs to 8 µm.

6.2 Source-follower level shift too large
   With body effect the followers dropped about 0.6 V. A differential level
   shifter with a common resistor now sets the output common mode.

6.3 Short first cycle after restart
   The all-ones restart state rippled through to the last modout at
   release. Restart now forces out = 1 in the CML cells and out = 0 in the
   TSPC cells, with the last TSPC cell clocked without inversion.

6.4 Restart count depending on frequency
   Force devices on the master latches, driven through a slow buffer, left
   a latch half set near a clock edge. Only the slave latches are forced,
   from buf_2 cells.

6.5 Second CML cell balanced at slow
   Hold-mode regeneration was too weak for the small clock from the level
   shifter. The regeneration pairs went to 16 µm with about 0.4 V of swing.

6.6 Missed swallow at slow and 4.0 GHz
   Six cycles counted one short, all with p0 = 1. The first cell's
   end-of-cycle gate took the prescaler output through the level shifter
   that drives the next clock, 72 to 106 ps late at slow. The gate now takes
   the slave output directly, and modin is shifted inside the cell. The end
   of cycle latches and shifters run on less current, which holds the two
   CML cells at 8.05 mW.

6.7 Drawn cell miscounts after extraction
   The first drawn cell (``layout/div23_cml.py`` on commit 3a130d4, DRC and
   LVS clean, schematic of the 6x end-of-cycle path and 4x shifters)
   carried 20 to 50 fF of extracted wiring on each inter-stage net, against
   the 3 fF that the schematic assumed, because its nets reached a channel
   of Metal4 tracks above the vdd rail through Metal3 verticals of 10 to
   20 µm. In the divider bench with the extracted cell (``signoff sim``,
   layout key added in a scratch copy) every odd modulus counted one short
   at typ and 4.0 GHz, and the cell alone (div23 bench) counted 4 and 3 by
   turns with p held at 1 at typ and did not toggle at slow and 3.5 GHz.
   Scaling the end-of-cycle path and the shifters to the prescaler's
   current alone did not cure it (6.8, 6.9).

6.8 Drawn tails weaker than the schematic's
   With the same nbias the extracted cell drew 2.87 mA at slow against
   3.58 mA for the schematic, and its latch swing was 0.28 V against 0.39 V
   (div23 deck at 1 GHz with p held at 0, ``signoff sim`` with and without
   ``--schematic`` on a scratch copy with the 11-unit tails not yet drawn).
   The schematic's tails (w=36u, ng=4) have 9 µm fingers, which at slow
   carry 22 % more than nine 4 µm fingers (331 against 271 µA at 0.46 V
   gate and 0.15 V drain, ngspice operating point at ss and 125 °C), so the
   schematic's "9x" tail ran at some 11 units of its 4 µm reference device.
   The tails are now drawn and written as 4 µm fingers equal to the
   reference device, 11 or 16 of them, and the reference is one such
   finger.

6.9 Wiring of the drawn cell against the latch current
   With those tails and the channel above the vdd rail the extracted cell
   counted right at typ and fast but held single-cycle pulses (q, modout,
   sw) to +0.06 to +0.10 V at slow, against +0.17 to +0.38 V on the
   schematic (div23 deck at 3.5 GHz with p held at 1, inner nets saved,
   ``signoff sim`` with and without ``--schematic`` on a scratch copy). The channel now lies between the upper pairs and the loads,
   nets that do not overlap share a track, and the halves of a
   differential net run two tracks apart, which cut the wire lengths by a
   fifth to a third. The toggle loop (m1, s1, g1) and the end-of-cycle path
   (m2, s2, g2, modout's shifter) run on 16 units with 1.5 µm wide loads,
   the shifters of out and modin on 11, and the inverter of p is four times
   larger, beside the swallow gate. The extracted cell alone then counts
   right at every case at typ and fast up to 4.0 GHz and at slow up to
   3.5 GHz.

6.10 Drawn cell short of 4.0 GHz at slow
   At slow and 4.0 GHz the extracted cell alone still miscounts: 1 of 10
   cycles with p held at 0, 10 with p held at 1 and 5 with p toggled, and
   its highest clock is 3.50 GHz, where typ and fast reach 4.25 and 4.75 GHz
   (div23 bench in the CI run of commit 6f0d615). With p held the
   schematic counts right up to 4.0 GHz there. In the divider bench at slow
   and 4.0 GHz the chain with the extracted cell miscounts 22 of its 22
   cycles, while typ and fast count right (``signoff sim`` of the divider
   bench with the layout key added, on a scratch copy of the design of
   commit 9a5b67d), so the loop configuration still
   simulates the schematic. On the schematic at slow the div23 bench's
   own rule, which reads p at the clock edge after modout's rise, judges
   all ten p-toggled cycles wrong at every clock from 3.0 GHz (30 errors,
   ``signoff sim --schematic`` on commit 9a5b67d), although the counts
   alternate 3 and 2 there; this was not traced. Next steps: that rule at
   slow, the clock and q wires (136 and 111 µm, 47 to 51 fF) over the four
   latches and the three gates that q drives, and the chain's first cell
   at slow.
   The bench's p-toggled verdict at slow was the deck's, not the rule's or
   the cell's: p came from a buf_1 source timed 0.35 periods after the clock
   edge, and its 30 µm of gate load slowed it so that p and p_b crossed some
   35 ps before the edge that reads p, so the cell kept the level that p had
   just left. The deck drives p from buf_8 a quarter period after the edge,
   and the schematic at slow then counts right up to 4.0 GHz. The cell's
   own miss was mended as 6.13 and 6.14 tell.

6.11 Cycle run walking after the larger first cell
   With the 16-unit clock pairs the loop bench's cycle run walked by
   -8.68 ps a cycle at typ, and cycle_start read 76.7 ps at typ and
   108.3 ps at fast against 50 ps (loop bench on commit 5290883,
   ``signoff sim``). The bench fits its oscillator with the first 2/3 cell
   hung straight on the tank, which now loaded the tank more than the
   chain's 250 fF input coupling does in the cycle run, so the cycle run's
   oscillator ran faster than the fit. The fit's first cell now takes the
   chain's input coupling, and cycle_start reads 35.6, 36.9 and 30.7 ps at
   typ, slow and fast (loop bench on commit 6f0d615).

6.12 Model bench stopped at slow by the later first clk_div edge
   In the CI run of commit 6f0d615 the model bench stopped at slow with "no
   crossing to read the slew at", so its rows went unmeasured there and
   the halved-mirror fault, which reruns it, could not be judged. The Kmod
   deck's first point ran to 4.5 ns, and with the 16-unit cell the slow
   chain's first clk_div edge after restart came after that (at typ it came
   at 4.15 to 4.23 ns). The point now runs to 5.5 ns, and the model bench
   at slow and fast (``signoff sim`` on commit 519fba3) measured every row,
   each met but flat_matched at slow (0.53 dB, pending as before). This fix
   has not yet been through a CI run.

6.13 More current in the drawn cell
   Scaling the latch and gate tails to 20 units with loads shortened by the
   same factor, and the regeneration pairs to the track pairs' 14.5 µm,
   made the extracted cell alone count right at slow up to 4.0 GHz (div23
   runs on an extracted netlist edited to those sizes, then on the drawn
   cell, ``signoff sim`` at slow). In the divider bench at slow and 4.0 GHz
   the chain then made no clk_div edge at all. The first cell's output
   reached the second cell at only 0.3 V peak to peak at 2 GHz (q inside
   the first cell swung 0.35 V), and the second cell sat balanced with
   that clock. Extra current in the first cell's output shifter raised the
   output to 0.4 V and did not wake it, nor did tails left at 16 units.

6.14 Narrow regeneration pairs stall the second cell
   With the first cell's regeneration pairs at 14.5 or 18.8 µm the second
   cell, the same subcircuit, stalled in the chain at slow, and with
   23.2 µm pairs in both cells the first cell alone still missed 3 of 10
   cycles with p held at 1 at slow and 4.0 GHz (12 ns chain runs and div23
   runs on the drawn cell, edited copies of ``signoff sim`` decks). The
   regeneration pairs of the first cell are now 14.5 µm and the second cell
   is a subcircuit of its own with 23.2 µm pairs, which hold on the part of
   the tail current that a 0.3 V clock leaves them. The layout leaves a
   free Metal4 track between any two channel nets, which cut the cell's
   coupling capacitance from 400 to 329 fF. The extracted cell alone then
   counts right at every corner (highest clock 5.00, 4.25 and 6.00 GHz at
   typ, slow and fast), and the divider bench with it counts right at all
   three (``signoff sim`` of the design of commit 32ffc37).

6.15 Channel agreement at fast with the extracted cell in the loop (open)
   With the layout key of the first cell in the loop configuration (design
   of commit 32ffc37, ``signoff sim`` of each bench at typ, slow and fast)
   the divider counted right, the oscillator met its rows (carrier_low
   1601.5, 1544.4 and 1659.1 MHz, carrier_high 1875.9, 1820.2 and
   1928.6 MHz, band overlap from 46.8 %), the model bench at slow met every
   row but the pending flat_matched, and the loop bench met every row at
   typ and slow: power 31.5 and 23.1 mW, lock drift 4.21 and 1.83 ps,
   two-point residual 13.83 and 12.95 %, phase agreement 1.90 and 5.42 %,
   channel agreement 1.87 and 10.82 %, cycle_start 30.6 and 36.0 ps. At
   fast the channel agreement read 20.85 % against 20 % (13.14 % in the CI
   run of commit 6f0d615), every other row met. The transistor run's
   channel step hardly moved (103, 68, 27 ps against 102, 67, 27 ps every
   16th cycle), but the model's did (111, 74, 33 ps against 116, 78, 36 ps).
   The drawn cell's clock wiring lowered the preset band by 6.5 MHz, so the
   bench's channel for vtune 0.63 V moved from 27 + 696326/2^20 to
   27 + 642944/2^20, and the offset runs, read over 24 cycles of that
   channel's MASH phase, put the pump gain at 108.4 µA instead of 113.7 µA.
   The same bench at fast with the schematic cell (design of commit
   32ffc37 without the layout key, ``signoff sim``) picked 27 +
   695582/2^20, read a pump gain of 115.6 µA and a channel agreement of
   6.2 %, so the figure follows the channel that the bench picks by some
   15 points. The loop configuration keeps the schematic until the model's
   pump table no longer follows the MASH pattern of that channel.

7. DAC
======

7.1 Plain mirrors in the output fold
   Code zero sat 3.4 mV from the enable-low level and INL was 6 LSB because
   the diode and output devices sat at different drain voltages. The
   mirrors are now low-voltage cascodes.

7.2 Fold diode collapsed at full scale
   One shared cascode bias left the PMOS fold at 0.21 V at trim 127 and
   code +255. Separate bias taps fixed it.

7.3 Output pole at 4.7 MHz
   About 4 pF of mirror gate on the summing node made a second pole. The
   lower devices are small and only the cascodes are large.

7.4 vmod above 0.85 V at fast
   The LSB rises 8% at fast while the mid level rises to 0.63 V. The
   nominal current was lowered, which gives 0.44 mV a code at trim 42; the
   trim of the loop settles near 52.

8. Squarer and PFD
==================

8.1 Lead decided 110 ps late
   A flop clocked by dn sampling up pays its own setup time. Its clock is
   delayed by buffers to cancel it.

8.2 Lopsided lock window
   Sampling up on a delayed reference depended on the reset loop. Both
   pulses are now delayed by the same chain and sampled by the other edge,
   which gives ±1.5 ns.

8.3 Net-width offset of 13 ps at zero error
   The bench's clk_div had a slower edge than the squarer's output. The
   bench now drives it with a matching buffer.

8.4 Window detector enabled with the pump
   No document said what drives the window detector's enable, and the pfd
   and loop decks share one enable net between the PFD and the window
   detector, so a user would tie it to pump_enable. Its flops are then held
   in reset while the pump is held, lead reads 0, and the band search takes
   every trial that counts exactly 128 edges as fast. With lead held low
   while pump_enable is low (an edited copy of ``verif/tb_band_search.sv``
   run in Icarus on commit 98c3fdc) the search picked a band one too low
   for the 3441.1, 3535.2 and 3567.5 MHz targets, 3 of its 8 cases, where
   the unedited bench passes all 8. The datasheet now states that the
   enable is tied high and never to pump_enable.

4.5 Cycle run lost its first reference edge
   The reference sine started at its delay, and the AC-coupled squarer
   missed its first crossing, so the first divider edge after restart met
   no reference edge and held dn for a whole period. The sine now runs from
   the start with a phase offset, and restart is released at 6 ns.

4.6 Correction measured from zero error
   The pump gives no net charge at a PFD time error of about 217 ps at typ
   (offset bench), so an offset of 200 ps from zero error asked for almost
   nothing. The offset bench now finds that error at each corner, the cycle
   run places the reference 200 ps beyond it, and the called-for charge is
   counted from it. The probe's sign was also read the wrong way round.

4.7 Two-point residual buried in the settling of vtune (closed by 4.39)
   The low-pass step of 1092 words moves vtune by about 1.3 mV, less than
   the drift of vtune that the settling from the preset leaves, and the
   first residual read 162%. A fifth settling run without a step is now the
   reference from which both step responses are taken.

4.8 Lock drift after the channel step
   In the CI run the channel-step settling run drifted 40.8 ps between its
   last two windows at typ and 46.4 ps at slow, against 20 ps. The run ends
   1.8 µs after the step, inside the tail that the R2-C2 zero (132 kHz)
   leaves. The phase-step run, 0.2 µs shorter in an earlier trial, had the
   same tail. Most of the drift was the fitted divider's miscount (4.11).
   With the divider counting the sum of moduli and the MASH phase taken out
   of the time errors, the channel run drifts 0.4 to 1.4 ps over the three
   corners and the phase run, now 2.8 µs long, 1.8 to 15 ps (loop bench,
   signoff sim at each corner).

4.9 Time-step failure at ref_in at fast
   At fast, the channel-step settling run stopped at 0.21 µs with "timestep
   too small" at ref_in, the node between the 50 Ω source and the squarer's
   coupling capacitor, which carries no capacitance of its own. ref_in now
   carries its pad and wire load (see 4.15 for the rest of the fix).

4.10 Two-point residual, second attempt (closed by 4.39)
   Against a run without a step, the residual read 109% at typ and 136% at
   slow. Both step runs share the MASH sequence, so their difference should
   be the low-pass step alone (about 1.3 mV), yet it wanders by about
   1.5 mV. The wander of vtune under the 8-cycle average, not the DAC gain
   (trimmed to 0.475 mV a code for 992 Hz), sets the figure.

4.11 Fitted divider counting at the old rate
   The phase accumulator of the first settling runs integrated f/M with M
   read from the modulus bridges, which move 20 ps after each clk_div edge
   with a 50 ps ramp and up to one time step of bridge delay. Every cycle
   whose modulus changed was too long or too short by a fraction of a
   cycle, so the run without a step wandered by about 30 ps and two
   machines gave 40.8 and 16.3 ps of drift for one channel step. The
   accumulator now counts oscillator cycles and clk_div rises where that
   count reaches a boundary that the co-simulated wrapper holds at the
   running sum of moduli. The wrapper adds each modulus six oscillator
   cycles after the edge, so no bridge timing enters the count.

4.12 Trapezoidal ringing in the fitted divider's output
   The new divider placed its edges 1 to 5 ps away from the exact sum of
   moduli. The 200 ohm and 2 fF at its output have a 0.4 ps time constant
   against a 100 ps step, and trap integration rang from point to point by
   20 mV. The RC is gone and the edge is a ramp linear in phase, so the
   interpolated crossing is exact. The edges now lie within 5 fs of the
   sums (test_divider_model.py).

4.13 Datapath never reset under a preroll
   With the wrapper's preroll the modulus stayed unknown. The datapath's
   registers reset on a clk_div edge while rst_n is low, and the loop decks
   make no clk_div edge before rst_n rises. The wrapper now pulses the
   datapath's reset when rst_n rises and then runs the preroll. d_cosim
   also starts its inputs from an unknown level, so the boundary is added
   to only on clean rising edges of update with a known modulus.

4.14 Cycle run placed against a settling squarer
   With the preroll in place, the cycle run's time errors less the MASH
   phase still started 269 ps above the lock offset plus 200 ps at typ and
   fell by 125 ps over the ten cycles. The squarer's delay settles over
   about ten reference cycles from the operating point (611 ps on the first
   edge, 413 ps in steady state at typ), and the prefix read it from its
   first edges. The alignment bench now runs twelve cycles with the PFD
   and its window detector as the load and reads the delay from its last
   edges, and the cycle run starts the squarer's input at the level it
   holds in steady state at the sine's starting phase.

4.15 Time-step failure in the Schmitt stage at fast
   With the pad load on ref_in and 5 fF on every squarer node, the fast
   phase-step settling run still stopped at 0.76 us with "timestep too
   small" at the Schmitt stage's node low_mid. The regenerative edge of the
   stage at -40 C had only junctions and 5 fF to charge. The two feedback
   nodes and trig_out now carry 20 fF, which is what the wiring to both
   feedback gates adds, and the same run goes to its end.

4.16 Coarser time step stopped the fast corner
   To save CPU time the settling runs' step limit was raised from 100 ps to
   250 ps. At fast, three of the five runs then stopped with "timestep too
   small", two of them at the PFD's reference buffer at 0.1 us. The limit
   is back at 100 ps. The runs' lengths were cut instead: the two-point,
   low-pass and reference runs step at 0.15 us and end at 1.0 us, since
   they start at the lock offset and the three share every transient
   before the step.

4.17 Two-point residual, third attempt (closed by 4.39)
   Against the reference run, which shares the MASH sequence and steps the
   fitted oscillator ideally, the residual reads 58.2% at typ, 31.9% at slow
   and 45.8% at fast (loop bench, signoff sim at each corner). The
   difference of the low-pass and reference runs is not a clean step
   response: it wanders by about 1 mV under the 8-cycle average after the
   step, against a 1.3 mV step. The pump's zero of net charge lies inside
   the MASH swing at typ and slow (297 and 219 ps in the CI run), so a few picoseconds of
   mean phase shift change how the MASH phase folds through the pump's
   characteristic, and vtune moves with it. Next step: move the zero out of
   the swing or make the characteristic linear across it, as the charge
   bench of the PFD and pump shows it.

4.18 Cycle run walking at slow (closed by 4.39)
   At slow the cycle run's time errors less the MASH phase start 5 ps from
   the lock offset plus 200 ps and rise by 7.6 ps a cycle, so the tenth is
   63 ps away against the project's 50 ps. The transistor oscillator in the
   cycle run runs about 3 MHz below the frequency that the fit to the
   oscillator bench gives at the preset voltage, and the channel is chosen
   from that fit. Next step: choose the cycle run's channel from the
   oscillator's frequency in the prefix, whose pump is held.

   With the lock point of 4.31 the slow cycle run starts 4 ps from the
   lock offset plus 200 ps and still rises by 6 to 9 ps a cycle, so the
   tenth lies 62.9 ps away (design run of commit 37da3e1); placing the
   run better does not touch the walk. The oscillator bench's finding of
   4.33 suggests part of the cause: the tank starts from an initial
   condition and the varactors' lift of vtune decays over some 40 ns,
   which spans the whole cycle run.

4.19 Cycle run at fast without net charge (closed by 4.31)
   At fast the cycle run counts right and starts 24 ps from the lock offset
   plus 200 ps, but the pump delivers 0.055 of the charge that its time
   errors call for, against at least 0.5 (CI run; a run by hand with the
   loop bench's functions gave 0.081 from a slightly different start). The
   offset bench fits a line through three offsets (0, 200 and 400 ps) and
   puts the zero of net charge at -38.5 ps at fast, so the lock offset that
   the run starts from may be misplaced where the characteristic is not
   linear. Next step: take the offset from the charge bench of the PFD and
   pump, which sweeps -1.5 to +1.5 ns.

4.20 Cycle run's operating point at fast
   With the squarer's input held at its steady-state level, the fast cycle
   run stopped at its first time point ("trouble with node up"). Levels
   10 mV to either side converge. The bench now retries with the input
   nudged by +10 mV, then -10 mV, when the operating point fails, and says
   so in its output.

4.21 Pump offset from switch timing
   The charge bench of the PFD and pump (``benches/pump_charge.sp``, time
   error taken at the PFD pins, -1.5 to +1.5 ns) puts the zero of net charge
   at +162, +154 and +147 ps at full current and +262, +427 and +236 ps at
   the training current at typ, slow and fast. Runs on copies of the
   circuits at typ showed the cause in the pump's steering. The up switch
   turns on before its idle partner turns off, so the two share current
   and up loses charge. The idle dn switch turns off before the main one
   turns on, so the sink node is refilled from vcp. The dn switch also
   turns off 303 ps after dn falls, because its drivers run from vcas.
   Making the idle gates exact complements of the main gates brought the
   offset to 23 and 80 ps in the copy, against 165 and 265 ps. Next step:
   drive each switch pair from complementary, delay-matched signals and
   give the vcas-supplied drivers more strength. Note that the loop bench's
   own offset runs read cycles 2 to 8 while vcas settles over about 300 ns,
   which likely misplaces their zero (+297, +219 and -38.5 ps in the CI run) and bears on
   4.19.

   Both switch pairs are now driven from complementary paths of equal
   depth (4.22), the vcas drivers have 4 µm PMOS pull-ups fed by a six-unit
   replica, and the up switches are cascodes (4.24, 4.25). The charge bench
   puts the zero at -4.4, -22.9 and -14.4 ps at full current and -4.3, -7.0
   and +3.1 ps at training current at typ, slow and fast. The gains on the
   two sides of it differ by at most 4% at full current and 11% at training
   current (fast). The window detector's lead decision at 0 ± 20 ps needs
   no change. The zero still moves with vcp (4.26).

4.22 Idle gates one NAND edge apart
   The first complementary drive split each pair after its NAND, the main
   gate through an inverter and the idle gate through a transmission gate,
   with both dn drivers from vcas. Run alone at typ with vcp held at 0.6 V,
   the pump gave zero net charge at -47 ps at full current. Every idle
   turn-off began with the NAND's slow falling edge and every main turn-off
   with its rising edge, so the two switches of a pair did not turn off
   symmetrically, and the dn switch turned on 48 ps after its idle partner
   turned off. The split now sits ahead of the NAND, so both paths of a pair
   end in the same NAND edge, and the vcas drivers have 4 µm PMOS pull-ups.

4.23 Cross-coupled latch on the switch gates
   A weak cross-coupled inverter pair between the two gates of each switch
   pair was tried to force their crossings together. It slowed every edge by
   10 to 20 ps and moved the zero from 31 to 44 ps at full current and from
   31 to 64 ps at training current (pump alone at typ). It was removed.

4.24 Pump offset following vcp
   With the switch timing fixed, a shortened charge bench (seven errors
   within ±600 ps) put the zero at -23 and +19 ps at typ and -38 and +37 ps
   at slow (full and training current), but the pump alone at typ gave -9 ps
   with vcp held at 0.6 V and -144 ps at 0.4 V. The up switches were plain
   switches, so the source node, about 190 fF of segment drains, sat at vcp
   while up was on and at steer while it was off, and each cycle moved
   C·(Vsteer - Vvcp) into vcp. This charge does not scale with the pump
   current, so at the training current it moves the zero eight times as far.
   The up gates now swing between vdd and pcas, so the conducting up switch
   is a cascode like the dn switch. pcas comes from a replica of the switch
   density (xmus) over a long PMOS (xmub).

4.25 Slow turn-on of the cascoded up switch
   The first cascoded drive used a NOR and an inverter from vdd to pcas. The
   up switch conducts only once its gate is near pcas, and the inverter's
   NMOS works against body effect there, so the switch turned on 55 to 115 ps
   after its idle partner turned off and the source node kept part of the
   charge (zero at 31 to 123 ps, pump alone at typ). The up current was also
   3% below dn, because the segments had 0.2 V of VSD against 0.47 V at the
   reference diode. The last stage is now a NAND to pcas with 6 µm NMOS, the
   reference diode has its own cascode (xmpdc) at the segments' drain level,
   and xmub is 4 µm long, which leaves the segments 0.33 V. With xmub at
   2 µm the pump bench's compliance at slow was 5.8%, against 3.6% now.

4.26 Pump offset still moving with vcp (closed at full current by 4.45)
   The charge bench presets vcp to vdd/2. Run alone at typ with vcp held,
   the pump gives zero net charge at -66, +17 and +145 ps at full current
   with vcp at 0.4, 0.6 and 0.8 V, and at -315 and +28 ps at training
   current with vcp at 0.4 and 0.6 V. At 0.8 V the training current leaves
   -11 fC a cycle, which puts the zero beyond +1 ns. The same runs on the
   pump of 4.21 gave -49 fC at full and -40 fC at training current at
   0.8 V. Above about 0.77 V the up switch leaves saturation (source at
   0.87 V at typ) and the source node follows vcp again. Below that the
   likely cause is that the 0.13 µm switches are weak cascodes, which is not
   yet shown. Next step: run the charge bench with the filter preset to 0.35
   and 0.85 V, then try longer switches or a steer node driven to vcp.

4.27 Training correlation with the wrong sign
   The first written form of the windowed trim lowered the code when the
   accumulated correlation was positive, on the reasoning that a high-pass
   gain too large makes the divider edge lead early in each half-period.
   The model showed the opposite: averaged over the pattern with the MASH
   phase taken out, the edge is about 9 ps late at the start of the positive
   half-period at trim 75 (gain 19% high) and early at trim 30. Once the
   pattern repeats, the error follows the gain error times the pattern's
   zero-mean phase, a triangle, with almost no phase turn at a 2.5 µs
   half-period. The model and the RTL raise the code on a positive sum, and
   an open-loop two-point test through the logic top lands on the matching
   code from 20 and 120 (``tests/test_rtl_logic.py``). The reversed sign is
   kept as the planted fault ``tests/faults/lms_sign.patch``.

4.28 Reference-loss detector tripping on the MASH's own jitter
   A single clk_ref toggle synchronised into clk_div gave 295 false trips in
   20,000 cycles with clk_div at 7.7 ± 1.1 ns, because one clk_div period
   then holds two reference edges often enough to hide a toggle. A 2-bit
   gray count of clk_ref edges gave none (``tests/test_rtl_logic.py`` at
   5.5, 7.7 and 9.1 ns).

4.29 Reference-loss cut after four clk_div cycles
   With the gray count alone, the pump was cut on the fourth clk_div edge
   after the missing reference edge (two synchroniser stages, the edge test
   and the two quiet cycles). In the logic bench's reference_loss case that
   left 2.36 pC of dn charge and a settled holdover of -1.9 MHz against
   DR-5's 1 MHz. Two 2-flop chains on clk_div, each cleared by one level
   of clk_ref, now flag a stopped reference, because one clk_ref phase
   (3.85 ns) never holds two clk_div edges (at least 5.5 ns apart). The cut
   comes after two edges, with 0.82 pC and -0.58 MHz. clk_ref acts as an
   asynchronous clear there, which the flow's constraints must carry.

4.30 Modulation response not flat at slow (open)
   The model's flatness from 10 kHz to 1 MHz with matched gains is 0.23 dB
   at typ and 0.10 dB at fast, but 0.53 dB at slow against 0.25 dB. The
   DAC's step delay benches at 43 ns at slow (a 3.7 MHz pole), so even at
   dac_delay 0 the high-pass point droops and lags near the top of the
   band. Next step: a faster DAC output pole at slow, or half-cycle DAC
   steps on the falling clk_div edge as the review of the changed plan
   suggests.

4.31 Loop bench's offset runs misplace the lock point
   With the pump of 4.21 to 4.25, the loop bench's three offset runs (seven
   reference cycles each, clk_div from a pulse source) put the zero of net
   charge at -86 ps at typ and -153 ps at slow, while the settling runs
   settle to +30 to +48 ps and +59 to +89 ps less the MASH phase, and the
   charge bench gives -4 and -23 ps. With the wire loads of the pump's
   drive nets (CI run of commit 9f0ca5b) the offset runs give -2.3, -134
   and -64.8 ps against settled means of +17 to +38, +25 to +36 and -24 to
   -12 ps at typ, slow and fast. The pump's cascode biases (vcas and
   pcas, each on a 36 µm square capacitor) carry the drivers' charge and
   settle over a few hundred nanoseconds of switching, which the short
   runs do not reach. Every figure placed against that zero reads it: the
   settling runs start off their own lock point, so the model comparison
   of the phase and channel steps reads the start transient (31.0% and
   818% at slow in the CI run), and the cycle run starts about 160 ps
   closer to lock than its 200 ps offset at slow, which lowers the
   correction ratio there (0.344). The middle offset run of typ, run by
   hand for 60 cycles, shows why: the net charge falls from 39 fC a cycle
   in cycles 2 to 3 to 28.3 fC by cycle 30 and 28.0 fC by cycle 55, and the
   time error at the PFD moves from 210 to 276 ps over the first five
   cycles while the squarer's input settles. At the pump gain of 92 µA the
   charge alone moves the zero by about 100 ps.

   First fix tried: offset runs of 36 cycles read over their last 16, with
   clk_div still at a fixed offset. The zero moved to -46.6 ps at typ, and
   the three points showed why a line through them misleads: the charge
   rises by 98 µA from 84 to 282 ps but by only 62 µA from 282 to 482 ps.
   The model, fed the model bench's charge table, settles within 2 to 4 ps
   of that table's static zero, so the bend alone does not explain the
   +17 to +38 ps of the settling runs.

   Fix: the offset runs' clk_div edges carry the MASH phase of the channel
   (from the same Icarus run that starts the settling runs) about
   offsets of -400, 0 and +400 ps, 44 cycles each, read over the last 24
   and taken less the MASH phase, so the pump sees the swing that it sees
   in lock; the zero is interpolated between the two points that bracket
   it, and the cascode biases at the end of the middle run start the
   settling and cycle runs. The loop bench's design runs of commit 37da3e1
   (with offset runs 1.5 cycles shorter) give zeros of +9.8 and +9.7 ps
   at typ and slow; the runs then start within 45 ps (typ) and 26 ps
   (slow) of their own settled mean, against 130 to 200 ps before; the
   cycle run's correction ratio is 1.013 and 0.971 (0.928 and 0.344
   before) and its first error lies 18 ps and 4 ps from the intended
   offset. The model is started from each run's own first time error,
   so the phase agreement reads 8.1 and 12.2 % (9.7 and 31.0 % before).
   At fast (design run of commit 62a874c) the zero lies at -22.0 ps, the
   runs start within 45 ps of their settled means, the correction ratio is
   1.134, the cycle run starts 2 ps from its intended offset, and the
   phase agreement reads 7.3 %. The offset runs cost about 310 to 370 CPU
   seconds a corner, some 230 more than before.

4.32 Band search picks a neighbour band near band edges (open)
   The band search over all 374 channels (``make band-sweep``, RTL in the
   logic bench harness on the model bench's plants of the CI run of
   commit 9f0ca5b, recorded in ``doc/results/band_sweep.txt``) locks at
   every channel, but at 5 channels of slow (1769.8 to 1771.0 MHz) and 6
   of fast (1713.2 to 1728.2 MHz) the search takes the band next to the
   one that the model's search takes, and vtune settles at 0.857 to 0.903
   V (slow) or 0.199 to 0.334 V (fast), outside 0.35 to 0.85 V. Typ passes
   every channel (0.364 to 0.840 V) with 14 bands off the model's choice,
   all inside the range. A throwaway run shows that the choice at
   1726.2 MHz at fast depends on the channel before the hop, so the
   decision sits at the trial's resolution: each trial compares 128
   reference cycles with 128 divider cycles plus the lead sample, and the
   divider's phase at restart is part of that comparison. Next step: a
   longer count, or a last trial that compares the chosen band with its
   neighbour, and the sweep again at the three plants.

4.33 Oscillator bench read during the vtune lift
   The ``osc`` bench fed vtune through R3 and C3 and read each band from
   3.5 to 10.5 ns. Shortening its runs for CPU time showed that those
   figures were never settled: the varactors lift vtune by up to about
   50 mV as the oscillation builds, and the lift decays over some 40 ns
   because the varactors add to C3, so any window of a few nanoseconds
   reads a different point of that decay (carrier_high 1.4 MHz and the
   band overlap 4 points apart at fast between two windows). Fix: vtune is
   driven directly, as in the model bench, the tank starts from a 2 pC
   kick, and each band is read from 0.8 to 2.8 ns. The settled figures
   (design runs of the changed bench) are 1611.5, 1553.6 and 1670.1 MHz
   for carrier_low, 1890.9, 1834.3 and 1944.8 MHz for carrier_high and
   at least 53.6, 44.3 and 62.5 % overlap at typ, slow and fast, at 2.4 to
   2.9 CPU-minutes a corner against 5 to 8 before. The open bank switch
   still gives -48.4 % overlap at typ.

4.34 Hold-over at fast just over 1 MHz (open)
   The ``ref_stop`` design bench (squarer, PFD, pump, bias and filter on
   transistors, the reference stopped high and low, pump_enable and the
   PFD's clear falling at the second clk_div edge after the last
   reference edge) shows DN held for one reference period before the cut
   and vtune then moving by 9.1 mV net over 10 µs at fast, while the
   charge left on C1 spreads into C2. At the fast corner's own Kvco of
   111.4 MHz/V that is 1.01 MHz against the 1 MHz of the design review's
   finding DR-5 (0.77 and 0.55 MHz at typ and slow). The step to the cut
   is the larger part (30 mV at fast, against 19.5 mV of recovery). Next
   step: the detector's cut at the first clk_div edge after a missing
   reference edge, which halves the DN time.

4.35 Channel step too small for the model comparison (closed by 4.39)
   The channel run's step (3226 words, 400 kHz at the oscillator) gives a
   peak time error of 27 to 31 ps in the model, while the run's time
   error less the MASH phase wanders by 20 to 40 ps between 16-cycle
   samples once it has settled. With the run started off its lock point
   (CI run of commit 9f0ca5b) the comparison read 153, 818 and 334 % at
   typ, slow and fast. With the lock point of 4.31 and the model started
   from the run's own first time error (design runs of commit 37da3e1) it
   reads 112.8 and 72.5 % at typ and slow, still against 20 %. Next step:
   a channel step of several channels, whose transient stands well above
   the wander, with the channel run's length again from the model.

4.36 CI over its CPU time (open)
   The CI run of commit 9f0ca5b took 79 minutes on 8 cores and 469
   CPU-minutes against 200, so a machine of 2 cores would pass its two
   hours. The loop bench takes 74 to 91 CPU-minutes a corner, the model
   bench 13 to 15 and runs six times (three corners and the halved pump
   mirror's three), the oscillator bench 5 to 8 and also runs six times,
   and the divider bench 10 to 13.

   First attempt, larger time steps in the settling runs. A 0.4 µs piece of
   the typ phase run took 8385 time points and 34862 Newton iterations at
   a largest step of 100 ps, and 6400 to 6800 time points but still 31000
   to 34000 iterations at 200 or 300 ps, for the same CPU time; at 400 ps
   and 1 ns the run stopped on convergence, and at 200 ps the fitted
   divider's edges moved by up to 124 ps, because its edge ramp spans
   about 0.3 ns. The cost is set by the iterations at the edges, about
   85000 a microsecond at 4.4 ms each for some 400 PSP transistors.

   Second attempt, a 10 ps largest step in the cycle run. It saves 16 %,
   but the transistor oscillator's crossings move by 43 ps over 20 ns,
   because the trapezoidal rule's frequency error grows with the step, so
   the 5 ps step stays.

   Third attempt, cheaper benches and run lengths from the model. The
   oscillator bench now drives vtune directly and reads 2.8 ns runs (4.33),
   2.4 to 2.9 CPU-minutes a corner; the model bench takes five vtune
   points a band, 12 kicks and seven pump points at each current, about
   9.7 minutes a corner; the loop bench ends its channel run where the
   model's drift has fallen to 5 ps (1.36 µs at typ against 2.4 µs), but
   its longer offset runs (4.31) add 230 s, so it stays at 80 to 91
   minutes a corner. The floor of the loop bench as built is about 75
   minutes a corner: 7 µs of settling runs at some 400 s a microsecond and
   the ten-cycle transistor run. Next step: fewer or shorter settling runs
   at slow and fast, which the rows of every corner do not allow as they
   stand, or a cheaper transistor count in the runs' bench parts. The CI
   run of commit afcde5f took 76 minutes on 8 cores and 433 CPU-minutes.

   Fourth attempt, converged runs in fewer microseconds. One settling run
   of about 2 µs carries the phase error and the channel step, the three
   step runs last 0.87 µs from lock, the divider bench runs its 4.0 GHz
   clock alone, KLU runs in every loop transient and static DAC codes
   replace the code bridges where the code never moves. At trtol 1 the
   loop bench took 84, 73 and 94 CPU-minutes at typ, slow and fast in
   design runs side by side (commit 0a3f6ae), about what it took at trtol
   7, because the runs are some 60 % shorter and cost 1.6 times as much a
   microsecond. The CI run of commit 001da11 took 74.7 minutes on 8 cores
   and 397 CPU-minutes, with the same loop figures as the design runs: 4
   minutes of unit tests, 51.7 of the rows and 19.0 of the planted faults,
   which signoff runs after the rows. In the rows' last 17 minutes only the
   loop bench's three settling runs and the fast cycle run were left, on 3
   to 6 of the 8 cores. Next step: shorten that serial path (offset runs
   side by side with the block benches, a settling run that ends nearer
   the model's drift budget) and the model bench, which runs six times.

4.37 Settling runs at fast stopping on a collapsed time step
   With the cascode biases of 4.31 as initial conditions, three of the five
   settling runs at fast (design run of commit 9dceec7) stopped with
   ngspice's time step at 1.25e-22 s, two of them at the same instant
   (107.97 ns, at a reference edge) and the channel run at 231.1 ns. The
   reference run, whose deck differs from the low-pass run's only by the
   ideal high-pass frequency (multiplied by zero until the step), passed
   both instants, so the collapse depends on where the time points fall
   rather than on the circuit. The wire loads of the pump's drive nets had
   cleared the same stop in the CI run of commit 9f0ca5b. Fix: a settling
   run that stops this way runs again with a largest step of 97 ps, then
   91 ps, and the bench prints each repeat.

4.38 Lock drift at slow on the limit (closed by 4.39)
   In the CI run of commit 45c9983 the slow two-point run's drift of its
   last two 32-cycle means is 20.8 ps against 20 (16.6 and 19.6 ps in the
   phase and channel runs), while the design run of commit 37da3e1, whose
   offset runs were 1.5 cycles shorter and so placed the runs 4 ps
   differently, gave 6.9, 2.1 and 11.1 ps. The model's own drift at the
   runs' ends is 5 ps, so most of the figure is the wander of the runs'
   time error less the MASH phase that also limits the two-point residual
   (4.17) and the channel comparison (4.35): 20 to 40 ps between 16-cycle
   samples at slow, moved by a few picoseconds of start placement. Next
   step: find the source of that wander (the pump's zero moving with vcp,
   4.26, is the first suspect), before any longer run.

4.39 Settling runs not converged in time
   Every settling deck ran at trtol 7 with a 100 ps step cap, so each
   kit-cell edge fell inside one time point, and the crossings and the
   pump's pulse widths carried tens of picoseconds of error (17.1 ps rms a
   cycle in the time error less the MASH phase at typ). The wander of 20
   to 40 ps that notes 4.17, 4.35 and 4.38 put down to the pump was this
   error. Fix: every loop transient runs at trtol 1 with KLU, the divider
   edge is read on the fitted model's ramp plus its buffer's delay, and
   ``make convergence`` records each row figure at the chosen and at half
   the step caps. In the first converged design run at typ the settling
   run's time error has 0.80 ps rms about a quadratic trend over its last
   64 cycles, the two-point residual reads 6.5 % (73.1 % before), the
   model's agreement with the channel step 2.3 % (92.3 %) and the lock
   drift 9.0 ps, against a model drift of 8.8 ps at the run's end.

   With converged runs and the mends of 4.40 to 4.42 (design runs of
   commit 0a3f6ae at typ, slow and fast) the four rows that read the wander are met at every
   corner: lock drift 9.3, 4.5 and 6.1 ps (20.8 ps at slow before, note
   4.38), two-point residual 8.5, 7.9 and 4.7 % (73 to 94 %, notes 4.7,
   4.10 and 4.17), agreement with the channel step 10.5, 9.3 and 13.1 %
   (76 to 107 %, note 4.35), and cycle_start 12.9, 9.4 and 35.1 ps (62.9 ps
   at slow, note 4.18). The pump's zero still moves with vcp (note 4.26),
   but at these runs' single lock voltage that move does not show. The
   repeat of 4.37 at a slightly smaller largest step is dropped, because no
   run at trtol 1 has stopped on a collapsed time step.

4.40 Cycle run's oscillator off its driven fit
   With vtune driven, as the oscillator bench drives it, the fit at typ
   gives 3485.4 MHz at 0.6 V. Started from rest with vtune behind R3 and
   C3, as in the cycle run, the same oscillator reads 3486.9 MHz over 3 to
   8 ns at a mean vtune of 0.596 V and drifts down by about 6 kHz a
   nanosecond while the varactors' AC-coupled gates settle through their
   31 kOhm bias resistors (hand-run decks of the design run's netlist).
   The tank's ripple on vtune and the gates' rectified shift move the
   frequency, so a channel chosen from the driven fit walks the cycle run
   by several picoseconds a cycle. Fix: a build-up run of 88 ns with the
   loop's vtune network sets the fit's level at the lock voltage from the
   mean frequency over the cycle run's window and gives the lift with
   which the cycle run's vtune starts.

4.41 Build-up lift read from one sample of vtune
   The first design run took the lift as vtune's last sample of the cycle
   prefix, 5.6 mV at typ, while vtune carries some 25 mV of tank ripple and
   its mean over an oscillator cycle had risen by 54 mV within 1 ns of the
   start and was falling through R3 over about 45 ns. The cycle run then
   walked by -8.2 ps a cycle and its tenth error lay 77.8 ps from the lock
   offset plus 200 ps. Fix: the lift is the mean of vtune over the last
   2 ns of the build-up run, taken at that span's middle, plus the charge
   that R3 carried off over C3 with its wire and the varactor
   (``tests/test_loop_bench.py`` holds it within 0.5 mV of a known lift
   under ripple).

4.42 Model started off the run's lock point
   In the same run the model's first error against its own final mean was
   -405 ps where the run's was -458 ps. The final 32-cycle mean of the
   settling run still holds the phase step's positive tail and the channel
   step's negative one, which partly cancel, so it lies some 50 ps from the
   lock point, and a model started from the run's first error against that
   mean starts 53 ps short. The phase agreement read 12.0 %. Fix: the
   model's starting offset is found again, three times, until its own
   first error against its own final mean equals the run's.

4.43 Loop figures that move at half the time step (closed)
   ``make convergence`` at typ (doc/results/convergence.txt) halves every
   loop deck's step cap, keeping the chosen run's fitted oscillator and
   channel. Lock drift, phase agreement, cycle_start, cycle count and power
   move by less than a tenth of their limits, but three figures do not.
   The offset runs at a 50 ps cap put the zero of net charge at -10.2 ps,
   at 25 ps at +6.6 ps, and their middle point's charge moves from 9.02 to
   7.16 fC a cycle. That zero places the cycle run and its expected charge,
   so the correction ratio moves from 0.860 to 0.993, and the charge points
   feed the model's plant, so the model's channel step moves by some 2 ps
   while the run's moves by under 1 ps and the frequency agreement reads
   10.52 against 7.67 %. The two-point residual reads 8.52 against 3.57 %:
   the two-point excursion is 0.135 against 0.056 mV on a low-pass
   excursion of 1.58 mV, so its tenth of the limit asks for about 30 µV of
   vtune. The three offset runs of typ, run again by hand at a 12.5 ps cap
   from the halved run's decks and read as the loop bench reads them, put
   the zero at +4.3 ps (+6.6 ps at 25 ps, -10.2 ps at 50 ps), so the offset
   runs settle at a 25 ps cap, for about 140 against 100 CPU-seconds a run.
   Fix: the offset runs at a 25 ps cap and the step runs at a cap of their
   own of 50 ps, each halved in the record. In the next ``make
   convergence`` at typ (doc/results/convergence.txt, schematic) all eight
   figures move by less than a tenth of their limits: the correction ratio
   reads 0.942 against 0.982, the channel agreement 7.96 against 9.62 %,
   the two-point residual 2.56 against 2.40 % (two-point excursion 0.041
   mV on 1.604 mV), the lock drift 9.41 against 8.82 ps. The lock offset
   reads 6.6 ps less the MASH phase. The chosen run took 80.5 CPU-minutes
   (offset runs 440 s for three, step runs 577 to 634 s each).

4.44 Plain loop decks that ngspice would not read (closed)
   The settling, cycle and offset decks became plain decks under
   ``benches/`` filled through ``.param`` lines. Three first tries failed
   in ngspice 45. A parameter named ``dac`` was reported undefined inside
   ``.if (dac == 1)``, because the name is also a subcircuit's; it is now
   ``with_dac``. ngspice expands a subcircuit in either branch of an
   ``.if`` before it evaluates the condition, and substitutes every
   ``{...}`` in both branches, so every value is given in every deck and
   the code's kit buffers stand outside the ``.if`` (the divider model's
   unit test, which has no kit models, gives them an ideal buffer).
   NumPy numbers were written as ``np.float64(...)``; the ``.param`` lines
   now write plain numbers and refuse any other value
   (``tests/test_loop_bench.py``). The pump code, trim and band bits and
   a held DAC code now come through a kit buffer a bit, where they came
   from two shared kit buffers; in the CI run of commit 43798b5 the pump
   code, trim and band bits came from ideal sources, and they were put
   behind kit buffers after it, as the logic's registers drive them.
   A ``signoff sim`` run of the loop bench at typ with the plain decks
   (schematic) gave a lock drift of 9.66 ps, a two-point residual of
   2.54 % and a channel agreement of 7.83 %, against 9.41 ps, 2.56 % and
   7.96 % in the CI run of commit 9c55af5, and the same cycle_start, cycle
   count, correction ratio, phase agreement and power: each moves by far
   less than a tenth of its limit.
   The CI run of commit 43798b5 with the plain decks met every loop row at
   every corner. Against the CI run of commit 9c55af5 the two-point
   residual moved from 5.33 to 3.04 % at slow and from 1.52 to 3.18 % at
   fast, more than a tenth of its limit, though the circuit changed only in
   how its static bits are driven; the convergence record is made at typ
   alone, so this stood in the pending list (loop-convergence-corners)
   until the record at typ and slow of failure note 4.72.
   With the static bits behind kit buffers, the CI run of commit 687162d
   met every loop row at every corner again; its two-point residual read
   3.29, 6.03 and 2.88 % at typ, slow and fast.

4.45 Pump balance held only near vcp 0.6 V
   The idle switches ended at a resistor-held steer node, so the switch
   nodes moved between idle and on states with vcp (4.26). The steer node
   is now driven to vcp by two five-transistor OTAs sharing its output
   (NMOS and PMOS input pairs, 16.7 µA tails, the 1.94 pF steer capacitor
   as compensation), and a bleed of a tenth of the selected source segments
   sources into vcp, so the loop locks on the dn side near -Tref/10. The
   old clamps, left at 0.35 and 0.9 V, loaded steer by up to 35 µA at the
   ends of the vcp range and were moved to about 0.1 and 1.1 V. The NMOS
   pair first ran in triode at vcp 0.85 V (88 mV below vcp at slow); weak-
   inversion mirror devices brought that to -32 mV. With enable low the
   bleed goes into steer and a tenth-width copy of the sink segments draws
   it out again, so the buffer carries no load at lock. The charge bench
   (vcp held) puts the full-current zero at -737, -718 and -686 ps at typ
   for vcp 0.35, 0.6 and 0.85 V.

4.46 Code-0 replica segments starved the switches
   Replica segments seven times wider were switched in at code 0 so that
   the cascode replicas followed the code's density. They set each switch
   gate where the switch just carries an eighth of the current, so the
   switch conducted late in its gate edge (as in 4.25) and the training
   zero sat 150 to 460 ps short of the full-current zero (-588/-560/-453
   ps at typ). A replica current that followed the code was not usable
   either, because the switch drivers draw about 3 µA from each replica
   rail. The code-0 segments were removed, and the replicas stay at the
   full-code density. Short runs with vcp held then gave training zeros of
   -830/-789/-652 ps at typ, -805/-738/-268 ps at slow and -830/-809/-757
   ps at fast (vcp 0.35/0.6/0.85 V).

4.47 Training zero at slow and vcp 0.85 V (open)
   At slow and vcp 0.85 V the training zero is -268 ps against -610 ps at
   full current, a fixed charge of about -4.9 fC a cycle. There both source
   switches run in triode, so the source node follows steer while idle, and
   the steer buffer sits 20 mV below vcp (8 mV at typ). About 190 fF times
   that offset matches the charge. The offset is the NMOS pair's own: its
   PMOS load takes 0.46 V at slow and leaves the vcp-side input device
   92 mV of drain voltage. Longer devices, a wider load, a narrower pair
   and twice the tail current gave -28, -69, -18 and -94 mV. A folded
   cascode or level-shifting followers ahead of the pair are the next step.
   The buffer also needs 18 to 49 ns to settle after a 1 ns full-current
   pulse, where a few nanoseconds are wanted.

4.48 Lead not decidable on the pump pulses at the bleed's offset
   The lead flop sampled up on a delayed copy of dn. With the loop locked
   769 ps from zero error, up is already reset whenever clk_ref is the
   earlier edge, because up ends one reset delay after the later edge. The
   lead and window flops now compare the buffered clocks against a copy of
   clk_div delayed to the lock point. A kit delay gate moved by +44/-27 %
   over the corners and an RC of rppd and cap_cmim by +29/-23 %, so the
   delays are RCs. The pfd bench puts the decision at -719, -939 and
   -539 ps at typ, slow and fast (-729 ps at typ with half the step cap).
   The fast decision lies 291 and 270 ps from the training zeros at vcp
   0.35 and 0.6 V, beyond the 250 ps allowed (open). A decision that
   follows the reference period, not an RC, would remove the spread.

4.49 Jitter short by the folded MASH noise
   The jitter row took the MASH's quantisation noise through the loop as if
   the pump were linear, 88.9 fs at typ and 1747.5 MHz. The event loop with
   the benched charge tables (2^17 cycles, no device noise) gave 465 fs
   there and 934 fs at 1755.2 MHz with the pump before the bleed, and a line
   in place of each table gave 88.4 fs. The MASH term of the jitter now
   comes from that run at five channels, and the GMSK bursts and the
   fractional spur carry per-cycle device noise synthesised from the
   plant's densities (493 fs against 499 fs from the noise transfers with a
   linear table at typ).

4.50 Charge table at one pump voltage, decision at zero
   The model's table was read with vcp free near 0.6 V, and its lead
   decision sat at zero time error. The probe now holds vcp at 0.35, 0.6 and
   0.85 V, and the model takes the table at each channel's lock voltage.
   The decision was first placed at the full-current zero of each channel's
   vcp, which moved it with the channel where the window detector decides at
   a fixed time error; it is now fixed at the full-current zero at 0.6 V.

4.51 Table read in one cycle a point (closed)
   Halving the held-vcp deck's step cap moved the full-current zeros by 1.1
   to 1.4 ps. A second read cycle at 0.6 V sits 0.2 to 0.5 fC above the
   first, and inserting one point moved the 0.85 V zeros at typ by 33 ps
   (full) and 104 ps (training), because the output node carries part of a
   cycle's charge into the next. The folded MASH term at 1747.5 MHz read
   215 fs with the bench's table and 118 fs with a second read, so about
   half of that term is reading error. Two cycles a point would add about
   300 CPU-seconds a code to every model bench run. Each vcp level now runs
   in a deck of its own, opens with two unread cycles at -769 ps and reads
   every point from -1.5 to -0.05 ns in the second of two cycles. A level
   whose zero falls outside that span is read again with the points near
   its zero read twice, over a sweep widened to -1.9 ns where the charge
   keeps one sign. The first cycle differs from the second by up to 2.1 fC.

4.52 Spur bench thrown out of lock at its start
   With the pump enabled from time zero the PFD paired the first reference
   edge with no divider edge and gave an up pulse of nearly a whole cycle,
   which lifted vtune by about 80 mV, and the read window drifted by 150 to
   225 ps. The pump is now enabled half a reference cycle before the first
   divider edge. Splitting the pump current by the PFD's outputs also put
   -18 fC a cycle into the reset overlap, because the switches follow up
   and dn by some 200 ps. The mismatch share is now the difference of the
   DC up and dn currents over the overlap time.

4.53 Held gain trim drifting with supply and temperature (open)
   The drift design bench moves vdd by ±5 % and the temperature by ±10 K
   about each corner at trim 42 and band search's band for 1747.5 MHz. The
   DAC's LSB rises 0.105 to 0.113 % a millivolt and 0.04 to 0.13 % a kelvin
   (operating points), because its reference current follows vdd less a
   PMOS diode's Vsg. Kmod falls with vdd because vmod's code-zero level and
   the lock vtune move with it, so the supply parts partly cancel. At slow
   Kmod rises 13.3 % for a 5 % supply drop and falls 7.3 % for a 5 % rise,
   and the 1.5 % left of the mismatch row after the LMS and half a code
   lasts about 14 mV of falling supply or 12 K. Retraining on a timer and
   on request is not built.

4.54 Kmod part of the drift not converged in time (open)
   Halving the oscillator and Kmod step cap from 5 to 2.5 ps at typ moved
   the gain drift from 0.0198 to 0.0145 % a millivolt and from 0.097 to
   0.069 % a kelvin, while the LSB part did not move. Kmod is a 0.4 MHz
   difference of two transient frequencies near 3.5 GHz read over 2 ns,
   and it scatters by 0.5 to 1 % between settings. A longer read window, a
   wider vmod span or Kmod from the varactor's small-signal capacitance is
   the next step.

4.55 Halved-mirror fault left the bleed whole
   The planted fault halves every current segment of the pump's output
   mirrors. It was written before the bleed, so in the CI run of commit
   f42b0d3 the bleed kept its full current against half the pump current,
   the zero of net charge moved past -1.5 ns, beyond the model bench's
   sweep, and the bench stopped with "the net charge has one sign over the
   whole sweep" instead of failing the bandwidth row. The patch now halves
   the bleed and its copy at the steer node as well, as they are segments
   of the same mirrors.

4.56 Halved-mirror fault stopping the model bench at slow (open)
   With the bleed halved as well, the faulted pump at typ gives a bandwidth
   of 0.416 MHz, below the row's 0.7 MHz. At slow in the CI run of commit
   d72daf6 the model bench stopped with "net charge must cross zero exactly
   once", because the faulted pump's table at vcp 0.35 V and training
   current has no single zero: its first point after the step of vcp reads
   +8.2 fC at -1.5 ns, as the output node still carries the step's charge
   (4.51). With no bandwidth at slow the fault was not judged caught. Two
   read cycles for the first point after each step of vcp, or a sweep that
   starts each level next to its zero, is the next step.

4.57 Decks without an XSPICE device ran at trtol 7
   Every deck said trtol stayed at 1, but ngspice lowers it to 1 only where
   an XSPICE device is present, so the offset, oscillator-fit, build-up,
   align and DAC-step decks and the spur bench's align and scan decks ran
   at 7. trtol=1 is now written in the options of every deck and in the
   sign-off's [spice] options. A trtol above 1 is reset to 1 in an XSPICE
   deck, so the convergence record varies trtol down to 0.5, not up to 7.

4.58 Step runs read at the edge of their window
   The step runs ended 100 cycles after the step. The two-point difference
   peaked at the window's last point at typ, and the low-pass step at slow
   had not peaked. Each step run now ends 0.3 us after the model's
   low-pass peak at the corner's lowest loop gain (Kvco over vtune 0.35 to
   0.90 V), where the model's timing term of the two-point difference is
   below 5 % of its peak, and a peak on the window's last point stops the
   bench. Dropping the reference run or the low-pass run to pay for the
   longer windows was refused by the model: without the reference run the
   MASH moves the averaged vtune by up to 0.36 mV against a 1.6 mV peak,
   and the settling run's channel step overstates the low-pass peak by 17
   to 28 % through the phase step's tail.

4.59 Kmod read at a mixed time step
   At trtol 1 the Kmod runs mixed 5 ps steps with 1.4 to 1.8 ps ones near
   the divider's edges, in another share at each vmod, and the trapezoidal
   warp of the tank (about 550 ppm) differed between the two points by up
   to 24 ppm against Kmod's 120 ppm. At typ and 1785 MHz Kmod read 2.035,
   2.259 and 2.268 MHz/V at 5, 1.25 and 0.625 ps, and gain_mismatch read
   7.7 % at 5 ps. The Kmod runs now use a 1.25 ps cap. With the converged
   Kmod gain_mismatch reads 3.19 % at typ on the landed pump, where 2.04 %
   was read before on Kmod at trtol 7 (open, erdm:spec:gain_mismatch).

4.60 Segmented pump short of its targets (open)
   The switches were segmented with the five current segments, every
   segment's mirror kept on nbias or pgate with its current dumped to a
   rail through switches at the on-level when unselected, the bleed taken
   as one finger in eleven of each source segment with a matching copy from
   steer, and steer driven by a two-stage buffer. The training zeros at
   slow moved to -763, -746 and -766 ps at vcp 0.35, 0.6 and 0.85 V
   (-268 ps before at 0.85 V). Three attempts are recorded: a one-stage
   buffer had a loop gain near 25 and drifted -37 mV a volt of vcp; the
   NMOS pair ran in triode at slow until it was made narrow and long with
   cascoded loads; narrow bleed devices took 4.3 % in place of 9.1 % until
   every switch became an equal finger. As built it still misses: at slow
   and 0.85 to 0.90 V a 10 mV step of steer moves the training zero by 110
   to 180 ps because the bleed shares the segment node, a code change puts
   -50.7 fC (0 to 4) and +9.7 fC (4 to 0) into vcp at slow against 10 fC,
   vcas settles 2.25 us after the supply ramp at slow against the 2 us
   BIAS state, and the pump's noise at slow rose from 14 to 55 pA/rtHz at
   10 kHz, which put the jitter row at 1.54 to 1.65 ps at slow against
   1.5 ps. It also cost about three times the CPU of the pump in every
   loop and model deck. The earlier pump stays in the product and the
   segmented one is kept in commit 0f4f422. Separate tenth mirrors for the
   bleed and its copy, a quieter steer buffer and a shorter code-change
   deck are the next steps.

4.61 Trim scenarios re-rolled by a longer BIAS
   The power-up calibration of the lead delay lengthened BIAS from 260 to
   362 reference cycles, which shifts the MASH and jitter sequences seen in
   TRAIN. Three trim scenarios of the logic bench then failed (mismatch
   +4.2 % and -3.9 %, and a training that did not end in 90,000 cycles).
   The unchanged RTL with BIAS_CYCLES set to 362 gave the same three
   figures, and further seeds fail 2 to 3 of 8 runs, so the bench leaves
   the trim little margin against 3 %. At 372 cycles the fixed seeds pass
   (open, rv-16-trim-stop).

4.62 Calibration restarted in the middle of a ring run
   A calibration restarted while the ring ran released the edge counter one
   cycle after the enable fell, while the ring's last cycle, up to two
   reference cycles long at slow, could still end in a rising edge. The
   release now waits three cycles, so a trial takes 74 cycles and BIAS 372.

4.63 Lead delay switches wired gate to drain
   The kit NMOS of the trim's transmission gates was instantiated as
   (d s g b) in place of (d g s b). The switches then held each RC node
   near 0.15 V and the ring made no edges at code 0. The pin order is
   mended.

4.64 Lead delay twice as long as sized
   Code 16 first gave 1435 ps a stage. The squarer's delay grows with the
   slow RC edge and the switch junctions added about 20 fF to each RC node,
   so 0.69 RC underestimated it. The stage was refitted from the measured
   offset and slope a code: 12 squares of rppd, 0.15 um switches and a
   smaller fixed capacitor.

4.65 Operating point singular with floating trim plates
   An unselected trim capacitor's top plate floated, and the operating
   point was singular with NMOS-only switches, and at slow and -40 C even
   with transmission gates. A small NMOS gated by the inverted trim bit now
   holds each unselected plate at vss.

4.66 Lead flop setup time offset the decision
   With the ring at Tref the decision lay at -699 ps at typ, because the
   lead flop's setup time exceeds the buf_2 delay by about 60 ps. Two pad
   buffers overshot to -820 ps, and one sg13g2_buf_1 gives -740 to -760 ps
   over the corners. It tracks the setup time, as both are gate delays.

4.67 Model's band search a band high at fast
   In the clean-clone run of commit 958b6f4 the model bench stopped at fast
   with "no lock at 1747.5 MHz". The band curves had moved by about 1 MHz
   with trtol 1, and band 6 at the preset ran 0.96 divider cycles ahead of
   the search target over the 128 counted cycles. The model counted only
   the edges before the last compared reference edge, so it saw 128 edges
   with the next one just after that edge, judged the band slow and kept
   band 6, which cannot reach the channel. The logic samples its count on
   the falling reference edge, half a period later. The model now counts
   edges up to that point and picks band 5 (``tests/test_model_time.py``
   on that run's fast plant). Its search still differs from the ideal
   search by one band at one to three of 19 channels at each corner. Of
   those, 1747.5 MHz at slow was run to lock (band 12, vtune 0.356 V); the
   others were not (dr-4-band-search).

4.68 Offset run read before the pump settled at fast
   In the clean-clone run of commit 958b6f4 the loop bench stopped at fast
   with "pump charge does not rise with the PFD time error". The offset run
   at -1084 ps sourced some 350 fC a cycle for its first 26 cycles before
   it settled near -40 fC, so its last 24 cycles of 44 still held part of
   that excursion (+32.9 fC). The same run at trtol 7 gave the same cycles,
   so the step setting is not the cause. The offset runs now last 64 cycles
   and read the last 24, which gave -37.8, +6.4 and +52.6 fC at -1078,
   -678 and -278 ps at fast. The cause of the slow start at fast was not
   found.

4.69 Model bench past its time-out and spur alignment without a kit cell
   In the clean-clone run of commit 958b6f4 the model bench, now 34 to 40
   CPU-minutes a corner with the two-cycle tables and the 1.25 ps Kmod
   cap, had not finished after 30 minutes at any corner beside the other
   benches, and its rows gave no value. Its time-out is now 60 minutes. The
   spur bench's alignment deck stopped at slow on "unknown subckt
   sg13g2_inv_2", because the window detector's load now starts with that
   cell and the loop decks' kit-cell list did not hold it. It does now;
   the spur bench was not rerun after the mend.

4.70 Gain trim ending on its last code
   The model bench on commit 113e5fc gave gain_mismatch 3.19 % at typ and
   3.22 % at slow (1785 MHz). The training from code 42 stopped at 46 and
   42 against matched trims of 47.59 and 43.13, because the stop rule kept
   the last code of a settled block, which dithers a code or two about the
   match, and the (N_cal/N)^3 carry to the band's end added the rest. The
   logic and the model now end the training on the mean of the block's
   eight codes, halves up. On the plants of those runs every start code
   then ends at 48 (typ) and 43 (slow), and the row reads 1.35 % and
   2.24 % (``trim_rows`` of the model on those plants). The logic bench's
   scenario trim_minus10_code127_gain0.7 still ends at -1.97 %, so its
   tolerance stays at 3 %.

4.71 Reference step run kept
   Dropping the reference step run was tried on the typ loop bench of
   commit 113e5fc (`signoff sim`), by reading each step run against its
   own level over the eight cycles before the step. The reference run's
   own vtune moves 1.50 mV after the step, against the low-pass run's
   1.63 mV peak, so the residual read that way is 82 % in place of 6.78 %.
   The reference run holds what the two step runs share besides the
   high-pass point and stays in the bench.

4.72 Two-point residual not converged on the bleed pump (open)
   ``make convergence`` at typ and slow (doc/results/convergence.txt, the
   loop decks of commit a0d12fb, schematic) leaves every loop figure within
   a tenth of its limit at trtol 0.5 and, at slow, at half the step caps,
   but not the two-point residual: 14.33 % at the chosen caps against
   2.63 % at trtol 0.5 at typ, and 6.71 % against 17.70 % (half caps) and
   8.90 % (trtol 0.5) at slow. The CI run of commit f22d0f3 read 6.78 % at
   typ on the same decks, on another machine. Read from the same runs'
   traces, the two-point difference wanders after the step by 0.11 mV rms
   at typ and the chosen caps, 0.025 mV at trtol 0.5 and 0.020 mV at half
   the caps, while the slow run at half the caps wanders most (-0.308 mV at
   0.80 us); the low-pass peak reads 1.791 mV at the chosen caps and
   1.680 mV at trtol 0.5 at typ. At the GMSK step the figure is thus set
   mostly by a wander of 0.02 to 0.3 mV, and no one cap of these is
   converged. The typ run at half the caps also
   stopped on its window rule, because its 0.045 mV difference peaked on
   the window's last point, and lost its phase, channel and cycle figures
   with it. The bench now prints every other figure before such a stop;
   run again so on commit 7fc3faa, that run gave the same lock drift and
   moved every other figure by less than a tenth of its limit.
   A word step 2.5 times larger (2728, DAC code 341) on the typ decks at
   the chosen caps read 27.21 %: a 1.122 mV difference on a 4.121 mV
   low-pass peak, so the difference grew 4.4 times for a peak 2.3 times
   larger: part of it grows faster than the step, from a source not yet
   found, and a larger step is no cure either. The row stays the ratio of
   the two peaks and stands in the pending list with these figures
   (two-point-convergence). Next steps: find what moves the difference
   between two runs that share the MASH sequence (the bleed's lock point
   puts the kink of the pump's characteristic 50 ps beyond the swing at
   slow and 0.85 V), and a window rule that tells a rising difference from
   a wander.

4.73 CI time, fifth attempt
   The typ loop bench of commit a0d12fb (``signoff sim``, this machine)
   gave the low-pass run's peak as 1.791 mV at 0.62 us after the step. Its
   settling run's channel step of -3 channels, scaled by -1092/9678 and
   read from the switch, climbs to 1.94 mV at its end, 0.76 us after the
   step, and still rises: the phase step's tail still moves vtune there,
   and the run ends before the low-pass peak at the corner's lowest loop
   gain (1.18 us). Reading the low-pass peak from the settling run would
   need that run some 0.7 us longer and a model of the phase tail, so the
   low-pass run stays. The same bench took 70.7 CPU-minutes on this machine
   against 136 in the CI run of commit f22d0f3 on another, and the CI run
   of commit 4f84753 took 52.0 minutes and 380 CPU-minutes against that
   run's 98 and 705, with the same benches: the CI time follows the
   machine. In that run the step runs and the settling and cycle runs
   took 11.4 to 12.6 CPU-minutes each at typ and made up 78 % of the loop
   bench. A static DAC code in the settling, low-pass and reference runs
   loads only vmod, so a source at the DAC's own operating point could
   stand in for it there, as the offset runs already leave it out; that
   was not built, because it changes decks whose convergence record was
   being made.
