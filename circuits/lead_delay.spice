* ==============================================================================
* lead_delay.spice     trimmed RC delay lines and calibration ring
* ==============================================================================

.subckt lead_delay div ref cal_enable trim0 trim1 trim2 trim3 trim4
+ div_lock div_early ref_late cal_clk vdd vss

* ------------------------------------------------------------------------------
* Half stage
* ------------------------------------------------------------------------------

* Inverting, so the two halves of a stage see opposite edges and a stage
* delays both edges alike whatever the squarer's trip point.
.subckt lead_half in out t0 t1 t2 t3 t4 tn0 tn1 tn2 tn3 tn4 vdd vss length=6u
x1   drive  in     vdd vss  sg13g2_inv_2                   ; source R well below the rppd
xr1  drive  rc     vss      rppd w=0.5u l={length}         ; about 3 kohm at 6 um
xc1  rc     vss             cap_cmim w=2.1u l=2.1u         ; fixed part with the gates' own load
xw1  rc     vss             cparasitic c=3f

* Binary cap_cmim segments, each through a transmission gate. An unselected
* segment's top plate is held at vss, because a floating plate left the
* operating point singular at ss and -40 C.
xn0  rc  t0   top0  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; smallest, for the least junction load on rc
xp0  rc  tn0  top0  vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  ad=0.05p as=0.05p pd=0.98u ps=0.98u
xk0  top0  tn0  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; holds the plate, carries no signal
xc10 top0 vss            cap_cmim w=1.4u l=1.4u m=1         ; one step, about 3% of the delay
xn1  rc  t1   top1  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2  ad=0.05p as=0.05p pd=0.98u ps=0.98u
xp1  rc  tn1  top1  vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=2  ad=0.05p as=0.05p pd=0.98u ps=0.98u
xk1  top1  tn1  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ad=0.05p as=0.05p pd=0.98u ps=0.98u
xc11 top1 vss            cap_cmim w=1.4u l=1.4u m=2
xn2  rc  t2   top2  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4  ad=0.05p as=0.05p pd=0.98u ps=0.98u
xp2  rc  tn2  top2  vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=4  ad=0.05p as=0.05p pd=0.98u ps=0.98u
xk2  top2  tn2  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ad=0.05p as=0.05p pd=0.98u ps=0.98u
xc12 top2 vss            cap_cmim w=1.4u l=1.4u m=4
xn3  rc  t3   top3  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8  ad=0.05p as=0.05p pd=0.98u ps=0.98u
xp3  rc  tn3  top3  vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=8  ad=0.05p as=0.05p pd=0.98u ps=0.98u
xk3  top3  tn3  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ad=0.05p as=0.05p pd=0.98u ps=0.98u
xc13 top3 vss            cap_cmim w=1.4u l=1.4u m=8
xn4  rc  t4   top4  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xp4  rc  tn4  top4  vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=16 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xk4  top4  tn4  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ad=0.05p as=0.05p pd=0.98u ps=0.98u
xc14 top4 vss            cap_cmim w=1.4u l=1.4u m=16

x2   out    rc     vdd vss  sg13g2_buf_1                   ; squares the RC edge
.ends lead_half

.subckt lead_stage in out t0 t1 t2 t3 t4 tn0 tn1 tn2 tn3 tn4 vdd vss length=6u
xa   in  mid  t0 t1 t2 t3 t4 tn0 tn1 tn2 tn3 tn4 vdd vss  lead_half length={length}
xb   mid out  t0 t1 t2 t3 t4 tn0 tn1 tn2 tn3 tn4 vdd vss  lead_half length={length}
.ends lead_stage

* ------------------------------------------------------------------------------
* Trim lines
* ------------------------------------------------------------------------------

xt0  tn0  trim0  vdd vss  sg13g2_inv_1
xt1  tn1  trim1  vdd vss  sg13g2_inv_1
xt2  tn2  trim2  vdd vss  sg13g2_inv_1
xt3  tn3  trim3  vdd vss  sg13g2_inv_1
xt4  tn4  trim4  vdd vss  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Decision and window lines
* ------------------------------------------------------------------------------

* The early line is one stage of twice the rppd, which gives a little less
* than two stage delays because the gates are not doubled.
xd1  div        div_d1   trim0 trim1 trim2 trim3 trim4 tn0 tn1 tn2 tn3 tn4 vdd vss  lead_stage
x13  div_pad    div_d1   vdd vss  sg13g2_buf_1             ; offsets the lead flop's setup time
x10  div_lock   div_pad  vdd vss  sg13g2_buf_2             ; clocks two flops and the early line
xd2  div_lock   div_d2   trim0 trim1 trim2 trim3 trim4 tn0 tn1 tn2 tn3 tn4 vdd vss  lead_stage length=12u
x11  div_early  div_d2   vdd vss  sg13g2_buf_1
xr1  ref        ref_d1   trim0 trim1 trim2 trim3 trim4 tn0 tn1 tn2 tn3 tn4 vdd vss  lead_stage
x12  ref_late   ref_d1   vdd vss  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Calibration ring
* ------------------------------------------------------------------------------

* Five stages and the NAND give a period of ten stage delays plus two NAND
* delays. With cal_enable low every node rests high and no edge reaches cal_clk.
x20  ring0      cal_enable  ring5  vdd vss  sg13g2_nand2_1
xg1  ring0  ring1  trim0 trim1 trim2 trim3 trim4 tn0 tn1 tn2 tn3 tn4 vdd vss  lead_stage
xg2  ring1  ring2  trim0 trim1 trim2 trim3 trim4 tn0 tn1 tn2 tn3 tn4 vdd vss  lead_stage
xg3  ring2  ring3  trim0 trim1 trim2 trim3 trim4 tn0 tn1 tn2 tn3 tn4 vdd vss  lead_stage
xg4  ring3  ring4  trim0 trim1 trim2 trim3 trim4 tn0 tn1 tn2 tn3 tn4 vdd vss  lead_stage
xg5  ring4  ring5  trim0 trim1 trim2 trim3 trim4 tn0 tn1 tn2 tn3 tn4 vdd vss  lead_stage
x21  cal_clk    ring5    vdd vss  sg13g2_buf_1

.ends lead_delay
