* loop_front: squarer, PFD, pump, bias, filter and DAC of the loop decks

* ==============================================================================
* loop_front.sp        the loop's front end on transistors
* ==============================================================================

* Included by the settling, cycle and offset decks, after vdd and these
* .param values: f_ref and ref_phase (degrees) of the reference sine,
* icp_b0 to icp_b2 (the pump's current code), with_dac (1 with the DAC, which
* loads only vmod, so the offset runs leave it out) and trim_b0 to trim_b6.
* The PFD window's outputs feed only the logic, which is not in these runs,
* so only its input gates are kept, as the load on up, dn, enable and both
* clocks. A deck with the DAC drives c0 to c8, from the co-simulated path
* or from static levels (loop_logic.sp).

.options trtol=1

* ------------------------------------------------------------------------------
* Reference and PFD
* ------------------------------------------------------------------------------
vref           ref_src      0    sin(0.6 0.3 {f_ref} 0 0 {ref_phase})
rref           ref_src      ref_in       50                           ; crystal oscillator's source
xsq            ref_in clk_ref vdd 0 ref_squarer
xpfd           clk_ref clk_div enable up dn vdd 0 pfd
.include models/pfd_window_load.spice
xwindow        clk_ref clk_div up dn enable vdd 0 pfd_window_load

* ------------------------------------------------------------------------------
* Pump and filter; vprobe reads the pump current, positive when it sources
* ------------------------------------------------------------------------------
xbias          nbias vdd 0 cp_bias
vprobe         vcp_pump     vcp          0
* static settings, each through a kit buffer as the logic's register drives it
vicp0          icp0_src     0    {vddv * icp_b0}
vicp1          icp1_src     0    {vddv * icp_b1}
vicp2          icp2_src     0    {vddv * icp_b2}
xicp0          icp0 icp0_src vdd 0 sg13g2_buf_1
xicp1          icp1 icp1_src vdd 0 sg13g2_buf_1
xicp2          icp2 icp2_src vdd 0 sg13g2_buf_1
xcp            up dn enable icp0 icp1 icp2 nbias vcp_pump vdd 0 charge_pump
xlf            vcp vtune preset vdd 0 loop_filter

* static logic one and zero from kit buffers
vone_src       one_src      0    {vddv}
xone           one one_src vdd 0 sg13g2_buf_1
vzero_src      zero_src     0    0
xzero          zero zero_src vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* DAC, with its trim through kit buffers
* ------------------------------------------------------------------------------
.if (with_dac == 1)
vtrim0         t0_src       0    {vddv * trim_b0}
vtrim1         t1_src       0    {vddv * trim_b1}
vtrim2         t2_src       0    {vddv * trim_b2}
vtrim3         t3_src       0    {vddv * trim_b3}
vtrim4         t4_src       0    {vddv * trim_b4}
vtrim5         t5_src       0    {vddv * trim_b5}
vtrim6         t6_src       0    {vddv * trim_b6}
xtrim0         t0 t0_src vdd 0 sg13g2_buf_1
xtrim1         t1 t1_src vdd 0 sg13g2_buf_1
xtrim2         t2 t2_src vdd 0 sg13g2_buf_1
xtrim3         t3 t3_src vdd 0 sg13g2_buf_1
xtrim4         t4 t4_src vdd 0 sg13g2_buf_1
xtrim5         t5 t5_src vdd 0 sg13g2_buf_1
xtrim6         t6 t6_src vdd 0 sg13g2_buf_1
xdac           c0 c1 c2 c3 c4 c5 c6 c7 c8 t0 t1 t2 t3 t4 t5 t6 one vmod vdd 0 dac
.endif
