* ==============================================================================
* div2_cml.spice       master-slave CML divide-by-2
* ==============================================================================

.subckt div2_cml clk_p clk_n out_p out_n vdd vss

* ------------------------------------------------------------------------------
* Bias reference
* ------------------------------------------------------------------------------
xr_bias        vdd           bias_gate     vss  rppd  w=0.5u l=12u                    ; 0.1 mA reference
xm_bias        bias_gate     bias_gate     vss  vss  sg13_lv_nmos w=2u  l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; diode, clock ratio 1:5
xc_bias        bias_gate     vss           cap_cmim   w=10u  l=10u                    ; clock feedthrough

* ------------------------------------------------------------------------------
* Clock coupling
* ------------------------------------------------------------------------------
* The clock switches are also the tail sources. The clock is AC-coupled onto
* their gates, which are biased from the diode, so no tail device eats headroom.
xc_clock_p     clk_p         clock_gate_p  cap_cmim   w=8u   l=8u                     ; 96 fF, light tank load
xc_clock_n     clk_n         clock_gate_n  cap_cmim   w=8u   l=8u
xr_clock_p     bias_gate     clock_gate_p  vss  rppd  w=0.5u l=20u                    ; corner near 120 MHz
xr_clock_n     bias_gate     clock_gate_n  vss  rppd  w=0.5u l=20u

* ------------------------------------------------------------------------------
* Master latch, transparent while clk_p is high
* ------------------------------------------------------------------------------
xr_master_p    vdd           master_p      vss  rppd  w=2u   l=4.4u                   ; 0.6 V swing at 1 mA
xr_master_n    vdd           master_n      vss  rppd  w=2u   l=4.4u
xm_master_dp   master_n      out_n         master_track vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u    ; full switching at slow
xm_master_dn   master_p      out_p         master_track vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u
xm_master_hp   master_n      master_p      master_hold  vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u    ; loop gain above 2
xm_master_hn   master_p      master_n      master_hold  vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u
xm_master_ct   master_track  clock_gate_p  vss          vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p  as=3.4p  pd=10.7u ps=21.4u  ; 0.5 mA at bias
xm_master_ch   master_hold   clock_gate_n  vss          vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p  as=3.4p  pd=10.7u ps=21.4u

* ------------------------------------------------------------------------------
* Slave latch, transparent while clk_n is high
* ------------------------------------------------------------------------------
xr_slave_p     vdd           out_p         vss  rppd  w=2u   l=4.4u
xr_slave_n     vdd           out_n         vss  rppd  w=2u   l=4.4u
xm_slave_dp    out_n         master_p      slave_track  vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u
xm_slave_dn    out_p         master_n      slave_track  vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u
xm_slave_hp    out_n         out_p         slave_hold   vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u
xm_slave_hn    out_p         out_n         slave_hold   vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u
xm_slave_ct    slave_track   clock_gate_n  vss          vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p  as=3.4p  pd=10.7u ps=21.4u
xm_slave_ch    slave_hold    clock_gate_p  vss          vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p  as=3.4p  pd=10.7u ps=21.4u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xw_master_p    master_p      vss           cparasitic c=2f                            ; latch to latch
xw_master_n    master_n      vss           cparasitic c=2f
xw_out_p       out_p         vss           cparasitic c=5f                            ; route to buffer
xw_out_n       out_n         vss           cparasitic c=5f

.ends div2_cml
