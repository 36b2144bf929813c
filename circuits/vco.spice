* ==============================================================================
* vco.spice            complementary LC oscillator, 4-bit bank
* ==============================================================================

.subckt vco tank_p tank_n vtune vmod band0 band1 band2 band3 vdd vss

* ------------------------------------------------------------------------------
* Cross-coupled pairs
* ------------------------------------------------------------------------------
xm_pair_np    tank_p   tank_n   vss      vss   sg13_lv_nmos  w=48u    l=0.13u  ng=16  ad=9.12p   as=10.02p  pd=54.08u  ps=60.68u            ; gm for start-up at slow 
xm_pair_nn    tank_n   tank_p   vss      vss   sg13_lv_nmos  w=48u    l=0.13u  ng=16  ad=9.12p   as=10.02p  pd=54.08u  ps=60.68u
xm_pair_pp    tank_p   tank_n   vdd      vdd   sg13_lv_pmos  w=96u    l=0.13u  ng=32  ad=18.24p  as=19.14p  pd=108.2u  ps=114.8u            ; twice nmos, balanced gm
xm_pair_pn    tank_n   tank_p   vdd      vdd   sg13_lv_pmos  w=96u    l=0.13u  ng=32  ad=18.24p  as=19.14p  pd=108.2u  ps=114.8u

* ------------------------------------------------------------------------------
* Fixed tank capacitor
* ------------------------------------------------------------------------------
xc_fixed      tank_p   tank_n   cap_cmim w=29.8u  l=29.8u                                                                                  ; centres the bank

* ------------------------------------------------------------------------------
* Band drivers
* ------------------------------------------------------------------------------
* A set band bit opens its switch, so code 0 leaves the whole bank on the tank
* and gives the lowest frequency.
xi_band0      switch0  band0    vdd      vss   sg13g2_inv_1
xi_band1      switch1  band1    vdd      vss   sg13g2_inv_1
xi_band2      switch2  band2    vdd      vss   sg13g2_inv_1
xi_band3      switch3  band3    vdd      vss   sg13g2_inv_1

* ------------------------------------------------------------------------------
* Capacitor bank
* ------------------------------------------------------------------------------
* The plates below the switch are biased from the band bit itself. An open
* switch then has both plates at vdd, which keeps it off at full tank swing.
* The LSB capacitor is 1.6% over its binary share and bits 2 and 3 are trimmed
* under theirs, because the switch junctions and plate edges do not scale.
xc_bank0_p    tank_p   bank0_p  cap_cmim w=8.2u   l=7.52u                                                                                  ; 92 fF unit step
xc_bank0_n    tank_n   bank0_n  cap_cmim w=8.2u   l=7.52u
xm_bank0      bank0_p  switch0  bank0_n  vss   sg13_lv_nmos  w=24u    l=0.13u  ng=4   ad=4.56p   as=6.36p   pd=25.52u  ps=38.12u            ; Ron against off cap
xr_bank0_p    bank0_p  band0    vss      rppd  w=0.5u   l=60u                                                                            ; 31 kOhm, light tank load
xr_bank0_n    bank0_n  band0    vss      rppd  w=0.5u   l=60u

xc_bank1_p    tank_p   bank1_p  cap_cmim w=8.2u   l=14.8u
xc_bank1_n    tank_n   bank1_n  cap_cmim w=8.2u   l=14.8u
xm_bank1      bank1_p  switch1  bank1_n  vss   sg13_lv_nmos  w=48u    l=0.13u  ng=8   ad=9.12p   as=10.92p  pd=51.04u  ps=63.64u
xr_bank1_p    bank1_p  band1    vss      rppd  w=0.5u   l=60u
xr_bank1_n    bank1_n  band1    vss      rppd  w=0.5u   l=60u

xc_bank2_p    tank_p   bank2_p  cap_cmim w=16.4u  l=14.7u
xc_bank2_n    tank_n   bank2_n  cap_cmim w=16.4u  l=14.7u
xm_bank2      bank2_p  switch2  bank2_n  vss   sg13_lv_nmos  w=96u    l=0.13u  ng=16  ad=18.24p  as=20.04p  pd=102.1u  ps=114.7u
xr_bank2_p    bank2_p  band2    vss      rppd  w=0.5u   l=60u
xr_bank2_n    bank2_n  band2    vss      rppd  w=0.5u   l=60u

xc_bank3_p    tank_p   bank3_p  cap_cmim w=16.4u  l=29.3u
xc_bank3_n    tank_n   bank3_n  cap_cmim w=16.4u  l=29.3u
xm_bank3      bank3_p  switch3  bank3_n  vss   sg13_lv_nmos  w=192u   l=0.13u  ng=32  ad=36.48p  as=38.28p  pd=204.2u  ps=216.8u
xr_bank3_p    bank3_p  band3    vss      rppd  w=0.5u   l=60u
xr_bank3_n    bank3_n  band3    vss      rppd  w=0.5u   l=60u

* ------------------------------------------------------------------------------
* Varactor bias ladder
* ------------------------------------------------------------------------------
xr_ladder_top vdd      tap2     vss      rppd  w=1u     l=36u                                                                            ; tap2 at 0.85 vdd
xr_ladder_mid tap2     tap1     vss      rppd  w=1u     l=48u                                                                            ; tap1 at 0.65 vdd
xr_ladder_bot tap1     vss      vss      rppd  w=1u     l=156u                                                                           ; 19 uA ladder
xc_tap1       tap1     vss      cap_cmim w=10u    l=10u                                                                                    ; quiet tap
xc_tap2       tap2     vss      cap_cmim w=10u    l=10u

* ------------------------------------------------------------------------------
* Loop varactor slices
* ------------------------------------------------------------------------------
* Each slice is AC-coupled to the tank, with its gates at 0.65, 0.85 or 1.0
* times vdd, so the three C-V steps fall at different vtune and Kvco stays
* flatter over the lock range. The largest slice sits on vdd because the
* high end of vtune has the weakest slope.
xc_tune1_p    tank_p   tune1_p  cap_cmim w=20u    l=20u                                                                                    ; 0.6 pF, small tuning loss
xc_tune1_n    tank_n   tune1_n  cap_cmim w=20u    l=20u
xm_tune1_p    vtune    tune1_p  vtune    vss   sg13_lv_nmos  w=8.5u   l=0.5u   ng=4   ad=1.615p  as=2.252p  pd=10.02u  ps=14.87u  rfmode=1  ; low vtune share
xm_tune1_n    vtune    tune1_n  vtune    vss   sg13_lv_nmos  w=8.5u   l=0.5u   ng=4   ad=1.615p  as=2.252p  pd=10.02u  ps=14.87u  rfmode=1
xr_tune1_p    tune1_p  tap1     vss      rppd  w=0.5u   l=60u                                                                            ; 31 kOhm, light tank load
xr_tune1_n    tune1_n  tap1     vss      rppd  w=0.5u   l=60u

xc_tune2_p    tank_p   tune2_p  cap_cmim w=20u    l=20u
xc_tune2_n    tank_n   tune2_n  cap_cmim w=20u    l=20u
xm_tune2_p    vtune    tune2_p  vtune    vss   sg13_lv_nmos  w=12.8u  l=0.5u   ng=6   ad=2.432p  as=3.072p  pd=15.08u  ps=19.95u  rfmode=1  ; mid vtune share
xm_tune2_n    vtune    tune2_n  vtune    vss   sg13_lv_nmos  w=12.8u  l=0.5u   ng=6   ad=2.432p  as=3.072p  pd=15.08u  ps=19.95u  rfmode=1
xr_tune2_p    tune2_p  tap2     vss      rppd  w=0.5u   l=60u
xr_tune2_n    tune2_n  tap2     vss      rppd  w=0.5u   l=60u

xc_tune3_p    tank_p   tune3_p  cap_cmim w=20u    l=20u
xc_tune3_n    tank_n   tune3_n  cap_cmim w=20u    l=20u
xm_tune3_p    vtune    tune3_p  vtune    vss   sg13_lv_nmos  w=21.2u  l=0.5u   ng=8   ad=4.028p  as=4.823p  pd=24.24u  ps=30.14u  rfmode=1  ; high vtune share
xm_tune3_n    vtune    tune3_n  vtune    vss   sg13_lv_nmos  w=21.2u  l=0.5u   ng=8   ad=4.028p  as=4.823p  pd=24.24u  ps=30.14u  rfmode=1
xr_tune3_p    tune3_p  vdd      vss      rppd  w=0.5u   l=60u
xr_tune3_n    tune3_n  vdd      vss      rppd  w=0.5u   l=60u

* ------------------------------------------------------------------------------
* Modulation varactor
* ------------------------------------------------------------------------------
* The gates sit on tap2 like the middle loop slice, which centres the C-V
* step near vmod 0.6 V and keeps Kmod nearly equal on both sides of it.
xc_mod_p      tank_p   mod_p    cap_cmim w=5.2u   l=5.2u                                                                                   ; 40 fF, 5x varactor Cmax
xc_mod_n      tank_n   mod_n    cap_cmim w=5.2u   l=5.2u
xm_mod_p      vmod     mod_p    vmod     vss   sg13_lv_nmos  w=0.5u   l=0.5u   ng=1   ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   rfmode=1  ; Kmod about 2 MHz/V
xm_mod_n      vmod     mod_n    vmod     vss   sg13_lv_nmos  w=0.5u   l=0.5u   ng=1   ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   rfmode=1
xr_mod_p      mod_p    tap2     vss      rppd  w=0.5u   l=60u
xr_mod_n      mod_n    tap2     vss      rppd  w=0.5u   l=60u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xw_tank_p     tank_p   vss      cparasitic c=10f                                                                                           ; tank bus
xw_tank_n     tank_n   vss      cparasitic c=10f
xw_vtune      vtune    vss      cparasitic c=5f
xw_vmod       vmod     vss      cparasitic c=5f

.ends vco
