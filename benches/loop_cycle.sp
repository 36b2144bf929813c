* loop_cycle: every block on transistors, ten reference cycles from lock

* ==============================================================================
* loop_cycle.sp        the cycle run and its prefix
* ==============================================================================

* Filled by benches/loop.py through .param values, after vdd: those of
* loop_front.sp and loop_logic.sp; band_b0 to band_b3 (the preset band);
* enable_at (the pump's release), restart_at (the divider's), t_reset; the
* initial levels vtune0, vlock and squarer_bias; prefix (1 in the prefix,
* which holds the pump and runs before the pump's biases vcas and pcas are
* known); t_end and t_step. The word is constant, so the DAC code is held at
* static levels from the start and vmod needs no settling.

.include loop_front.sp

* ------------------------------------------------------------------------------
* Held inputs
* ------------------------------------------------------------------------------
vpreset        preset_src   0    0
xpreset        preset preset_src vdd 0 sg13g2_buf_1
venable        enable_src   0    pwl(0 0 {enable_at} 0 {enable_at + 100p} {vddv})
xenable        enable enable_src vdd 0 sg13g2_buf_1
vrestart       restart_src  0    pwl(0 {vddv} {restart_at} {vddv} {restart_at + 50p} 0)
xrestart       restart restart_src vdd 0 sg13g2_buf_1
vrst           rst_n        0    pwl(0 0 {t_reset} 0 {t_reset + 100p} {vddv})
vstep          step         0    0

* ------------------------------------------------------------------------------
* Oscillator, divider, divide-by-2 and output buffer with its pad load
* ------------------------------------------------------------------------------
* the preset band, each bit through a kit buffer as the logic's register drives it
vband0         band0_src    0    {vddv * band_b0}
vband1         band1_src    0    {vddv * band_b1}
vband2         band2_src    0    {vddv * band_b2}
vband3         band3_src    0    {vddv * band_b3}
xband0         band0 band0_src vdd 0 sg13g2_buf_1
xband1         band1 band1_src vdd 0 sg13g2_buf_1
xband2         band2 band2_src vdd 0 sg13g2_buf_1
xband3         band3 band3_src vdd 0 sg13g2_buf_1
.include ../circuits/divider.spice
xvco           tank_p tank_n vtune vmod band0 band1 band2 band3 vdd 0 vco
xcoil          tank_p tank_n 0 coil
xdiv           tank_p tank_n m0 m1 m2 m3 restart clk_div vdd 0 divider
xdiv2          tank_p tank_n carrier_p carrier_n vdd 0 div2_cml
xbuf           carrier_p carrier_n lo_p lo_n vdd 0 out_buffer
xlo_p          lo_p 0 cap_cmim w=12.9u l=12.9u                                  ; 250 fF pad load
xlo_n          lo_n 0 cap_cmim w=12.9u l=12.9u

.include loop_logic.sp

* ------------------------------------------------------------------------------
* Modulus register, kit flip-flops on clk_div
* ------------------------------------------------------------------------------
* The datapath gives the register's next value 20 ps after clk_div. A kit
* delay gate holds each bit back by some 0.3 ns, past the flip-flop's hold
* time of up to 0.21 ns.
vmreset        mreset_src   0    pwl(0 0 {t_reset} 0 {t_reset + 100p} {vddv})
xmreset        mreset mreset_src vdd 0 sg13g2_buf_1
xmd0           m0_d m0_next vdd 0 sg13g2_dlygate4sd3_1
xmd1           m1_d m1_next vdd 0 sg13g2_dlygate4sd3_1
xmd2           m2_d m2_next vdd 0 sg13g2_dlygate4sd3_1
xmd3           m3_d m3_next vdd 0 sg13g2_dlygate4sd3_1
xmff0          m0 m0_b clk_div m0_d mreset vdd 0 sg13g2_dfrbp_1
xmff1          m1 m1_b clk_div m1_d mreset vdd 0 sg13g2_dfrbp_1
xmff2          m2 m2_b clk_div m2_d mreset vdd 0 sg13g2_dfrbp_1
xmff3          m3 m3_b clk_div m3_d mreset vdd 0 sg13g2_dfrbp_1

* vtune starts below the lock voltage by the build-up run's lift, which the
* varactors add as the oscillation grows; the squarer's input starts where it
* sits in steady state at the sine's starting phase, so its delay does not
* settle through the ten cycles.
.ic v(vtune)={vtune0} v(vcp)={vlock} v(xlf.zero)={vlock} v(tank_p)=0.62 v(tank_n)=0.58
+ v(xdiv2.master_p)=1.2 v(xdiv2.master_n)=0.8 v(xsq.bias_in)={squarer_bias}
.if (prefix == 0)
.ic v(xcp.vcas)={vcas} v(xcp.pcas)={pcas}
.endif

.options trtol=1
.tran {t_step} {t_end} 0 {t_step}
.control
run
wrdata cycle.txt v(clk_ref) v(clk_div) v(tank_p)-v(tank_n) i(vprobe) i(vdd) v(m0) v(m1) v(m2) v(m3) v(vtune) v(vcp)
.endc
