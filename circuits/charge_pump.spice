* ==============================================================================
* charge_pump.spice    tri-state current-steering pump, 3-bit current
* ==============================================================================

.subckt charge_pump up dn enable icp0 icp1 icp2 nbias vcp vdd vss

* ------------------------------------------------------------------------------
* Switch drive
* ------------------------------------------------------------------------------

* Each switch pair is driven through two paths of equal depth, an inverter in
* one and a transmission gate in the other, each followed by a matched gate.
* The idle gate then switches with the main gate instead of one stage later.
* The idle gates ignore enable: the PFD holds up and dn low while enable is
* low, and a forced up or dn leaves both switches of its pair off.

* up pair
* The gates swing between vdd and pcas, so the conducting up switch is a
* cascode like the dn switch and source stays near urep whatever vcp and
* steer are.
xupinv   up_inv      up                         vdd vss sg13g2_inv_1
xupgn    up          vdd     up_pass  vss       sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.25p as=0.25p pd=2.16u ps=2.16u  ; delay of xupinv
xupgp    up          vss     up_pass  vdd       sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u  ; delay of xupinv
xupoffp1 upoff       up_pass vdd      vdd       sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xupoffp2 upoff       enable  vdd      vdd       sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xupoffn1 upoff       up_pass upoff_stack vss    sg13_lv_nmos w=6u    l=0.13u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; body effect above pcas
xupoffn2 upoff_stack enable  pcas     vss       sg13_lv_nmos w=6u    l=0.13u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; body effect above pcas
xuponp1  upon        up_inv  vdd      vdd       sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xuponp2  upon        vdd     vdd      vdd       sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; matches xupoffp2
xuponn1  upon        up_inv  upon_stack vss     sg13_lv_nmos w=6u    l=0.13u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; body effect above pcas
xuponn2  upon_stack  vdd     pcas     vss       sg13_lv_nmos w=6u    l=0.13u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; matches xupoffn2

* dn pair
* The last stage runs from vcas, so the conducting dn switch is also the
* cascode of the sink segments and sink stays put when dn toggles.
xdninv   dn_inv      dn                         vdd vss sg13g2_inv_1
xdngn    dn          vdd     dn_pass  vss       sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.25p as=0.25p pd=2.16u ps=2.16u  ; delay of xdninv
xdngp    dn          vss     dn_pass  vdd       sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u  ; delay of xdninv
xdnnand  dnon_n      dn_pass enable             vdd vss sg13g2_nand2_1
xdnxnand dnoff_n     dn_inv  vdd                vdd vss sg13g2_nand2_1
xdnonp   dnon        dnon_n  vcas     vcas      sg13_lv_pmos w=4u    l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=5.52u ps=10.72u  ; pulls up with only vcas of drive
xdnonn   dnon        dnon_n  vss      vss       sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdnoffp  dnoff       dnoff_n vcas     vcas      sg13_lv_pmos w=4u    l=0.13u ng=2 m=1 ad=0.76p as=1.36p pd=5.52u ps=10.72u  ; pulls up with only vcas of drive
xdnoffn  dnoff       dnoff_n vss      vss       sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* Code logic
* ------------------------------------------------------------------------------

xanyor   any    icp0   icp1   icp2   vdd vss sg13g2_or3_1
xanyinv  anyb   any                  vdd vss sg13g2_inv_1
xb0inv   b0b    icp0                 vdd vss sg13g2_inv_1
xb1inv   b1b    icp1                 vdd vss sg13g2_inv_1
xb2inv   b2b    icp2                 vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Reference mirrors
* ------------------------------------------------------------------------------

* One unit is 1/24 of the nominal current. nbias brings 6 units (25 uA).
xmnd   nbdrn nbias  vss  vss  sg13_lv_nmos w=6u   l=8u    ng=1 m=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; long for output resistance
xmndc  nbias vcas   nbdrn vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1 ad=0.88p as=0.88p pd=5.88u ps=5.88u   ; matches sink level
xmnc   cpdrn nbias  vss  vss  sg13_lv_nmos w=6u   l=8u    ng=1 m=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; copy for source side
xmncc  pgate vcas   cpdrn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   ; matches sink level
xmpdc  pgate pcas   pddrn vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; holds xmpd at source level
xmpd   pddrn pgate  vdd  vdd  sg13_lv_pmos w=16u  l=3u    ng=1 m=6 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; weak inversion, low VSD

* sink cascode bias
xmpv   vcas  pgate  vdd  vdd  sg13_lv_pmos w=16u  l=3u    ng=1 m=6 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; six units, feeds the dn drive
xmvs   vcas  vcas   vrep vss  sg13_lv_nmos w=0.2u l=0.13u ng=1 m=6 ad=0.07p as=0.07p pd=1.08u ps=1.08u   ; full-code switch density
xmvb   vrep  vcas   vss  vss  sg13_lv_nmos w=0.4u l=4u    ng=1 m=6 ad=0.14p as=0.14p pd=1.48u ps=1.48u   ; sets segment drain level
xcvc   vcas  vss          cap_cmim w=36u l=36u                                                         ; supplies dn driver charge

* source cascode bias
xmun   pcas  nbias  vss  vss  sg13_lv_nmos w=6u   l=8u    ng=1 m=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; six units, drains the up drive
xmus   pcas  pcas   urep vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; full-code switch density
xmub   urep  pcas   vdd  vdd  sg13_lv_pmos w=1u   l=4u    ng=1 m=6 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; sets segment drain level
xcuc   pcas  vdd          cap_cmim w=36u l=36u                                                         ; absorbs up driver charge

* The replicas stay at full-code density at code 0 as well. The switch gates
* then keep their full overdrive at the training current, and the switch
* nodes sit further from their rails there. Replicas at code-0 density left
* the gates where a switch barely carries an eighth, so both switches of a
* pair were nearly off through each edge and the training zero moved by
* about 240 ps. Near the ends of the vcp range the switches of one pair run
* in triode and their node follows steer, so the buffer offset counts there.

* pgate and vcas start each other, so a trickle keeps vcas off zero.
xmvk   vcas  vss    vdd  vdd  sg13_lv_pmos w=0.5u l=10u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; weak start current

* ------------------------------------------------------------------------------
* Segment gate selection
* ------------------------------------------------------------------------------

* sink side
xgna1  gnany  any   nbias vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; static, minimum length
xgna0  gnany  anyb  vss   vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; static, holds segment off
xgn01  gnb0   icp0  nbias vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; static, minimum length
xgn00  gnb0   b0b   vss   vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; static, holds segment off
xgn11  gnb1   icp1  nbias vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; static, minimum length
xgn10  gnb1   b1b   vss   vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; static, holds segment off
xgn21  gnb2   icp2  nbias vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; static, minimum length
xgn20  gnb2   b2b   vss   vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; static, holds segment off

* source side
xgpa1  gpany  anyb  pgate vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; static, minimum length
xgpa0  gpany  any   vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; static, holds segment off
xgp01  gpb0   b0b   pgate vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; static, minimum length
xgp00  gpb0   icp0  vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; static, holds segment off
xgp11  gpb1   b1b   pgate vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; static, minimum length
xgp10  gpb1   icp1  vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; static, holds segment off
xgp21  gpb2   b2b   pgate vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; static, minimum length
xgp20  gpb2   icp2  vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; static, holds segment off

* ------------------------------------------------------------------------------
* Current segments
* ------------------------------------------------------------------------------

* Units enabled are 3 + 13*(icp != 0) + 2*icp0 + 4*icp1 + 8*icp2, so code 0
* gives 3 units (12.5 uA) and codes 1 to 7 give 18 to 30 units.
xmns3  sink   nbias vss vss   sg13_lv_nmos w=6u  l=8u ng=1 m=3  ad=2.04p as=2.04p pd=12.68u ps=12.68u ; training eighth
xmnsa  sink   gnany vss vss   sg13_lv_nmos w=6u  l=8u ng=1 m=13 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; base for codes 1 to 7
xmns0  sink   gnb0  vss vss   sg13_lv_nmos w=6u  l=8u ng=1 m=2  ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 8.3 uA step
xmns1  sink   gnb1  vss vss   sg13_lv_nmos w=6u  l=8u ng=1 m=4  ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 16.7 uA step
xmns2  sink   gnb2  vss vss   sg13_lv_nmos w=6u  l=8u ng=1 m=8  ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 33.3 uA step

xmps3  source pgate vdd vdd   sg13_lv_pmos w=16u l=3u ng=1 m=3  ad=5.44p as=5.44p pd=32.68u ps=32.68u ; training eighth
xmpsa  source gpany vdd vdd   sg13_lv_pmos w=16u l=3u ng=1 m=13 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; base for codes 1 to 7
xmps0  source gpb0  vdd vdd   sg13_lv_pmos w=16u l=3u ng=1 m=2  ad=5.44p as=5.44p pd=32.68u ps=32.68u ; 8.3 uA step
xmps1  source gpb1  vdd vdd   sg13_lv_pmos w=16u l=3u ng=1 m=4  ad=5.44p as=5.44p pd=32.68u ps=32.68u ; 16.7 uA step
xmps2  source gpb2  vdd vdd   sg13_lv_pmos w=16u l=3u ng=1 m=8  ad=5.44p as=5.44p pd=32.68u ps=32.68u ; 33.3 uA step

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

* Both idle branches end at steer, where the two currents cancel while
* up and dn are low.
xmup   vcp    upoff  source vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 24 units of 0.33u
xmupx  steer  upon   source vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; matches xmup
xmdn   vcp    dnon   sink   vss sg13_lv_nmos w=4.8u l=0.13u ng=1 m=1 ad=1.63p as=1.63p pd=10.28u ps=10.28u ; 24 units of 0.2u
xmdnx  steer  dnoff  sink   vss sg13_lv_nmos w=4.8u l=0.13u ng=1 m=1 ad=1.63p as=1.63p pd=10.28u ps=10.28u ; matches xmdn

* ------------------------------------------------------------------------------
* Steer buffer
* ------------------------------------------------------------------------------

* steer follows vcp, so each switch pair sees one drain level in both states
* and the switch nodes stay where they are while on. Two simple OTAs share
* the output, the NMOS pair for the top of the vcp range and the PMOS pair
* for the bottom, and xcst is the only compensation. The tails do not follow
* the code, so the buffer is as fast at the training current.
xmbnt  bntail nbias  vss    vss sg13_lv_nmos w=6u  l=8u ng=1 m=4 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; four units
xmbn1  bnmir  vcp    bntail vss sg13_lv_nmos w=20u l=1u ng=1 m=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u   ; weak inversion
xmbn2  steer  steer  bntail vss sg13_lv_nmos w=20u l=1u ng=1 m=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u   ; weak inversion
xmbn3  bnmir  bnmir  vdd    vdd sg13_lv_pmos w=24u l=1u ng=1 m=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u ; weak inversion, leaves xmbn1 VDS
xmbn4  steer  bnmir  vdd    vdd sg13_lv_pmos w=24u l=1u ng=1 m=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u ; weak inversion, leaves xmbn1 VDS

xmbpt  bptail pgate  vdd    vdd sg13_lv_pmos w=16u l=3u ng=1 m=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; four units
xmbp1  bpmir  vcp    bptail vdd sg13_lv_pmos w=40u l=1u ng=1 m=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u ; weak inversion
xmbp2  steer  steer  bptail vdd sg13_lv_pmos w=40u l=1u ng=1 m=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u ; weak inversion
xmbp3  bpmir  bpmir  vss    vss sg13_lv_nmos w=10u l=1u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u   ; weak inversion, leaves xmbp1 VSD
xmbp4  steer  bpmir  vss    vss sg13_lv_nmos w=10u l=1u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u   ; weak inversion, leaves xmbp1 VSD

xcst   steer  vss                 cap_cmim w=36u l=36u                                               ; holds steer through edges

* A long one-sided pulse leaves a whole pump current at steer, more than the
* buffer can return. The clamps hold it inside about 0.1 to 1.1 V, clear of
* the vcp range, so the idle switches keep their nodes and the mirror gates
* are not kicked. Closer levels loaded steer by up to 35 uA at the range ends.
xrcl1  vdd    gclamph vss         rppd w=0.5u l=64u                                                  ; sets clamp levels
xrcl2  gclamph gclampl vss        rppd w=0.5u l=25u                                                  ; sets clamp levels
xrcl3  gclampl vss   vss          rppd w=0.5u l=64u                                                  ; sets clamp levels
xmclh  vss    gclamph steer vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; takes a full pump current
xmcll  vdd    gclampl steer vss sg13_lv_nmos w=5u  l=0.13u ng=1 m=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; gives a full pump current

* ------------------------------------------------------------------------------
* Bleed
* ------------------------------------------------------------------------------

* A tenth of the selected source segments flows into vcp, so the loop locks
* with dn about Tref/10 longer than up and the characteristic stays on one
* side of the MASH swing at every code. With enable low it is steered into
* steer instead. A tenth of the selected sink segments always draws the same
* current out of steer, so the buffer carries no load at the lock point.
xmbl3  bleed  pgate vdd vdd   sg13_lv_pmos w=4.8u l=3u ng=1 m=1 ad=1.63p as=1.63p pd=10.28u ps=10.28u ; tenth of xmps3
xmbla  bleed  gpany vdd vdd   sg13_lv_pmos w=20.8u l=3u ng=1 m=1 ad=7.07p as=7.07p pd=42.28u ps=42.28u ; tenth of xmpsa
xmbl0  bleed  gpb0  vdd vdd   sg13_lv_pmos w=3.2u l=3u ng=1 m=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u ; tenth of xmps0
xmbl1  bleed  gpb1  vdd vdd   sg13_lv_pmos w=6.4u l=3u ng=1 m=1 ad=2.18p as=2.18p pd=13.48u ps=13.48u ; tenth of xmps1
xmbl2  bleed  gpb2  vdd vdd   sg13_lv_pmos w=12.8u l=3u ng=1 m=1 ad=4.35p as=4.35p pd=26.28u ps=26.28u ; tenth of xmps2

xeninv enable_n enable            vdd vss sg13g2_inv_1
xmblon vcp    enable_n bleed vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static switch
xmblof steer  enable   bleed vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static switch

xmsk3  steer  nbias vss vss   sg13_lv_nmos w=1.8u l=8u ng=1 m=1 ad=0.61p as=0.61p pd=4.28u ps=4.28u   ; tenth of xmns3
xmska  steer  gnany vss vss   sg13_lv_nmos w=7.8u l=8u ng=1 m=1 ad=2.65p as=2.65p pd=16.28u ps=16.28u   ; tenth of xmnsa
xmsk0  steer  gnb0  vss vss   sg13_lv_nmos w=1.2u l=8u ng=1 m=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u   ; tenth of xmns0
xmsk1  steer  gnb1  vss vss   sg13_lv_nmos w=2.4u l=8u ng=1 m=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u   ; tenth of xmns1
xmsk2  steer  gnb2  vss vss   sg13_lv_nmos w=4.8u l=8u ng=1 m=1 ad=1.63p as=1.63p pd=10.28u ps=10.28u   ; tenth of xmns2

* wire loads
xwsrc  source vss                 cparasitic c=5f
xwsnk  sink   vss                 cparasitic c=5f
xwvcp  vcp    vss                 cparasitic c=10f
* drive nets, a few microns each; the stack nodes are short. Without them the
* settling run stopped at fast on a time step of 1e-22 s, and with them it
* ran to its end.
xwupi  up_inv      vss            cparasitic c=2f
xwupp  up_pass     vss            cparasitic c=2f
xwupo  upoff       vss            cparasitic c=3f
xwupn  upon        vss            cparasitic c=3f
xwuos  upoff_stack vss            cparasitic c=1f
xwuns  upon_stack  vss            cparasitic c=1f
xwdni  dn_inv      vss            cparasitic c=2f
xwdnp  dn_pass     vss            cparasitic c=2f
xwdnn  dnon_n      vss            cparasitic c=2f
xwdfn  dnoff_n     vss            cparasitic c=2f
xwdno  dnon        vss            cparasitic c=3f
xwdfo  dnoff       vss            cparasitic c=3f
xwstr  steer       vss            cparasitic c=5f
xwble  bleed       vss            cparasitic c=2f
xwbnm  bnmir       vss            cparasitic c=1f
xwbpm  bpmir       vss            cparasitic c=1f

.ends charge_pump
