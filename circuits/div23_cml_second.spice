* ==============================================================================
* div23_cml_second.spice  second CML 2/3 cell, clocked by the first
* ==============================================================================

.subckt div23_cml_second clk_p clk_n modin_p modin_n p restart out_p out_n modout_p modout_n vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xrref    vdd       nbias     vss            rppd         w=0.5u   l=28u  ; 50 uA reference
xmref    nbias     nbias     vss       vss  sg13_lv_nmos w=4u     l=0.26u  ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; one tail finger, low overdrive
xmpi1    p_b       p         vdd       vdd  sg13_lv_pmos w=4.48u  l=0.13u  ng=4  ad=0.762p as=1.14p pd=5.84u ps=8.76u  ; drives the swallow gate's p_b pair
xmpi2    p_b       p         vss       vss  sg13_lv_nmos w=2.96u  l=0.13u  ng=4  ad=0.504p as=0.756p pd=4.32u ps=6.48u  ; drives the swallow gate's p_b pair

* ------------------------------------------------------------------------------
* Prescaler latches
* ------------------------------------------------------------------------------
* master
xmm1t    m1_tail   nbias     vss       vss  sg13_lv_nmos w=64u    l=0.26u  ng=16 ad=9.18p as=9.18p pd=56u ps=56u  ; 16 reference units
xmm1c1   m1_sd     clk_n     m1_tail   vss  sg13_lv_nmos w=11.6u   l=0.13u  ng=1  ad=3.96p as=3.96p pd=24.29u ps=24.29u  ; full switch at 0.3 V
xmm1c2   m1_sh     clk_p     m1_tail   vss  sg13_lv_nmos w=11.6u   l=0.13u  ng=1  ad=3.96p as=3.96p pd=24.29u ps=24.29u  ; full switch at 0.3 V
xmm1d1   m1_n      g1_p      m1_sd     vss  sg13_lv_nmos w=14.5u    l=0.13u  ng=1  ad=4.95p as=4.95p pd=30.11u ps=30.11u  ; track gain above 2
xmm1d2   m1_p      g1_n      m1_sd     vss  sg13_lv_nmos w=14.5u    l=0.13u  ng=1  ad=4.95p as=4.95p pd=30.11u ps=30.11u  ; track gain above 2
xmm1r1   m1_n      m1_p      m1_sh     vss  sg13_lv_nmos w=23.2u    l=0.13u  ng=1  ad=7.91p as=7.91p pd=47.56u ps=47.56u  ; loop gain above 1
xmm1r2   m1_p      m1_n      m1_sh     vss  sg13_lv_nmos w=23.2u    l=0.13u  ng=1  ad=7.91p as=7.91p pd=47.56u ps=47.56u  ; loop gain above 1
xrm1p    vdd       m1_p      vss            rppd         w=1.5u   l=3.1u  ; 0.4 V swing
xrm1n    vdd       m1_n      vss            rppd         w=1.5u   l=3.1u  ; 0.4 V swing

* Only the slaves are forced. The masters follow from them, so a release in
* either clock phase gives a clean first edge. The clock is the first cell's
* output, some 0.3 V peak to peak at slow and 2 GHz, which leaves part of the
* tail current in the track pair during hold. The regeneration pairs are
* therefore wider than the first cell's, and the latches still hold.
* slave, held at 1 by restart
xms1t    s1_tail   nbias     vss       vss  sg13_lv_nmos w=64u    l=0.26u  ng=16 ad=9.18p as=9.18p pd=56u ps=56u  ; 16 reference units
xms1c1   s1_sd     clk_p     s1_tail   vss  sg13_lv_nmos w=11.6u   l=0.13u  ng=1  ad=3.96p as=3.96p pd=24.29u ps=24.29u  ; full switch at 0.3 V
xms1c2   s1_sh     clk_n     s1_tail   vss  sg13_lv_nmos w=11.6u   l=0.13u  ng=1  ad=3.96p as=3.96p pd=24.29u ps=24.29u  ; full switch at 0.3 V
xms1d1   q_n       m1_p      s1_sd     vss  sg13_lv_nmos w=14.5u    l=0.13u  ng=1  ad=4.95p as=4.95p pd=30.11u ps=30.11u  ; track gain above 2
xms1d2   q_p       m1_n      s1_sd     vss  sg13_lv_nmos w=14.5u    l=0.13u  ng=1  ad=4.95p as=4.95p pd=30.11u ps=30.11u  ; track gain above 2
xms1r1   q_n       q_p       s1_sh     vss  sg13_lv_nmos w=23.2u    l=0.13u  ng=1  ad=7.91p as=7.91p pd=47.56u ps=47.56u  ; loop gain above 1
xms1r2   q_p       q_n       s1_sh     vss  sg13_lv_nmos w=23.2u    l=0.13u  ng=1  ad=7.91p as=7.91p pd=47.56u ps=47.56u  ; loop gain above 1
xms1f    q_n       restart   s1_tail   vss  sg13_lv_nmos w=11.6u   l=0.13u  ng=1  ad=3.96p as=3.96p pd=24.29u ps=24.29u  ; outruns clock pair
xrs1p    vdd       q_p       vss            rppd         w=1.5u   l=3.1u  ; 0.4 V swing
xrs1n    vdd       q_n       vss            rppd         w=1.5u   l=3.1u  ; 0.4 V swing

* ------------------------------------------------------------------------------
* Level shift of the prescaler output
* ------------------------------------------------------------------------------
* The common resistor drops the output common mode to about 0.8 V, so out_p/out_n
* can drive the clock pair of the next cell.
xmlst    ls_tail   nbias     vss       vss  sg13_lv_nmos w=44u    l=0.26u  ng=11 ad=9.18p as=9.18p pd=56u ps=56u  ; 11 reference units
xmls1    out_n     q_p       ls_tail   vss  sg13_lv_nmos w=10u    l=0.13u  ng=1  ad=3.4p as=3.4p pd=20.7u ps=20.7u  ; gain 1.5 at slow
xmls2    out_p     q_n       ls_tail   vss  sg13_lv_nmos w=10u    l=0.13u  ng=1  ad=3.4p as=3.4p pd=20.7u ps=20.7u  ; gain 1.5 at slow
xrlsc    vdd       ls_top    vss            rppd         w=1u     l=1u  ; common mode drop
xrlsp    ls_top    out_p     vss            rppd         w=1u     l=3.6u  ; 0.45 V swing, next clock
xrlsn    ls_top    out_n     vss            rppd         w=1u     l=3.6u  ; 0.45 V swing, next clock

* ------------------------------------------------------------------------------
* End-of-cycle latches
* ------------------------------------------------------------------------------
* The end-of-cycle path and both shifters run on the prescaler's current. On
* less, with loads scaled up, the drawn cell's 20 to 40 fF of wiring on each
* net held the swallow past its clock cycle.
* master
xmm2t    m2_tail   nbias     vss       vss  sg13_lv_nmos w=64u    l=0.26u  ng=16 ad=9.18p as=9.18p pd=56u ps=56u  ; 16 reference units
xmm2c1   m2_sd     clk_n     m2_tail   vss  sg13_lv_nmos w=11.6u   l=0.13u  ng=1  ad=3.96p as=3.96p pd=24.29u ps=24.29u  ; full switch at 0.3 V
xmm2c2   m2_sh     clk_p     m2_tail   vss  sg13_lv_nmos w=11.6u   l=0.13u  ng=1  ad=3.96p as=3.96p pd=24.29u ps=24.29u  ; full switch at 0.3 V
xmm2d1   m2_n      g2_p      m2_sd     vss  sg13_lv_nmos w=14.5u    l=0.13u  ng=1  ad=4.95p as=4.95p pd=30.11u ps=30.11u  ; track gain above 2
xmm2d2   m2_p      g2_n      m2_sd     vss  sg13_lv_nmos w=14.5u    l=0.13u  ng=1  ad=4.95p as=4.95p pd=30.11u ps=30.11u  ; track gain above 2
xmm2r1   m2_n      m2_p      m2_sh     vss  sg13_lv_nmos w=23.2u    l=0.13u  ng=1  ad=7.91p as=7.91p pd=47.56u ps=47.56u  ; loop gain above 1
xmm2r2   m2_p      m2_n      m2_sh     vss  sg13_lv_nmos w=23.2u    l=0.13u  ng=1  ad=7.91p as=7.91p pd=47.56u ps=47.56u  ; loop gain above 1
xrm2p    vdd       m2_p      vss            rppd         w=1.5u   l=3.1u  ; 0.4 V swing
xrm2n    vdd       m2_n      vss            rppd         w=1.5u   l=3.1u  ; 0.4 V swing

* slave, held at 0 by restart
xms2t    s2_tail   nbias     vss       vss  sg13_lv_nmos w=64u    l=0.26u  ng=16 ad=9.18p as=9.18p pd=56u ps=56u  ; 16 reference units
xms2c1   s2_sd     clk_p     s2_tail   vss  sg13_lv_nmos w=11.6u   l=0.13u  ng=1  ad=3.96p as=3.96p pd=24.29u ps=24.29u  ; full switch at 0.3 V
xms2c2   s2_sh     clk_n     s2_tail   vss  sg13_lv_nmos w=11.6u   l=0.13u  ng=1  ad=3.96p as=3.96p pd=24.29u ps=24.29u  ; full switch at 0.3 V
xms2d1   modout_n  m2_p      s2_sd     vss  sg13_lv_nmos w=14.5u    l=0.13u  ng=1  ad=4.95p as=4.95p pd=30.11u ps=30.11u  ; track gain above 2
xms2d2   modout_p  m2_n      s2_sd     vss  sg13_lv_nmos w=14.5u    l=0.13u  ng=1  ad=4.95p as=4.95p pd=30.11u ps=30.11u  ; track gain above 2
xms2r1   modout_n  modout_p  s2_sh     vss  sg13_lv_nmos w=23.2u    l=0.13u  ng=1  ad=7.91p as=7.91p pd=47.56u ps=47.56u  ; loop gain above 1
xms2r2   modout_p  modout_n  s2_sh     vss  sg13_lv_nmos w=23.2u    l=0.13u  ng=1  ad=7.91p as=7.91p pd=47.56u ps=47.56u  ; loop gain above 1
xms2f    modout_p  restart   s2_tail   vss  sg13_lv_nmos w=11.6u   l=0.13u  ng=1  ad=3.96p as=3.96p pd=24.29u ps=24.29u  ; outruns clock pair
xrs2p    vdd       modout_p  vss            rppd         w=1.5u   l=3.1u  ; 0.4 V swing
xrs2n    vdd       modout_n  vss            rppd         w=1.5u   l=3.1u  ; 0.4 V swing

* ------------------------------------------------------------------------------
* Level shift of modout and modin
* ------------------------------------------------------------------------------
xmlmt    lm_tail   nbias     vss       vss  sg13_lv_nmos w=64u    l=0.26u  ng=16 ad=9.18p as=9.18p pd=56u ps=56u  ; 16 reference units
xmlm1    sw_n      modout_p  lm_tail   vss  sg13_lv_nmos w=14.5u    l=0.13u  ng=1  ad=4.95p as=4.95p pd=30.11u ps=30.11u  ; gain 1.5 at slow
xmlm2    sw_p      modout_n  lm_tail   vss  sg13_lv_nmos w=14.5u    l=0.13u  ng=1  ad=4.95p as=4.95p pd=30.11u ps=30.11u  ; gain 1.5 at slow
xrlmc    vdd       lm_top    vss            rppd         w=1.5u   l=1u  ; common mode drop
xrlmp    lm_top    sw_p      vss            rppd         w=1.5u   l=3.7u  ; 0.45 V swing, swallow path
xrlmn    lm_top    sw_n      vss            rppd         w=1.5u   l=3.7u  ; 0.45 V swing, swallow path

xmmit    mi_tail   nbias     vss       vss  sg13_lv_nmos w=44u    l=0.26u  ng=11 ad=9.18p as=9.18p pd=56u ps=56u  ; 11 reference units
xmmi1    mi_n      modin_p   mi_tail   vss  sg13_lv_nmos w=10u    l=0.13u  ng=1  ad=3.4p as=3.4p pd=20.7u ps=20.7u  ; gain 1.5 at slow
xmmi2    mi_p      modin_n   mi_tail   vss  sg13_lv_nmos w=10u    l=0.13u  ng=1  ad=3.4p as=3.4p pd=20.7u ps=20.7u  ; gain 1.5 at slow
xrmic    vdd       mi_top    vss            rppd         w=1u     l=1u  ; common mode drop
xrmip    mi_top    mi_p      vss            rppd         w=1u     l=3.6u  ; 0.45 V swing, retiming path
xrmin    mi_top    mi_n      vss            rppd         w=1u     l=3.6u  ; 0.45 V swing, retiming path

* ------------------------------------------------------------------------------
* Swallow gate, g1 = !q & !(modout & p)
* ------------------------------------------------------------------------------
* The prescaler output enters the upper pair straight from the slave, so the
* toggle loop has no level shifter in it. With p low xmg1c takes the current
* of the modout branch and the cell divides by two.
xmg1t    g1_tail   nbias     vss       vss  sg13_lv_nmos w=64u    l=0.26u  ng=16 ad=9.18p as=9.18p pd=56u ps=56u  ; 16 reference units
xmg1a    g1_cs     sw_n      g1_tail   vss  sg13_lv_nmos w=11.6u   l=0.13u  ng=1  ad=3.96p as=3.96p pd=24.29u ps=24.29u  ; lower pair, low common mode
xmg1b    g1_p      sw_p      g1_sw     vss  sg13_lv_nmos w=11.6u   l=0.13u  ng=1  ad=3.96p as=3.96p pd=24.29u ps=24.29u  ; lower pair, low common mode
xmg1s    g1_sw     p         g1_tail   vss  sg13_lv_nmos w=23.2u    l=0.13u  ng=1  ad=7.91p as=7.91p pd=47.56u ps=47.56u  ; low drop when on
xmg1c    g1_cs     p_b       g1_tail   vss  sg13_lv_nmos w=11.6u   l=0.13u  ng=1  ad=3.96p as=3.96p pd=24.29u ps=24.29u  ; takes over with p low
xmg1u    g1_n      q_n       g1_cs     vss  sg13_lv_nmos w=14.5u    l=0.13u  ng=1  ad=4.95p as=4.95p pd=30.11u ps=30.11u  ; upper pair
xmg1v    g1_p      q_p       g1_cs     vss  sg13_lv_nmos w=14.5u    l=0.13u  ng=1  ad=4.95p as=4.95p pd=30.11u ps=30.11u  ; upper pair
xrg1p    vdd       g1_p      vss            rppd         w=1.5u   l=3.1u  ; 0.4 V swing
xrg1n    vdd       g1_n      vss            rppd         w=1.5u   l=3.1u  ; 0.4 V swing

* ------------------------------------------------------------------------------
* Retiming gate, g2 = modin & q
* ------------------------------------------------------------------------------
* q enters the upper pair straight from the slave and modin is shifted down
* instead. Taking out_p/out_n here missed the swallow at slow and 4 GHz, because
* the next cell loads that shifter heavily.
xmg2t    g2_tail   nbias     vss       vss  sg13_lv_nmos w=64u    l=0.26u  ng=16 ad=9.18p as=9.18p pd=56u ps=56u  ; 16 reference units
xmg2a    g2_cs     mi_p      g2_tail   vss  sg13_lv_nmos w=11.6u   l=0.13u  ng=1  ad=3.96p as=3.96p pd=24.29u ps=24.29u  ; lower pair, low common mode
xmg2b    g2_p      mi_n      g2_tail   vss  sg13_lv_nmos w=11.6u   l=0.13u  ng=1  ad=3.96p as=3.96p pd=24.29u ps=24.29u  ; lower pair, low common mode
xmg2c    g2_n      q_p       g2_cs     vss  sg13_lv_nmos w=14.5u    l=0.13u  ng=1  ad=4.95p as=4.95p pd=30.11u ps=30.11u  ; upper pair
xmg2d    g2_p      q_n       g2_cs     vss  sg13_lv_nmos w=14.5u    l=0.13u  ng=1  ad=4.95p as=4.95p pd=30.11u ps=30.11u  ; upper pair
xrg2p    vdd       g2_p      vss            rppd         w=1.5u   l=3.1u  ; 0.4 V swing
xrg2n    vdd       g2_n      vss            rppd         w=1.5u   l=3.1u  ; 0.4 V swing

.ends div23_cml_second
