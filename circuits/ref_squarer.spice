* ==============================================================================
* ref_squarer.spice    reference sine squarer with hysteresis
* ==============================================================================

.subckt ref_squarer ref_in clk_ref vdd vss

* ------------------------------------------------------------------------------
* Coupling and self-biased inverter
* ------------------------------------------------------------------------------

xc1  ref_in   bias_in  cap_cmim w=26u l=26u      ; 1 pF, high-pass far below 130 MHz
xr1  amp_out  bias_in  vss rppd w=0.5u l=60u     ; 31 kohm, light load on amp_out

xm1  amp_out  bias_in  vss  vss  sg13_lv_nmos w=2u   l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u   ; gain at mid-rail
xm2  amp_out  bias_in  vdd  vdd  sg13_lv_pmos w=6u   l=0.26u ng=2 ad=1.02p as=2.04p pd=6.68u  ps=13.36u  ; trip point near vdd/2

* ------------------------------------------------------------------------------
* Schmitt trigger
* ------------------------------------------------------------------------------

* With the reference gone, amp_out rests at the inverter trip point, which must
* stay inside the hysteresis band (about 0.47 to 0.72 V at typ) with margin for noise.
xm3  low_mid   amp_out   vss       vss  sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u  ; centres the band
xm4  trig_out  amp_out   low_mid   vss  sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u  ; centres the band
xm5  low_mid   trig_out  vdd       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  ; upper threshold
xm6  high_mid  amp_out   vdd       vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  ; pull-up strength
xm7  trig_out  amp_out   high_mid  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  ; pull-up strength
xm8  high_mid  trig_out  vss       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  ; lower threshold

* ------------------------------------------------------------------------------
* Output drive
* ------------------------------------------------------------------------------

x1   clk_mid  trig_out  vdd vss  sg13g2_inv_1
x2   clk_ref  clk_mid   vdd vss  sg13g2_inv_4         ; PFD, logic and wire

* ------------------------------------------------------------------------------
* Pad and wire loads
* ------------------------------------------------------------------------------

* Keep the pad load when the block is drawn: the bond pad and its ESD diodes
* lie outside the cell, so extraction does not return them.
xpad    ref_in    vss  cparasitic c=300f     ; bond pad about 100 fF, ESD diode pair about 200 fF
xwref   ref_in    vss  cparasitic c=20f      ; pad to block, about 100 um
xwbias  bias_in   vss  cparasitic c=5f
xwamp   amp_out   vss  cparasitic c=5f
xwlow   low_mid   vss  cparasitic c=20f      ; feedback wiring and the xm5/xm8 junctions
xwhigh  high_mid  vss  cparasitic c=20f      ; feedback wiring and the xm5/xm8 junctions
xwtrig  trig_out  vss  cparasitic c=20f      ; runs to both feedback gates and the inverter
xwmid   clk_mid   vss  cparasitic c=5f
xwclk   clk_ref   vss  cparasitic c=10f      ; route to PFD and logic

.ends ref_squarer
