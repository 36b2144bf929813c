* ==============================================================================
* model_filter.spice   loop filter cards for the model bench's netlist reader
* ==============================================================================

.subckt coil tank_p tank_n vss
l_coil   tank_p   coil_mid  1n
r_coil   coil_mid tank_n    2.2
c_sub_p  tank_p   vss       50f
c_sub_n  tank_n   vss       50f
.ends coil

.subckt loop_filter vcp vtune preset vdd vss
xc1    vcp    vss     cap_cmim w=58.8u  l=58.8u        ; C1
xr2    vcp    zero    vss  rppd w=2u l=91.3u           ; R2
xc2a   zero   vss     cap_cmim w=129.7u l=129.7u
xc2b   zero   vss     cap_cmim w=129.7u l=129.7u
xc2c   zero   vss     cap_cmim w=129.7u
+ l=129.7u
xr3    vcp    vtune   vss  rppd w=1u l=161.3u          ; R3
xc3    vtune  vss     cap_cmim w=14.1u  l=14.1u        ; C3
xwvcp  vcp    vss     cparasitic c=20f
xwvtn  vtune  vss     cparasitic c=30f
xmsnc  vcp    preset  mid  vss  sg13_lv_nmos w=1u l=0.13u
.ends loop_filter
