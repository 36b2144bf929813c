cosim smoke test of loop_cosim through d_cosim
* ==============================================================================
* cosim_smoke.sp        d_cosim smoke deck for loop_cosim
* ==============================================================================

* Set A is N = 27.0 with a word of -1092 steps, which would wrap if the word
* met the fraction alone. Set B is N = 27.003077 with +1092 steps.
* Expected means of 16 + P are 26.9989586 and 27.0041180, and the DAC codes
* are -137 and 136. The averaging windows hold about 4900 cycles, so the
* means carry up to 2 / 4900 = 4e-4 of MASH residue.

* Run ngspice from the folder that holds loop_cosim.vvp, because sim_args is
* opened relative to the working directory, not to this deck. ngspice lower-cases
* the model line, so an absolute path there must have no capital letters. A
* missing file gives only a warning about port counts and leaves every output
* at zero.
*   iverilog -g2012 -o loop_cosim.vvp -Ploop_cosim.N_A_INT=27 -Ploop_cosim.N_A_FRAC=0
*     -Ploop_cosim.WORD_A=-1092 -Ploop_cosim.N_B_INT=27 -Ploop_cosim.N_B_FRAC=3226
*     -Ploop_cosim.WORD_B=1092 -Ploop_cosim.DAC_DELAY=3
*     benches/models/loop_cosim.sv rtl/mod_datapath.sv rtl/mash111.sv
*   ngspice -b verif/cosim_smoke.sp

.param vdd  = 1.2
.param tclk = 7.692n

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vclk  clk   0 pulse(0 {vdd} 1n  50p 50p {tclk/2-50p} {tclk})
vrst  rst   0 pulse(0 {vdd} 30n 50p 50p 1 2)
vstep stp   0 pulse(0 {vdd} 40u 50p 50p 1 2)

* ------------------------------------------------------------------------------
* Bridges and datapath
* ------------------------------------------------------------------------------

* The divider-count outputs (boundary bits and highpass) serve the fitted
* divider of the loop decks and are left unbridged here; update stays low.
vupd upd   0 0
ain  [clk upd rst stp] [dclk dupd drst dstp] to_digital
acos [dclk dupd drst dstp]
+    [dm3 dm2 dm1 dm0 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+     db16 db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dhp] loop
aout [dm3 dm2 dm1 dm0 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+    [m3 m2 m1 m0 d8 d7 d6 d5 d4 d3 d2 d1 d0] to_analog

.model to_digital adc_bridge in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p
.model to_analog  dac_bridge out_low=0 out_high=1.2 out_undef=0.6
+                            input_load=1f t_rise=10p t_fall=10p
.model loop       d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"]

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 0.2n 80u

meas tran a3 avg v(m3) from=2u  to=40u
meas tran a2 avg v(m2) from=2u  to=40u
meas tran a1 avg v(m1) from=2u  to=40u
meas tran a0 avg v(m0) from=2u  to=40u
meas tran b3 avg v(m3) from=42u to=80u
meas tran b2 avg v(m2) from=42u to=80u
meas tran b1 avg v(m1) from=42u to=80u
meas tran b0 avg v(m0) from=42u to=80u
let mean_a = 16 + (8*a3 + 4*a2 + 2*a1 + a0) / 1.2
let mean_b = 16 + (8*b3 + 4*b2 + 2*b1 + b0) / 1.2
let error_a = 1e6 * (mean_a - 26.9989586)
let error_b = 1e6 * (mean_b - 27.0041180)
echo "mean_a = $&mean_a"
echo "mean_b = $&mean_b"
echo "mean_error_a_ppm = $&error_a"
echo "mean_error_b_ppm = $&error_b"

meas tran c8a find v(d8) at=39u
meas tran c7a find v(d7) at=39u
meas tran c6a find v(d6) at=39u
meas tran c5a find v(d5) at=39u
meas tran c4a find v(d4) at=39u
meas tran c3a find v(d3) at=39u
meas tran c2a find v(d2) at=39u
meas tran c1a find v(d1) at=39u
meas tran c0a find v(d0) at=39u
meas tran c8b find v(d8) at=79u
meas tran c7b find v(d7) at=79u
meas tran c6b find v(d6) at=79u
meas tran c5b find v(d5) at=79u
meas tran c4b find v(d4) at=79u
meas tran c3b find v(d3) at=79u
meas tran c2b find v(d2) at=79u
meas tran c1b find v(d1) at=79u
meas tran c0b find v(d0) at=79u
let code_a = (-256*c8a + 128*c7a + 64*c6a + 32*c5a + 16*c4a + 8*c3a + 4*c2a + 2*c1a + c0a) / 1.2
let code_b = (-256*c8b + 128*c7b + 64*c6b + 32*c5b + 16*c4b + 8*c3b + 4*c2b + 2*c1b + c0b) / 1.2
echo "dac_code_a = $&code_a"
echo "dac_code_b = $&code_b"
.endc

.end
