* ==============================================================================
* loop_filter.spice    third-order passive filter with preset
* ==============================================================================

.subckt loop_filter vcp vtune preset vdd vss

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------

xc1    vcp    vss     cap_cmim w=58.8u  l=58.8u                                            ; 5.2 pF
xr2    vcp    zero    vss  rppd w=2u l=91.3u                                               ; 11.9 k, copied in cp_bias
xc2a   zero   vss     cap_cmim w=129.7u l=129.7u                                           ; 4 x 25.25 pF
xc2b   zero   vss     cap_cmim w=129.7u l=129.7u                                           ; 4 x 25.25 pF
xc2c   zero   vss     cap_cmim w=129.7u l=129.7u                                           ; 4 x 25.25 pF
xc2d   zero   vss     cap_cmim w=129.7u l=129.7u                                           ; 4 x 25.25 pF
xr3    vcp    vtune   vss  rppd w=1u l=161.3u                                              ; 42 k
xc3    vtune  vss     cap_cmim w=14.1u  l=14.1u                                            ; 0.3 pF, varactor adds 0.2 pF

* wire loads
xwvcp  vcp    vss     cparasitic c=20f                                                     ; pump to filter
xwvtn  vtune  vss     cparasitic c=30f                                                     ; filter to oscillator

* ------------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------------

xpinv  presetb preset vdd vss sg13g2_inv_1

* The divider draws current only while preset is high.
xmhead dtop   presetb vdd  vdd  sg13_lv_pmos w=40u l=0.13u ng=1 m=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u ; matches the foot switch
xrmid1 dtop   mid     vss  rppd w=1u l=9.5u                                                ; 2.5 k, fast C2 preset
xrmid2 mid    dbot    vss  rppd w=1u l=9.5u                                                ; 2.5 k, fast C2 preset
xmfoot dbot   preset  vss  vss  sg13_lv_nmos w=8u l=0.13u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 30 ohm beside 2.5 k

* switches to mid
xmsnc  vcp    preset  mid  vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small for low injection
xmspc  vcp    presetb mid  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; small for low injection
xmsnt  vtune  preset  mid  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small for low injection
xmspt  vtune  presetb mid  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small for low injection

* C2 is preset directly, to avoid the R2 time constant.
xmsnz  zero   preset  mid  vss  sg13_lv_nmos w=8u l=0.13u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; C2 charge path
xmspz  zero   presetb mid  vdd  sg13_lv_pmos w=16u l=0.13u ng=1 m=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; C2 charge path

.ends loop_filter
