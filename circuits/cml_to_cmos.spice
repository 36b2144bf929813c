* ==============================================================================
* cml_to_cmos.spice    CML to CMOS level converter
* ==============================================================================

.subckt cml_to_cmos in_p in_n out vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xrref    vdd       nbias     vss            rppd         w=0.5u   l=28u  ; 50 uA reference
xmref    nbias     nbias     vss       vss  sg13_lv_nmos w=4u     l=0.26u  ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; low overdrive for tail

* ------------------------------------------------------------------------------
* Differential to single-ended
* ------------------------------------------------------------------------------
xmt      tail      nbias     vss       vss  sg13_lv_nmos w=12u    l=0.26u  ng=2  ad=4.08p as=4.08p pd=25.4u ps=25.4u  ; 3x reference
xm1      mir       in_p      tail      vss  sg13_lv_nmos w=4u     l=0.13u  ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; switches at 0.3 V
xm2      amp       in_n      tail      vss  sg13_lv_nmos w=4u     l=0.13u  ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; switches at 0.3 V
xm3      mir       mir       vdd       vdd  sg13_lv_pmos w=2u     l=0.13u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; mirror load
xm4      amp       mir       vdd       vdd  sg13_lv_pmos w=2u     l=0.13u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; mirror load

* ------------------------------------------------------------------------------
* Restoring inverters
* ------------------------------------------------------------------------------
xm5      mid       amp       vdd       vdd  sg13_lv_pmos w=1.12u  l=0.13u  ng=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; threshold near mid swing
xm6      mid       amp       vss       vss  sg13_lv_nmos w=0.74u  l=0.13u  ng=1  ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; threshold near mid swing
xm7      out       mid       vdd       vdd  sg13_lv_pmos w=2.24u  l=0.13u  ng=1  ad=0.762p as=0.762p pd=5.16u ps=5.16u  ; drives TSPC clock
xm8      out       mid       vss       vss  sg13_lv_nmos w=1.48u  l=0.13u  ng=1  ad=0.503p as=0.503p pd=3.64u ps=3.64u  ; drives TSPC clock

.ends cml_to_cmos
