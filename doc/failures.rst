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
