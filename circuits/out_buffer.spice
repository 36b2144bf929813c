* ==============================================================================
* out_buffer.spice     differential carrier buffer for 250 fF loads
* ==============================================================================

.subckt out_buffer in_p in_n lo_p lo_n vdd vss

* ------------------------------------------------------------------------------
* Bias reference
* ------------------------------------------------------------------------------
xr_bias     vdd        bias_gate  vss  rppd  w=1u   l=3.2u                                                              ; 0.45 mA reference
xm_bias     bias_gate  bias_gate  vss  vss sg13_lv_nmos w=8u   l=0.25u ng=2  ad=1.36p as=2.72p pd=8.68u ps=17.4u   ; diode, tail ratio 1:14

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
xr_load_p   vdd        lo_p       vss  rppd  w=8u   l=2.3u                                                              ; pole near 6 GHz with 250 fF
xr_load_n   vdd        lo_n       vss  rppd  w=8u   l=2.3u
xm_in_p     lo_n       in_p       tail vss sg13_lv_nmos w=48u  l=0.13u ng=12 ad=8.16p as=9.52p pd=52.1u ps=60.8u   ; tail headroom at fast
xm_in_n     lo_p       in_n       tail vss sg13_lv_nmos w=48u  l=0.13u ng=12 ad=8.16p as=9.52p pd=52.1u ps=60.8u
xm_tail     tail       bias_gate  vss  vss sg13_lv_nmos w=112u l=0.25u ng=28 ad=19p   as=20.4p pd=122u  ps=130u    ; 6 mA tail

.ends out_buffer
