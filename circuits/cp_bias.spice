* ==============================================================================
* cp_bias.spice        pump reference current, tracks filter rppd
* ==============================================================================

.subckt cp_bias nbias vdd vss

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------

xmn1   ncore ncore vss   vss  sg13_lv_nmos w=4u  l=2u  ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; unit diode
xmn2   pcore ncore rsrc  vss  sg13_lv_nmos w=4u  l=2u  ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; K = 4
xmp1   ncore pcore vdd   vdd  sg13_lv_pmos w=4u  l=2u  ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 1:1 mirror
xmp2   pcore pcore vdd   vdd  sg13_lv_pmos w=4u  l=2u  ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 1:1 mirror
xrsrc  rsrc  vss   vss        rppd w=1u l=46u                                                         ; core near 7 uA

* start-up
xmsp   kick  vss   vdd   vdd  sg13_lv_pmos w=0.5u l=20u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak pull-up
xmsn   kick  ncore vss   vss  sg13_lv_nmos w=4u  l=1u  ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; clears kick at fast
xmsk   pcore kick  vss   vss  sg13_lv_nmos w=1u  l=0.5u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pulls pcore down at power-up

* ------------------------------------------------------------------------------
* Supply fraction
* ------------------------------------------------------------------------------

* equal segments, tap at vdd/2
xrdiv1 vdd   div3  vss        rppd w=0.5u l=77u                                                       ; 7.5 uA string
xrdiv2 div3  vref  vss        rppd w=0.5u l=77u                                                       ; 7.5 uA string
xrdiv3 vref  div1  vss        rppd w=0.5u l=77u                                                       ; 7.5 uA string
xrdiv4 div1  vss   vss        rppd w=0.5u l=77u                                                       ; 7.5 uA string

* ------------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------------

* error amplifier
xmnt   tail  ncore vss   vss  sg13_lv_nmos w=2u  l=2u  ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; half the core current
xmna   ampmir vsense tail vss sg13_lv_nmos w=20u l=4u  ng=1 m=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u  ; weak inversion pair
xmnb   ampout vref  tail vss  sg13_lv_nmos w=20u l=4u  ng=1 m=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u  ; weak inversion pair
xmpa   ampmir ampmir vdd vdd  sg13_lv_pmos w=3.2u l=4u ng=1 m=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u  ; xmpf density, no offset
xmpb   ampout ampmir vdd vdd  sg13_lv_pmos w=3.2u l=4u ng=1 m=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u  ; xmpf density, no offset
xccomp ampout czero           cap_cmim w=26u l=26u                                                    ; 1 pF Miller
xrzero czero  vsense vss      rppd w=1u l=19u                                                         ; 5 k, moves the zero left

* The loop forces vdd/2 across two copies of R2, so the pump current is
* 4 * vdd/(4 R2) and Icp*R2 depends only on the supply and a ratio of rppd.
xmpf   vsense ampout vdd vdd  sg13_lv_pmos w=20u l=4u  ng=1 m=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; long for output resistance
xrb1   vsense rmid  vss       rppd w=2u l=91.3u                                                       ; same geometry as filter R2
xrb2   rmid   vss   vss       rppd w=2u l=91.3u                                                       ; same geometry as filter R2

* ------------------------------------------------------------------------------
* Output to pump diode
* ------------------------------------------------------------------------------

* nbias is a current (vdd/(4 R2), 25 uA typical) into the pump input diode.
xmpo   nbias ampout vdd  vdd  sg13_lv_pmos w=20u l=4u  ng=1 m=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; 1:1 with xmpf
xwn    nbias vss              cparasitic c=10f                                                        ; route to pump

.ends cp_bias
