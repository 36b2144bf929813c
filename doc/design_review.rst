=================================
ERDM design review findings
=================================

1. Findings of the first review
===============================

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below was shown with a failing case. The table gives the fix
adopted in the plan and the test or run that covers it. A finding whose test
is not built yet is marked so, and its part stands in the pending list of
the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Pump gain taken per radian without 2π and the third pole at 4 MHz
       give 0.38 MHz closed-loop bandwidth and 34° at every corner.
     - high
     - Filter sized for a 0.6 MHz crossover with the third pole near
       12 times it (C1 5.2 pF, R2 11.9 kΩ, C2 101 pF, R3 42 kΩ, C3 0.52 pF).
     - ``tests/test_loop_gain.py`` checks crossover, bandwidth, margin and
       peaking against the hand-worked case and that the missing 2π is
       caught. The ``model`` bench prints bandwidth and phase_margin at the
       lowest and highest channel of every band at each corner.
   * - DR-2
     - A sign-sign trim during GMSK bursts is blind under the MASH phase
       and walks to a rail.
     - high
     - Training state at an eighth of the pump current, using only
       reference cycles whose known MASH phase lies near the static offset.
     - The ``model`` bench trains with the MASH, 1 ps of device jitter and
       the benched charge characteristic over three seeds at each corner
       (gain_mismatch row). The ``logic`` bench trains the RTL around the
       model from +10% and -10% at codes 0, 42 and 127 at 0.7 and 1.46
       times the training gain (four of the twelve combinations, by CPU),
       and ``tests/faults/lms_sign.patch`` is its planted fault.
   * - DR-3
     - Band overlap falls to 14% at slow because the cap_cmim bank moves
       and the MOS varactor does not.
     - high
     - Step of about 33 MHz with at least 52 MHz of tuning a band.
     - ``osc`` bench prints band_overlap_pct for every adjacent pair at
       each corner.
   * - DR-4
     - Sign-only band search ends one band off, and the unrestarted chain
       blurs the search count.
     - high
     - Half-step offset in each trial and a restart input on all four 2/3
       cells, released with a reference edge.
     - Restart on all four cells in ``circuits/div23_cml.spice`` and
       ``circuits/div23_tspc.spice``, shown by the ``divider`` bench. The
       ``logic`` bench runs the RTL's search at 20 channels and checks the
       released vtune. ``make band-sweep`` runs it at all 374 channels on
       the typ, slow and fast plants (``doc/results/band_sweep.txt``):
       every channel locks, but 5 channels at slow and 6 at fast settle
       outside 0.35 to 0.85 V on the band next to the model's choice
       (failure note 4.32, open).
   * - DR-5
     - The reference stops and the pump keeps driving DN to the rail.
     - medium
     - clk_div-domain detector clears the pump and the PFD directly.
     - ``tests/test_rtl_logic.py`` (detector at 5.5, 7.7 and 9.1 ns) and
       the ``logic`` bench's reference_loss case, which stops clk_ref for
       10 µs in a burst and checks the pump is cut within two clk_div
       cycles and the settled holdover within 1 MHz. The PFD's enable
       input clears both flip-flops. The ``ref_stop`` design bench runs
       squarer, PFD, pump, bias and filter on transistors with the
       reference stopped high and low and the cut at the second clk_div
       edge: vtune moves by 7.3, 5.2 and 9.1 mV over 10 µs at typ, slow
       and fast (signoff sim design runs of the bench as committed in
       a0d85d0) (0.77, 0.55 and 0.96 MHz at the typ Kvco of 105.4 MHz/V,
       1.01 MHz at fast with its own 111.4 MHz/V), against about 580 mV
       and 63 MHz without the cut.
   * - DR-6
     - A beta multiplier makes Icp·R2 ×1.48 at slow and ×0.72 at fast.
     - high
     - Constant-gm loop sets the gm of a transconductor fed by a fixed
       fraction of the supply.
     - ``pump`` bench prints icp_r2_v at each corner, held by the
       project's row icp_r2_tracking.
   * - DR-7
     - One trim code leaves ±6.5% across the band.
     - medium
     - Code scaled with N³ for a new channel (see SR-2 for the form).
     - The ``model`` bench trains at 1747.5 MHz and prints the mismatch at
       1710, 1747.5 and 1785 MHz with the scaled code (gain_mismatch row).
       The ``logic`` bench's channel_hop case checks the RTL's scaled
       codes.
   * - DR-8
     - 1755.0 MHz (N = 27.000) with a negative word wraps the fraction and
       steps the carrier by 65 MHz.
     - medium
     - Word added to the whole N before the split.
     - ``tests/test_rtl_datapath.py`` runs bursts at 1754.8, 1755.0 and
       1755.2 MHz with negative words, and the ``logic`` bench runs GMSK
       bursts at the three channels through the whole logic top.
   * - DR-9
     - A drawn 3.5 GHz waveform in the settling run costs hours.
     - medium
     - Phase-accumulator oscillator and divider emitting only clk_div,
       settling runs side by side.
     - ``benches/models/vco_divider_model.spice`` in the ``loop`` bench,
       whose runs go side by side; the measured CPU time of each run is in
       the datasheet. The PFD's lead and window detector is a block of its
       own, left out of the settling runs, because it doubled their cost.
   * - DR-10
     - An open bank switch on bits 0 to 2 does not move carrier_low.
     - low
     - The planted bank fault names band_overlap.
     - ``[[fault]] open_bank_switch`` of ``signoff/erdm.toml``: the patch
       ``tests/faults/open_bank_switch.patch`` leaves bit 1's switch open,
       and the osc bench on the patched copy gave a worst overlap of -47% at
       typ (``signoff sim`` on a patched copy; the fault check repeats it).
   * - DR-11
     - A 20-sample duty estimate has no margin on a 1.79% 3σ design.
     - medium
     - 3σ budget 1.3% and systematic 0.3%.
     - ``duty`` bench (divide-by-2 and buffer) with 20 samples at slow in
       CI, the duty_cycle row. The 100-sample target is not built yet.
   * - DR-12
     - clk_div reaches 5.75 ns at power-up on the top band at fast.
     - low
     - clk_div constrained at 5.5 ns.
     - Not built yet (flow).

2. Findings of the second review
================================

A second reading of the plan and the specification gave the cases below.
Nothing had been simulated for them. Each was checked against the design as
it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - The trim keeps tracking during bursts at full pump current, where
       the scheme leaves up to 9%, so a trained 1% error can wander past 3%.
     - high
     - Trim frozen while modulation is enabled, retrained at an eighth of
       the pump current between bursts. gain_mismatch is judged with the
       code used in a burst.
     - Tracking in bursts is a register bit, off at reset. The ``logic``
       bench's register_writes case checks that the trim holds through a
       burst, and the model judges gain_mismatch with the trained code.
   * - SR-2
     - Scaling the trim code by (N_cal/N)³ ignores that code 0 is a gain
       of 0.6, so 1710 to 1785 MHz leaves 8% of error.
     - high
     - Scale the gain, code + 63.5, then subtract 63.5 and round. A result
       outside 0 to 127 is trim_out_of_range. The model trains at one band
       edge and judges the other with the logic's code.
     - ``tests/test_rtl_logic.py`` (test_trim_converges_and_scales) holds
       the RTL's scaling to the formula, the ``logic`` bench's channel_hop
       case checks it around the model, and the model uses the same form
       for gain_mismatch at 1710 and 1785 MHz.
   * - SR-3
     - Two vtune ends hide a curved varactor, so a channel locked at
       0.35 V can have 0.66 MHz of bandwidth.
     - medium
     - Sweep vtune in 0.1 V steps and give the model the local slope at
       each channel's lock voltage, printing the worst bandwidth.
     - The ``model`` bench sweeps vtune in 0.1 V steps in every band, and
       the model takes the local slope of a cubic fit at each channel's
       lock voltage for bandwidth and margin.
   * - SR-4
     - No window is defined between a modulus change and the 2/3 cells
       that read it, so one cell can read the next word.
     - medium
     - State the window after clk_div in which modulus[3:0] may change,
       constrain it in the flow, and apply routed delays in the cycle run.
     - The window is stated in ``circuits/divider.spice`` and held by the
       ``divider`` bench. The flow constraint and routed delays are not
       built yet.
   * - SR-5
     - With no reference, the self-biased squarer clocks on noise, and
       the reference-loss detector does not trip.
     - high
     - Hysteresis after the first inverter, above the noise and below the
       0.6 Vpp signal.
     - ``ref_loss`` bench with seeded noise at ref_in, held by the
       project's row ref_loss_quiet.
   * - SR-6
     - tx_data is sampled on the internal clk_div, so a bit timed from the
       reference can be lost or repeated.
     - medium
     - Bit-request output with a stated window, tx_data crossed safely
       from the reference clock, and the logic bench driving it from the
       reference.
     - tx_data and tx_valid are taken on clk_ref while tx_request is high
       and cross through a four-entry FIFO with gray pointers.
       ``tests/test_rtl_logic.py`` (test_bit_fifo_keeps_every_bit) sends 100
       bits at two clock offsets with none lost or repeated, and the
       ``logic`` bench drives its bursts from the reference side.

3. Findings of the review of the first loop
===========================================

The first transistor loop and its CI run were read as a designer reads
them, with the netlists, the logs at the three corners and the waveforms of
the settling and cycle runs. Each finding was shown with numbers from that
run. The table gives the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The fitted divider integrated f/M with M read through the bridges,
       so every cycle whose modulus changed miscounted and the lock rows
       read an artifact (40.8 and 16.3 ps for one channel step on two
       machines).
     - high
     - The divider counts oscillator cycles and clk_div rises where the
       count reaches the running sum of moduli, held by the co-simulated
       wrapper and added to six cycles after each edge.
     - ``tests/test_divider_model.py`` drives the model alone with the
       RTL's MASH sequence and holds every edge within 0.5 ps of the sum of
       moduli. The ``loop`` bench prints the 32-cycle means of the reference
       run, which has no net step. The lock rows take the time errors less
       the MASH phase that the edge records give.
   * - RV-2
     - The two-point residual was taken against a run with another MASH
       sequence.
     - high
     - A reference run shares the word at the MASH and steps the fitted
       oscillator ideally with the first modulus that carries the word.
     - ``loop`` bench (two_point_step row, three corners);
       ``tests/test_measure.py`` reads about 100% for a doubled high-pass
       gain; ``tests/test_rtl_datapath.py`` shows the ideal step rising
       with that modulus.
   * - RV-3
     - The cycle run started six cycles at the datapath's reset modulus and
       walked out of the lock window at slow.
     - high
     - The wrapper runs a 300-cycle preroll of the datapath and the MASH
       before clk_div takes over, and the reference is placed against the
       mean edge that the known MASH phase gives.
     - ``loop`` bench prints the ten time errors less the MASH phase and
       the project's row cycle_start holds the worst within 50 ps of the
       lock offset plus 200 ps.
   * - RV-4
     - The static offset of PFD and pump (+217 ps at typ) lies inside the
       MASH swing, grows at the training current and folds MASH noise.
     - high
     - Characterise net charge against time error at both currents, find
       the source, then size the PFD and pump or add a switched bleed.
     - ``charge`` design bench (``benches/pump_charge.sp``) at the three
       corners with vcp held at 0.35, 0.6 and 0.85 V. The offset is now a
       deliberate bleed of a tenth of the selected current, which puts the
       zero of net charge at -616 to -755 ps at full current and -655 to
       -833 ps at training current, except -275 ps at slow, training
       current and 0.85 V (failure notes 4.45 to 4.47, pending
       rv-4-pump-offset). The ``loop`` bench's offset runs read the lock
       point about the bleed's offset.
   * - RV-5
     - The loop was sized for 87 MHz/V and the oscillator has 104.7 MHz/V
       at the preset band.
     - medium
     - Loop gain from the measured Kvco at each lock voltage.
     - The ``model`` bench prints Kvco at the lock voltage and the loop-gain
       factor beside bandwidth and phase_margin at the lowest and highest
       channel of every band that holds a channel, at each corner.
   * - RV-6
     - The squarer's nodes and ref_in carried no capacitance, and the fast
       settling runs stopped on a time-step failure.
     - medium
     - Pad and wire load on ref_in and a wire load on every squarer node.
     - ``squarer`` design bench runs the loop's step at the three corners;
       the ``loop`` bench at fast in CI.
   * - RV-7
     - The training correlation changes sign within the planned 4 to 6 µs
       half-period.
     - high
     - Half-period of 2 to 3 µs.
     - The logic and the model use 2.5 µs (325 reference cycles). The
       ``model`` bench prints the correlation against half-period from 1
       to 6 µs at the smallest and largest training gain at each corner
       (training_correlation_min and _max).
   * - RV-8
     - One pump code per band cannot follow Kvco within the band.
     - high
     - Loop gain that follows the lock voltage.
     - The ``model`` bench judges bandwidth and margin at the band-end
       channels with the local Kvco, and prints the icp code that would
       hold the gain in each third of the vtune range. The logic holds one
       icp code a band from a register table; the reading of the locked
       vtune that would choose among the thirds is not built.
   * - RV-9
     - The high-pass point led the low-pass point by about 26 ns.
     - high
     - dac_delay from the pipeline depth and the benched DAC pole at each
       corner.
     - ``loop`` bench benches the DAC step, prints dac_delay and the
       remaining timing; ``tests/test_rtl_datapath.py`` holds the DAC code
       6 - dac_delay edges ahead of the modulus.
   * - RV-10
     - A fixed bleed cannot keep the charge characteristic one-sided at
       both currents.
     - medium
     - A bleed, if chosen, follows the selected segments and is switched
       by pump_enable.
     - The bleed is a tenth-width copy of the selected source segments,
       switched into steer when pump_enable is low, so it follows icp and
       the training code (RV-13 and RV-23).

4. Findings of the review of the logic, model and corners
=========================================================

The landing of the logic, the model and the three corners was reviewed by
reading its circuits, benches, model and logic and by rerunning parts of
it, and the changes made after that review were read again before they
were built. Each finding below was shown with a failing case. The table
gives the fix and the test or run that covers it. A finding whose part is
not built yet says so, and its part stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-11
     - The settling decks ran at trtol 7 with a 100 ps step cap, so every
       kit-cell edge fell inside one time point and the lock rows read
       17 ps rms of numerical error a cycle.
     - high
     - trtol 1 (XSPICE's default) in every loop transient, and the divider
       edge read on the fitted model's ramp plus its buffer's benched delay.
     - ``make convergence`` runs the loop bench at typ at its chosen and at
       half its step caps; ``doc/results/convergence.txt`` holds every row
       figure of both. With the offset runs at a 25 ps cap and the step
       runs at 50 ps (failure note 4.43) all eight figures move by less
       than a tenth of their limits at half the caps. The
       ``loop`` bench prints the rms of the settling run's time error about
       a quadratic trend over its last 64 cycles (0.87 to 1.01 ps at the
       three corners in the CI run of commit 687162d). The record now
       covers typ and slow on the bleed pump, at half the caps and at
       trtol 0.5: every figure but the two-point residual moves by less
       than a tenth of its limit (pending two-point-convergence, failure
       note 4.72).
   * - RV-12
     - The jitter passes the MASH noise through the loop as if the pump
       were linear and leaves out what the pump's kinks fold into the band.
     - high
     - MASH term of the jitter, GMSK burst and fractional spur from the
       event loop's phase spectrum with the benched charge table.
     - The ``model`` bench takes the MASH term of the jitter from the
       event loop with the charge tables at the channel's vcp (2^17
       cycles) and prints jitter by source at 1710, 1747.5, 1754.8, 1755.2
       and 1785 MHz at every corner. The GMSK bursts and the fractional
       spur run in the same event loop with device noise synthesised from
       the plant's densities. ``tests/test_model_fold.py`` holds the event
       loop with a linear table to the analytic term within 10 %. The
       one-cycle reads of the table stand in the pending list
       (model-charge-table).
   * - RV-13
     - The pump's switch nodes move with vcp, so the zero of net charge
       leaves the MASH swing at 0.8 V and at the training current.
     - high
     - Switch nodes held at their on-state level over vcp 0.35 to 0.85 V,
       replicas at the selected code's density, and a sourcing bleed.
     - A steer buffer holds the idle switches at vcp, and the bleed sets
       the offset. Replicas that followed the code starved the switches at
       code 0 and were taken out (failure note 4.46). The ``charge`` design
       bench prints the zero, the kink and the slopes on each side at three
       vcp levels, both currents and three corners
       (``doc/plots/charge_characteristic.png``). The training zero at slow
       and 0.85 V and the buffer's offset and settling stand in the
       pending list (rv-4-pump-offset, steer-buffer).
   * - RV-14
     - The loop bench's oscillator fit was read during the varactors' lift
       of vtune, and the fitted model loaded vtune with a fixed 0.2 pF.
     - medium
     - Fit with vtune driven; a build-up run with vtune behind R3 and C3,
       as in the cycle run, sets the fit's level at the lock voltage and
       gives the lift with which the cycle run starts; the fitted model
       carries the benched varactor capacitance.
     - The ``loop`` bench prints the build-up run's shift from the driven
       fit, the lift, and the cycle run's walk of its ten time errors less
       the MASH phase at each corner, beside the model's own correction
       from the same offset: -1.08, +1.39 and -3.81 ps a cycle at typ, slow
       and fast (CI run of commit 687162d), about 0.1, 2.3 and 2.3 ps a
       cycle from the model's, against the 1 ps of the review's test, so
       the walk stands in the pending list (rv-14-cycle-walk).
   * - RV-15
     - A channel change into another band sends the sequencer back to a
       0.43 ms training.
     - high
     - Training at both band ends with interpolation across the band.
     - Not built yet; stands in the pending list (rv-15-band-hop).
   * - RV-16
     - The logic bench holds the trim only to the whole 3% mismatch row,
       and the model trains from code 42 alone.
     - high
     - Rounded mean of the last eight decisions in the logic; the model
       trains from codes 0, 42 and 127 and reports the worst.
     - The ``model`` bench's gain_mismatch from three start codes, and
       ``tb_trim``, which checks the trained code against the rounded mean
       of its last eight decisions. The logic bench still holds its trim
       scenarios to 3%, not 1.5% (pending row rv-16-trim-stop).
   * - RV-17
     - The model chose pump codes per band and vtune that the logic cannot
       set.
     - high
     - Every model row judged with the logic's icp register table, one
       table for every corner, each code it uses benched.
     - The ``model`` bench's bandwidth and phase_margin rows at every
       corner.
   * - RV-18
     - Kmod was benched once and scaled by f³, the trim's own law.
     - medium
     - Kmod benched at the lock band and vtune of 1710, 1747.5 and
       1785 MHz and of the channels one band in from each end.
     - The ``model`` bench's gain_mismatch row at every corner.
   * - RV-19
     - Converged loop runs at three corners would take CI to about 500
       CPU-minutes and over 60 minutes on 8 cores.
     - high
     - KLU in transients, run lengths from the model, one settling run
       from preset, three step runs from lock side by side, static DAC
       codes where the code never moves, the divider bench at its 4.0 GHz
       bounding clock. The model bench stays whole, because the locked
       rows name its jitter and stretch figures under that bench; it runs
       four decks side by side, one Kmod deck a channel, and its three
       trainings in processes of their own, so the halved-mirror fault's
       reruns take less wall time. The cycle run's prefix runs beside the
       offset runs, the step runs yield their cores to the settling and
       cycle runs on a busy machine, and the unit tests run beside the
       sign-off.
     - The README's table of benches gives each bench's CPU-minutes from
       the CI run; the CI run of commit 687162d took 48.8 minutes on 8
       cores and 355 CPU-minutes (that of commit 43798b5 37.4 minutes and
       276), and the pending row ci-cpu-time carries the total against the
       200 CPU-minute aim.
   * - RV-20
     - Steps run in sequence share no MASH sequence and break the wall
       time.
     - high
     - The settling run carries the phase error and then a three-channel
       step; the two-point, low-pass and reference runs start in lock from
       the same initial state and datapath preroll and run side by side.
     - ``loop`` bench, two_point_step and agreement rows at every corner;
       ``doc/results/convergence.txt``.
   * - RV-21
     - A trim kept across bands by the (N_cal/N)³ rule misses the mismatch
       row.
     - high
     - Training at both band ends, log-f interpolation between them.
     - Not built yet; stands in the pending list (rv-15-band-hop).
   * - RV-22
     - Nothing tells the logic that temperature or supply has moved.
     - high
     - Retraining on a timer between bursts and on request, the interval
       from the benched drift of the DAC's gain times Kmod.
     - Not built yet; stands in the pending list (rv-22-retrain).
   * - RV-23
     - A sinking bleed makes the hold-over after a reference loss worse.
     - medium
     - A sourcing bleed, so the loop locks on the DN side, with the lead
       decision and the training window following the offset.
     - The bleed sources a tenth of the selected current into vcp. The
       ``ref_stop`` design bench holds the oscillator within 0.287, 0.175
       and 0.322 MHz over 10 µs at typ, slow and fast with it. The ``pfd``
       design bench puts the lead decision at -719, -939 and -539 ps, and
       the model's trim reaches the match with its decision 250 ps either
       side of the zero (``tests/test_model_fold.py``). The fast decision
       and the slow training zero at vcp 0.85 V stand in the pending list
       (pfd-window-corners, rv-4-pump-offset).
   * - RV-24
     - The trapezoidal rule runs the LC oscillator slow by about
       (ωh)²/12, so the cycle run's frequency followed its time step.
     - medium
     - The oscillator fit, the build-up run and the cycle run share one
       step and setting, and the convergence record halves them together.
     - ``doc/results/convergence.txt`` (cycle_start, cycle_count,
       cycle_correction).

The minor findings of the same review, and what covers each, follow.

- The cycle run integrated eleven pump pulses over ten time errors. The
  charge window now closes half a cycle after the tenth pair of edges
  (``loop`` bench, cycle_correction).
- The settling decks left out the PFD window's input gates. Its input gates
  now load enable and both clocks in every loop deck
  (``benches/models/pfd_window_load.spice``); the window no longer reads up
  and dn.
- The GMSK bursts now carry device noise synthesised from the plant's
  densities, the model's filter presets to vdd/2 at each corner, and the
  impulse sensitivity comes from 24 kicks (``model`` bench).
- The README lost its set-up and commands section. It is back, and the
  main job exits 0 when every bench ran (``tests/test_summary.py`` reads a
  real log of a run that ran and of one that failed).
- A second channel write during the trim scaling, the pump enable on
  reference return, a channel write during BIAS, the missing LOCK_DETECT
  time-out, the band search judged on vtune the moment locked rises, the
  model's settling without the logic's search timing and the squarer's
  noise not yet taken as its output noise over its output slew are not
  mended yet and stand in the pending list (rv-minor-logic,
  rv-minor-model).

5. Findings of the review of the pump and its offset
====================================================

The pump with its steer buffer and bleed, the window detector and the loop
and model benches were reviewed after the sixth landing by operating points
and short transients of the pump, its bias and the PFD with vcp held, and
by reading the CI run's decks and raw outputs. The changes made after that
review were read again before they were built. The table gives the fix and
the test or run that covers each finding. A finding whose fix is not landed
says so, and its part stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-25
     - A pump code change in lock switches segment gates between a rail
       and the bias lines and puts -1.75 pC into vcp at slow.
     - high
     - Segment gates stay on nbias and pgate, and an unselected segment's
       current goes to a dump at a rail through switches at the on-level.
     - Built in the segmented pump of commit 0f4f422, whose code-change
       deck gave -50.7 fC and +9.7 fC at slow against 10 fC. Not landed;
       stands in the pending list (rv-25-code-change).
   * - RV-26
     - At the training current the up switch is no cascode at vcp 0.85 V
       and slow, so the training zero moves to about -270 ps.
     - high
     - Switches segmented with the current segments, one replica for every
       code.
     - Built in the segmented pump, which put the slow training zeros at
       -763 to -766 ps at 0.35 to 0.85 V but raised the jitter at slow to
       1.54 to 1.65 ps (failure note 4.60). Not landed; pending
       (rv-26-segmented-switches, rv-4-pump-offset).
   * - RV-27
     - The RC lead decision lands at -939 ps at slow, 332 ps from the
       full-current zero.
     - high
     - The decision and the window's edges come from a delay stage whose
       5-bit trim is set at power-up so that a ring of ten stage delays
       runs at the reference frequency (``lead_delay``).
     - The ``pfd`` design bench puts the decision at -740, -740 and -760 ps
       at typ, slow and fast at the calibrated codes 15, 8 and 24, and the
       ``lead_delay`` design bench gives the ring's period against code.
       Against the landed pump's zeros it still misses at slow and 0.85 V
       (pfd-window-corners).
   * - RV-28
     - The steer buffer carries a constant load and loses its PMOS half at
       the top of the vcp range.
     - medium
     - The bleed's sink copy is matched within each cycle and steer is
       driven by a two-stage buffer.
     - Built in the segmented pump (steer within 1.5 to 8.5 mV of vcp at
       0.35 to 0.85 V at every corner, 14 mV at slow and 0.90 V). Not
       landed (steer-buffer).
   * - RV-29
     - Decks without an XSPICE device run at trtol 7.
     - high
     - trtol=1 in the options of every deck and in the sign-off's options.
     - Every deck under ``benches/`` and every deck a bench script writes;
       ``make convergence`` varies trtol to 0.5 beside the halved step cap,
       at typ and slow on the bleed pump (doc/results/convergence.txt):
       every loop figure moves by less than a tenth of its limit except the
       two-point residual (pending two-point-convergence, failure note
       4.72).
   * - RV-30
     - The two-point residual is read at the edge of its window.
     - high
     - Both peaks are read within a window that ends at a fixed time after
       the step, and a peak on its last point stops the bench.
     - ``loop`` bench, two_point_step at every corner;
       ``tests/test_loop_bench.py``. The rule stopped the typ run at half
       the step caps in the convergence record, whose difference of
       0.045 mV peaked on the window's last point; the figure is not
       converged (two-point-convergence, failure note 4.72).
   * - RV-31
     - The settling run's printed lock point counts the MASH phase from
       its first edge.
     - medium
     - The MASH phase is centred on its mean over the window before the
       level is printed.
     - ``loop`` bench; ``tests/test_loop_bench.py``.
   * - RV-32
     - The folded MASH term at slow follows the charge table's reading
       error, and the training table at slow and 0.35 V crosses zero
       twice.
     - medium
     - Each vcp level starts next to the lock point and reads its points in
       the second of two cycles; the folded term is printed with the
       spread of four reads perturbed by the first-less-second difference.
     - ``model`` bench; ``tests/test_model_pump_table.py``,
       ``tests/test_model_fold.py``.
   * - RV-33
     - An ideal source drives the transistor divider's modulus in the
       cycle run.
     - low
     - Each modulus bit is launched from a kit flip-flop clocked by
       clk_div.
     - ``loop`` bench, cycle_count and cycle_correction.
   * - RV-34
     - No sizing saturates the up switch at slow and vcp 0.90 V.
     - high
     - Steer held within about 10 mV of vcp over 0.35 to 0.90 V, shown by
       the zero's shift for a forced 10 mV step of steer.
     - The segmented pump's short charge runs at slow gave 23 to 25 ps at
       0.35 V and 110 to 180 ps at 0.85 V. Not landed
       (charge-bench-fourth-level, dr-4-band-search).
   * - RV-35
     - Two-cycle tables, trtol 1 and longer step runs break the 60-minute
       bound.
     - high
     - Two cycles only near the lock point; step runs end at a fixed time
       from the model.
     - The CI run's time and CPU stand in the README and in ci-cpu-time.
   * - RV-36
     - A two-point difference with a gain error never decays, so a window
       "until it has decayed" never ends.
     - medium
     - Each step run ends 0.3 µs after the model's low-pass peak at the
       corner's lowest loop gain, where the model's timing term is below
       5 % of its peak.
     - ``loop`` bench detail lines (window end, timing term);
       ``tests/test_loop_bench.py``.
   * - RV-37
     - A delay line locked over the reference period relocks at twice the
       period after a reference loss, and TRAIN has no way out.
     - medium
     - A trimmed RC, not a locked line, keeps its code through a loss;
       TRAIN ends after 2^21 reference cycles with the status bit
       train_timeout and continues in low-pass mode.
     - Logic bench scenarios lead_cal_typ, lead_cal_slow, lead_cal_fast,
       lead_cal_held, lead_cal_loss_in_bias, lead_cal_dead_ring and
       train_timeout; ``verif/tb_lead_trim.sv`` and
       ``verif/tb_sequencer.sv``.

6. Findings at the slow and cold crossing
=========================================

Runs outside the project's benches at slow transistors, 1.14 V and −40 °C
gave the finding in the table below. Its part stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - At ss, 1.14 V and −40 °C the tailless complementary oscillator does
       not start.
     - high
     - None built yet.
     - Not covered. The osc bench does not run this crossing
       (vco-start-slow-cold, failure note 5.6).

7. Planted faults
=================

The table below gives each planted fault, the check that must catch it and
the run that showed the catch.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Fault
     - Check that fails
     - Run
   * - ``open_bank_switch``
     - band_overlap (``signoff/erdm.toml``)
     - Fault check of the CI run of commit 4f84753, and the osc bench on a
       patched copy (DR-10).
   * - ``halved_pump_mirror``
     - bandwidth (``signoff/erdm.toml``)
     - Fault check of the CI run of commit 4f84753: 0.37 to 0.51 MHz at
       every corner.
   * - ``inverted_lms_sign``
     - logic_bench (``signoff/erdm.toml``)
     - Fault check of the CI run of commit 4f84753.
   * - ``dropped_via``
     - lvs (``signoff/div23_cml.toml``)
     - ``tests/faults/div23_dropped_via.patch`` leaves out the Via3 of the
       first restart vertical. LVS of the patched layout against the cell's
       schematic (``signoff run`` of a scratch analog configuration on a
       patched copy) reported the restart port one gate short and one net
       more in the layout. The fault check of ``signoff run
       signoff/div23_cml.toml`` repeats it.
