* loop_logic: the co-simulated datapath and its bridges

* ==============================================================================
* loop_logic.sp        d_cosim of loop_cosim.vvp with its bridges
* ==============================================================================

* Included by the settling and cycle decks, after these .param values:
* vddv; modulus_high, the level of the modulus bits m0_next to m3_next, which
* only the cycle run's flip-flops read; divider_model (1 where
* the boundary bits and the ideal high-pass bit drive the fitted oscillator
* and divider); code_live (1 where the DAC code comes from the datapath)
* and code_b0 to code_b8, the code held at static levels where it does not
* (ngspice reads every value, in both branches of an .if). ngspice expands
* a subcircuit in either branch of an .if before it evaluates the
* condition, so the code's kit buffers stay outside it.
*
* The input bridge has one threshold. With a band between two thresholds a
* rising clock passes through the unknown state, and Icarus sees two rising
* edges, 0 to x and x to 1, so the MASH would step twice a cycle. d_cosim's
* output delay defaults to 1 ns, which would hold the old modulus for the
* first nanosecond of each cycle, so it is set to 20 ps. Every boundary bit
* ramps alike, so their weighted sum moves monotonically. The Icarus shim
* maps each bracket onto a vector, most significant bit first.

.options trtol=1

.model to_logic adc_bridge(in_low={0.5 * vddv} in_high={0.5 * vddv} rise_delay=1p fall_delay=1p)
.model modulus_out dac_bridge(out_low=0 out_high={modulus_high} out_undef={modulus_high / 2} t_rise=50p t_fall=50p)
.model code_out dac_bridge(out_low=0 out_high={vddv} out_undef={vddv / 2} t_rise=30p t_fall=30p)
.model count_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)
.model logic d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay=20p
alogic_in [clk_div update rst_n step] [d_clk d_update d_rst_n d_step] to_logic
acosim [d_clk d_update d_rst_n d_step] [d_m3 d_m2 d_m1 d_m0 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_b16 d_b15 d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_highpass] logic
amod [d_m0 d_m1 d_m2 d_m3] [m0_next m1_next m2_next m3_next] modulus_out

* DAC code, through kit buffers from the datapath or from static levels
xcb0           c0 c0_src vdd 0 sg13g2_buf_1
xcb1           c1 c1_src vdd 0 sg13g2_buf_1
xcb2           c2 c2_src vdd 0 sg13g2_buf_1
xcb3           c3 c3_src vdd 0 sg13g2_buf_1
xcb4           c4 c4_src vdd 0 sg13g2_buf_1
xcb5           c5 c5_src vdd 0 sg13g2_buf_1
xcb6           c6 c6_src vdd 0 sg13g2_buf_1
xcb7           c7 c7_src vdd 0 sg13g2_buf_1
xcb8           c8 c8_src vdd 0 sg13g2_buf_1
.if (code_live == 1)
acode [d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [c8_src c7_src c6_src c5_src c4_src c3_src c2_src c1_src c0_src] code_out
.else
vcode0         c0_src       0    {vddv * code_b0}
vcode1         c1_src       0    {vddv * code_b1}
vcode2         c2_src       0    {vddv * code_b2}
vcode3         c3_src       0    {vddv * code_b3}
vcode4         c4_src       0    {vddv * code_b4}
vcode5         c5_src       0    {vddv * code_b5}
vcode6         c6_src       0    {vddv * code_b6}
vcode7         c7_src       0    {vddv * code_b7}
vcode8         c8_src       0    {vddv * code_b8}
.endif

* boundary count and high-pass bit into the fitted oscillator and divider
.if (divider_model == 1)
acount [d_b16 d_b15 d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_highpass]
+ [b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 highpass] count_out
bboundary boundary 0 v = 1*v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6)
+ + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11) + 4096*v(b12) + 8192*v(b13)
+ + 16384*v(b14) + 32768*v(b15) + 65536*v(b16)
.else
vupdate        update       0    0
.endif
