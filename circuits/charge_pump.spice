* ==============================================================================
* charge_pump.spice    segmented current-steering pump, 3-bit current
* ==============================================================================

.subckt charge_pump up dn enable icp0 icp1 icp2 nbias vcp steer vdd vss

* ------------------------------------------------------------------------------
* Code logic
* ------------------------------------------------------------------------------

* A segment is selected by static lines only: icp0 to icp2 and any pick it,
* and ens* add enable for the paths into vcp.
xanyor   any      icp0    icp1  icp2  vdd vss sg13g2_or3_1
xanyinv  anyb     any                 vdd vss sg13g2_inv_1
xb0inv   b0b      icp0                vdd vss sg13g2_inv_1
xb1inv   b1b      icp1                vdd vss sg13g2_inv_1
xb2inv   b2b      icp2                vdd vss sg13g2_inv_1
xeninv   enable_n enable              vdd vss sg13g2_inv_1
xensna   ensa_n   enable  any         vdd vss sg13g2_nand2_1
xensa    ensa     ensa_n               vdd vss sg13g2_inv_1
xensn0   ens0_n   enable  icp0        vdd vss sg13g2_nand2_1
xens0    ens0     ens0_n               vdd vss sg13g2_inv_1
xensn1   ens1_n   enable  icp1        vdd vss sg13g2_nand2_1
xens1    ens1     ens1_n               vdd vss sg13g2_inv_1
xensn2   ens2_n   enable  icp2        vdd vss sg13g2_nand2_1
xens2    ens2     ens2_n               vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Switch drive, up side
* ------------------------------------------------------------------------------

* up reaches the gates through two paths of equal depth, an inverter and a
* transmission gate, so the vcp and steer switches of a segment turn over
* together. Each segment has its own last stage, sized with the segment and
* swinging between vdd and pcas, so a conducting switch is a cascode.
xupinv   up_inv   up                  vdd vss sg13g2_inv_2
xupgn    up        vdd       up_pass  vss  sg13_lv_nmos w=1.48u   l=0.13u ng=2 m=1  ad=0.252p as=0.252p pd=2.16u ps=2.16u ; delay of xupinv
xupgp    up        vss       up_pass  vdd  sg13_lv_pmos w=2.24u   l=0.13u ng=2 m=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u ; delay of xupinv

* training segment
xuo3p1   upoff3    up_pass   vdd      vdd  sg13_lv_pmos w=0.42u   l=0.13u ng=1 m=1  ad=0.143p as=0.143p pd=1.52u ps=1.52u ; 0.14u a unit
xuo3p2   upoff3    enable    vdd      vdd  sg13_lv_pmos w=0.42u   l=0.13u ng=1 m=1  ad=0.143p as=0.143p pd=1.52u ps=1.52u
xuo3n1   upoff3    up_pass   uo3s     vss  sg13_lv_nmos w=1.688u  l=0.13u ng=1 m=1  ad=0.574p as=0.574p pd=4.05u ps=4.05u ; 0.56u a unit, body effect above pcas
xuo3n2   uo3s      enable    pcas     vss  sg13_lv_nmos w=1.688u  l=0.13u ng=1 m=1  ad=0.574p as=0.574p pd=4.05u ps=4.05u
xun3p1   upon3     up_inv    vdd      vdd  sg13_lv_pmos w=0.42u   l=0.13u ng=1 m=1  ad=0.143p as=0.143p pd=1.52u ps=1.52u
xun3p2   upon3     vdd       vdd      vdd  sg13_lv_pmos w=0.42u   l=0.13u ng=1 m=1  ad=0.143p as=0.143p pd=1.52u ps=1.52u ; matches xuo3p2
xun3n1   upon3     up_inv    un3s     vss  sg13_lv_nmos w=1.688u  l=0.13u ng=1 m=1  ad=0.574p as=0.574p pd=4.05u ps=4.05u
xun3n2   un3s      vdd       pcas     vss  sg13_lv_nmos w=1.688u  l=0.13u ng=1 m=1  ad=0.574p as=0.574p pd=4.05u ps=4.05u ; matches xuo3n2

* base segment
xuoap1   upoffa    up_pass   vdd      vdd  sg13_lv_pmos w=1.82u   l=0.13u ng=1 m=1  ad=0.619p as=0.619p pd=4.32u ps=4.32u
xuoap2   upoffa    ensa      vdd      vdd  sg13_lv_pmos w=1.82u   l=0.13u ng=1 m=1  ad=0.619p as=0.619p pd=4.32u ps=4.32u
xuoan1   upoffa    up_pass   uoas     vss  sg13_lv_nmos w=7.312u  l=0.13u ng=1 m=1  ad=2.49p as=2.49p pd=15.3u ps=15.3u
xuoan2   uoas      ensa      pcas     vss  sg13_lv_nmos w=7.312u  l=0.13u ng=1 m=1  ad=2.49p as=2.49p pd=15.3u ps=15.3u
xunap1   upona     up_inv    vdd      vdd  sg13_lv_pmos w=1.82u   l=0.13u ng=1 m=1  ad=0.619p as=0.619p pd=4.32u ps=4.32u
xunap2   upona     any       vdd      vdd  sg13_lv_pmos w=1.82u   l=0.13u ng=1 m=1  ad=0.619p as=0.619p pd=4.32u ps=4.32u
xunan1   upona     up_inv    unas     vss  sg13_lv_nmos w=7.312u  l=0.13u ng=1 m=1  ad=2.49p as=2.49p pd=15.3u ps=15.3u
xunan2   unas      any       pcas     vss  sg13_lv_nmos w=7.312u  l=0.13u ng=1 m=1  ad=2.49p as=2.49p pd=15.3u ps=15.3u

* segment 0
xuo0p1   upoff0    up_pass   vdd      vdd  sg13_lv_pmos w=0.28u   l=0.13u ng=1 m=1  ad=0.0952p as=0.0952p pd=1.24u ps=1.24u
xuo0p2   upoff0    ens0      vdd      vdd  sg13_lv_pmos w=0.28u   l=0.13u ng=1 m=1  ad=0.0952p as=0.0952p pd=1.24u ps=1.24u
xuo0n1   upoff0    up_pass   uo0s     vss  sg13_lv_nmos w=1.125u  l=0.13u ng=1 m=1  ad=0.383p as=0.383p pd=2.93u ps=2.93u
xuo0n2   uo0s      ens0      pcas     vss  sg13_lv_nmos w=1.125u  l=0.13u ng=1 m=1  ad=0.383p as=0.383p pd=2.93u ps=2.93u
xun0p1   upon0     up_inv    vdd      vdd  sg13_lv_pmos w=0.28u   l=0.13u ng=1 m=1  ad=0.0952p as=0.0952p pd=1.24u ps=1.24u
xun0p2   upon0     icp0      vdd      vdd  sg13_lv_pmos w=0.28u   l=0.13u ng=1 m=1  ad=0.0952p as=0.0952p pd=1.24u ps=1.24u
xun0n1   upon0     up_inv    un0s     vss  sg13_lv_nmos w=1.125u  l=0.13u ng=1 m=1  ad=0.383p as=0.383p pd=2.93u ps=2.93u
xun0n2   un0s      icp0      pcas     vss  sg13_lv_nmos w=1.125u  l=0.13u ng=1 m=1  ad=0.383p as=0.383p pd=2.93u ps=2.93u

* segment 1
xuo1p1   upoff1    up_pass   vdd      vdd  sg13_lv_pmos w=0.56u   l=0.13u ng=1 m=1  ad=0.19p as=0.19p pd=1.8u ps=1.8u
xuo1p2   upoff1    ens1      vdd      vdd  sg13_lv_pmos w=0.56u   l=0.13u ng=1 m=1  ad=0.19p as=0.19p pd=1.8u ps=1.8u
xuo1n1   upoff1    up_pass   uo1s     vss  sg13_lv_nmos w=2.25u   l=0.13u ng=1 m=1  ad=0.765p as=0.765p pd=5.18u ps=5.18u
xuo1n2   uo1s      ens1      pcas     vss  sg13_lv_nmos w=2.25u   l=0.13u ng=1 m=1  ad=0.765p as=0.765p pd=5.18u ps=5.18u
xun1p1   upon1     up_inv    vdd      vdd  sg13_lv_pmos w=0.56u   l=0.13u ng=1 m=1  ad=0.19p as=0.19p pd=1.8u ps=1.8u
xun1p2   upon1     icp1      vdd      vdd  sg13_lv_pmos w=0.56u   l=0.13u ng=1 m=1  ad=0.19p as=0.19p pd=1.8u ps=1.8u
xun1n1   upon1     up_inv    un1s     vss  sg13_lv_nmos w=2.25u   l=0.13u ng=1 m=1  ad=0.765p as=0.765p pd=5.18u ps=5.18u
xun1n2   un1s      icp1      pcas     vss  sg13_lv_nmos w=2.25u   l=0.13u ng=1 m=1  ad=0.765p as=0.765p pd=5.18u ps=5.18u

* segment 2
xuo2p1   upoff2    up_pass   vdd      vdd  sg13_lv_pmos w=1.12u   l=0.13u ng=1 m=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u
xuo2p2   upoff2    ens2      vdd      vdd  sg13_lv_pmos w=1.12u   l=0.13u ng=1 m=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u
xuo2n1   upoff2    up_pass   uo2s     vss  sg13_lv_nmos w=4.5u    l=0.13u ng=1 m=1  ad=1.53p as=1.53p pd=9.68u ps=9.68u
xuo2n2   uo2s      ens2      pcas     vss  sg13_lv_nmos w=4.5u    l=0.13u ng=1 m=1  ad=1.53p as=1.53p pd=9.68u ps=9.68u
xun2p1   upon2     up_inv    vdd      vdd  sg13_lv_pmos w=1.12u   l=0.13u ng=1 m=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u
xun2p2   upon2     icp2      vdd      vdd  sg13_lv_pmos w=1.12u   l=0.13u ng=1 m=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u
xun2n1   upon2     up_inv    un2s     vss  sg13_lv_nmos w=4.5u    l=0.13u ng=1 m=1  ad=1.53p as=1.53p pd=9.68u ps=9.68u
xun2n2   un2s      icp2      pcas     vss  sg13_lv_nmos w=4.5u    l=0.13u ng=1 m=1  ad=1.53p as=1.53p pd=9.68u ps=9.68u

* static gates, low at pcas
xbqp     bleed_off enable_n  vdd      vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbqn     bleed_off enable_n  pcas     vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbl3p    bleed3    enable    vdd      vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbl3n    bleed3    enable    pcas     vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xblap    bleeda    ensa      vdd      vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xblan    bleeda    ensa      pcas     vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbl0p    bleed0    ens0      vdd      vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbl0n    bleed0    ens0      pcas     vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbl1p    bleed1    ens1      vdd      vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbl1n    bleed1    ens1      pcas     vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbl2p    bleed2    ens2      vdd      vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbl2n    bleed2    ens2      pcas     vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xudap    udumpa    anyb      vdd      vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xudan    udumpa    anyb      pcas     vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xud0p    udump0    b0b       vdd      vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xud0n    udump0    b0b       pcas     vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xud1p    udump1    b1b       vdd      vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xud1n    udump1    b1b       pcas     vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xud2p    udump2    b2b       vdd      vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xud2n    udump2    b2b       pcas     vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ------------------------------------------------------------------------------
* Switch drive, dn side
* ------------------------------------------------------------------------------

* The last stage of each segment runs from vcas, so a conducting dn switch
* is the cascode of its sink segment.
xdninv   dn_inv   dn                  vdd vss sg13g2_inv_2
xdngn    dn        vdd       dn_pass  vss  sg13_lv_nmos w=1.48u   l=0.13u ng=2 m=1  ad=0.252p as=0.252p pd=2.16u ps=2.16u ; delay of xdninv
xdngp    dn        vss       dn_pass  vdd  sg13_lv_pmos w=2.24u   l=0.13u ng=2 m=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u ; delay of xdninv

xdo3     dnon3_n   dn_pass  enable       vdd vss sg13g2_nand2_1
xdf3     dnoff3_n  dn_inv   vdd          vdd vss sg13g2_nand2_1
xdoa     dnona_n   dn_pass  ensa         vdd vss sg13g2_nand2_1
xdfa     dnoffa_n  dn_inv   any          vdd vss sg13g2_nand2_1
xdo0     dnon0_n   dn_pass  ens0         vdd vss sg13g2_nand2_1
xdf0     dnoff0_n  dn_inv   icp0         vdd vss sg13g2_nand2_1
xdo1     dnon1_n   dn_pass  ens1         vdd vss sg13g2_nand2_1
xdf1     dnoff1_n  dn_inv   icp1         vdd vss sg13g2_nand2_1
xdo2     dnon2_n   dn_pass  ens2         vdd vss sg13g2_nand2_1
xdf2     dnoff2_n  dn_inv   icp2         vdd vss sg13g2_nand2_1

* vcas inverters, 0.62u of PMOS a unit for the pull-up
xdo3p    dnon3     dnon3_n   vcas     vcas sg13_lv_pmos w=1.875u  l=0.13u ng=1 m=1  ad=0.638p as=0.638p pd=4.43u ps=4.43u
xdo3n    dnon3     dnon3_n   vss      vss  sg13_lv_nmos w=0.468u  l=0.13u ng=1 m=1  ad=0.159p as=0.159p pd=1.62u ps=1.62u
xdf3p    dnoff3    dnoff3_n  vcas     vcas sg13_lv_pmos w=1.875u  l=0.13u ng=1 m=1  ad=0.638p as=0.638p pd=4.43u ps=4.43u
xdf3n    dnoff3    dnoff3_n  vss      vss  sg13_lv_nmos w=0.468u  l=0.13u ng=1 m=1  ad=0.159p as=0.159p pd=1.62u ps=1.62u
xdoap    dnona     dnona_n   vcas     vcas sg13_lv_pmos w=8.125u  l=0.13u ng=2 m=1  ad=1.38p as=1.38p pd=8.8u ps=8.8u
xdoan    dnona     dnona_n   vss      vss  sg13_lv_nmos w=2.028u  l=0.13u ng=1 m=1  ad=0.69p as=0.69p pd=4.74u ps=4.74u
xdfap    dnoffa    dnoffa_n  vcas     vcas sg13_lv_pmos w=8.125u  l=0.13u ng=2 m=1  ad=1.38p as=1.38p pd=8.8u ps=8.8u
xdfan    dnoffa    dnoffa_n  vss      vss  sg13_lv_nmos w=2.028u  l=0.13u ng=1 m=1  ad=0.69p as=0.69p pd=4.74u ps=4.74u
xdo0p    dnon0     dnon0_n   vcas     vcas sg13_lv_pmos w=1.25u   l=0.13u ng=1 m=1  ad=0.425p as=0.425p pd=3.18u ps=3.18u
xdo0n    dnon0     dnon0_n   vss      vss  sg13_lv_nmos w=0.312u  l=0.13u ng=1 m=1  ad=0.106p as=0.106p pd=1.3u ps=1.3u
xdf0p    dnoff0    dnoff0_n  vcas     vcas sg13_lv_pmos w=1.25u   l=0.13u ng=1 m=1  ad=0.425p as=0.425p pd=3.18u ps=3.18u
xdf0n    dnoff0    dnoff0_n  vss      vss  sg13_lv_nmos w=0.312u  l=0.13u ng=1 m=1  ad=0.106p as=0.106p pd=1.3u ps=1.3u
xdo1p    dnon1     dnon1_n   vcas     vcas sg13_lv_pmos w=2.5u    l=0.13u ng=1 m=1  ad=0.85p as=0.85p pd=5.68u ps=5.68u
xdo1n    dnon1     dnon1_n   vss      vss  sg13_lv_nmos w=0.624u  l=0.13u ng=1 m=1  ad=0.212p as=0.212p pd=1.93u ps=1.93u
xdf1p    dnoff1    dnoff1_n  vcas     vcas sg13_lv_pmos w=2.5u    l=0.13u ng=1 m=1  ad=0.85p as=0.85p pd=5.68u ps=5.68u
xdf1n    dnoff1    dnoff1_n  vss      vss  sg13_lv_nmos w=0.624u  l=0.13u ng=1 m=1  ad=0.212p as=0.212p pd=1.93u ps=1.93u
xdo2p    dnon2     dnon2_n   vcas     vcas sg13_lv_pmos w=5u      l=0.13u ng=1 m=1  ad=1.7p as=1.7p pd=10.7u ps=10.7u
xdo2n    dnon2     dnon2_n   vss      vss  sg13_lv_nmos w=1.248u  l=0.13u ng=1 m=1  ad=0.424p as=0.424p pd=3.18u ps=3.18u
xdf2p    dnoff2    dnoff2_n  vcas     vcas sg13_lv_pmos w=5u      l=0.13u ng=1 m=1  ad=1.7p as=1.7p pd=10.7u ps=10.7u
xdf2n    dnoff2    dnoff2_n  vss      vss  sg13_lv_nmos w=1.248u  l=0.13u ng=1 m=1  ad=0.424p as=0.424p pd=3.18u ps=3.18u

* static gates, high at vcas
xcqp     copy_off  enable    vcas     vcas sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcqn     copy_off  enable    vss      vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcp3p    copy3     enable_n  vcas     vcas sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcp3n    copy3     enable_n  vss      vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcpap    copya     ensa_n    vcas     vcas sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcpan    copya     ensa_n    vss      vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcp0p    copy0     ens0_n    vcas     vcas sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcp0n    copy0     ens0_n    vss      vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcp1p    copy1     ens1_n    vcas     vcas sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcp1n    copy1     ens1_n    vss      vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcp2p    copy2     ens2_n    vcas     vcas sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcp2n    copy2     ens2_n    vss      vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xddap    ddumpa    any       vcas     vcas sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xddan    ddumpa    any       vss      vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdd0p    ddump0    icp0      vcas     vcas sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdd0n    ddump0    icp0      vss      vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdd1p    ddump1    icp1      vcas     vcas sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdd1n    ddump1    icp1      vss      vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdd2p    ddump2    icp2      vcas     vcas sg13_lv_pmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdd2n    ddump2    icp2      vss      vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ------------------------------------------------------------------------------
* Reference mirrors
* ------------------------------------------------------------------------------

* One unit is 1/24 of the nominal current. nbias brings 6 units (25 uA).
xmnd     nbdrn     nbias     vss      vss  sg13_lv_nmos w=6u    l=8u    ng=1 m=6  ad=2.04p as=2.04p pd=12.68u ps=12.68u ; long for output resistance
xmndc    nbias     vcas      nbdrn    vss  sg13_lv_nmos w=0.75u l=0.13u ng=1 m=24 ad=0.26p as=0.26p pd=2.18u ps=2.18u   ; switch density, matches sink level
xmnc     cpdrn     nbias     vss      vss  sg13_lv_nmos w=6u    l=8u    ng=1 m=6  ad=2.04p as=2.04p pd=12.68u ps=12.68u ; copy for source side
xmncc    pgate     vcas      cpdrn    vss  sg13_lv_nmos w=0.75u l=0.13u ng=1 m=24 ad=0.26p as=0.26p pd=2.18u ps=2.18u   ; switch density, matches sink level
xmpdc    pgate     pcas      pddrn    vdd  sg13_lv_pmos w=0.75u l=0.13u ng=1 m=6  ad=0.26p as=0.26p pd=2.18u ps=2.18u   ; switch density, holds xmpd at source level
xmpd     pddrn     pgate     vdd      vdd  sg13_lv_pmos w=16u   l=3u    ng=1 m=6  ad=5.44p as=5.44p pd=32.68u ps=32.68u ; weak inversion, low VSD

* sink cascode bias
xmpv     vcas      pgate     vdd      vdd  sg13_lv_pmos w=16u   l=3u    ng=1 m=6  ad=5.44p as=5.44p pd=32.68u ps=32.68u ; six units, feeds the dn drive
xmvs     vcas      vcas      vrep     vss  sg13_lv_nmos w=0.75u l=0.13u ng=1 m=6  ad=0.26p as=0.26p pd=2.18u ps=2.18u   ; switch density
xmvb     vrep      vcas      vss      vss  sg13_lv_nmos w=0.4u  l=4u    ng=1 m=6  ad=0.14p as=0.14p pd=1.48u ps=1.48u   ; sets segment drain level
xcvc     vcas      vss       cap_cmim w=36u l=36u                                                                       ; supplies dn driver charge

* source cascode bias
xmun     pcas      nbias     vss      vss  sg13_lv_nmos w=6u    l=8u    ng=1 m=6  ad=2.04p as=2.04p pd=12.68u ps=12.68u ; six units, drains the up drive
xmus     pcas      pcas      urep     vdd  sg13_lv_pmos w=0.75u l=0.13u ng=1 m=6  ad=0.26p as=0.26p pd=2.18u ps=2.18u   ; switch density
xmub     urep      pcas      vdd      vdd  sg13_lv_pmos w=1u    l=4u    ng=1 m=6  ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; sets segment drain level
xcuc     pcas      vdd       cap_cmim w=36u l=36u                                                                       ; absorbs up driver charge

* pgate and vcas start each other, so a trickle keeps vcas off zero.
xmvk     vcas      vss       vdd      vdd  sg13_lv_pmos w=0.5u  l=10u   ng=1 m=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; weak start current

* ------------------------------------------------------------------------------
* Current segments
* ------------------------------------------------------------------------------

* Every segment conducts at every code, and its gate never leaves nbias or
* pgate. Units selected are 3 + 13*(icp != 0) + 2*icp0 + 4*icp1 + 8*icp2,
* so code 0 gives 3 units (12.5 uA) and codes 1 to 7 give 18 to 30 units.
* A source device is 1.1 units wide, and the extra tenth is the bleed. A sink
* device is 1.087 units, which matches the source in simulation, and its
* extra share is the copy.
xmns3    sink3     nbias     vss      vss  sg13_lv_nmos w=6.52u l=8u    ng=1 m=3  ad=2.24p as=2.24p pd=13.88u ps=13.88u ; training eighth
xmnsa    sinka     nbias     vss      vss  sg13_lv_nmos w=6.52u l=8u    ng=1 m=13 ad=2.24p as=2.24p pd=13.88u ps=13.88u ; base for codes 1 to 7
xmns0    sink0     nbias     vss      vss  sg13_lv_nmos w=6.52u l=8u    ng=1 m=2  ad=2.24p as=2.24p pd=13.88u ps=13.88u ; 8.3 uA step
xmns1    sink1     nbias     vss      vss  sg13_lv_nmos w=6.52u l=8u    ng=1 m=4  ad=2.24p as=2.24p pd=13.88u ps=13.88u ; 16.7 uA step
xmns2    sink2     nbias     vss      vss  sg13_lv_nmos w=6.52u l=8u    ng=1 m=8  ad=2.24p as=2.24p pd=13.88u ps=13.88u ; 33.3 uA step

xmps3    source3   pgate     vdd      vdd  sg13_lv_pmos w=17.6u l=3u    ng=1 m=3  ad=5.98p as=5.98p pd=35.88u ps=35.88u ; training eighth
xmpsa    sourcea   pgate     vdd      vdd  sg13_lv_pmos w=17.6u l=3u    ng=1 m=13 ad=5.98p as=5.98p pd=35.88u ps=35.88u ; base for codes 1 to 7
xmps0    source0   pgate     vdd      vdd  sg13_lv_pmos w=17.6u l=3u    ng=1 m=2  ad=5.98p as=5.98p pd=35.88u ps=35.88u ; 8.3 uA step
xmps1    source1   pgate     vdd      vdd  sg13_lv_pmos w=17.6u l=3u    ng=1 m=4  ad=5.98p as=5.98p pd=35.88u ps=35.88u ; 16.7 uA step
xmps2    source2   pgate     vdd      vdd  sg13_lv_pmos w=17.6u l=3u    ng=1 m=8  ad=5.98p as=5.98p pd=35.88u ps=35.88u ; 33.3 uA step

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

* Every switch is 0.75u a unit of current. A source segment also has a
* bleed switch into vcp of a tenth of its up switch, which takes a tenth of
* the segment whichever of the up or steer switches is on. A sink segment
* has a like copy switch from steer, so steer gives the bleed's charge back
* over every cycle and carries no net load in lock. With enable low both go
* to the rails instead. An unselected segment runs into its dump switch,
* whose gate sits at the on-level, so its node and mirror stay where they
* are across a code change.

* training segment, fingers of 0.225u
xup3     vcp       upoff3    source3  vdd  sg13_lv_pmos w=0.225u  l=0.13u ng=1 m=10 ad=0.0765p as=0.0765p pd=1.13u ps=1.13u
xus3     steer     upon3     source3  vdd  sg13_lv_pmos w=0.225u  l=0.13u ng=1 m=10 ad=0.0765p as=0.0765p pd=1.13u ps=1.13u
xub3     vcp       bleed3    source3  vdd  sg13_lv_pmos w=0.225u  l=0.13u ng=1 m=1  ad=0.0765p as=0.0765p pd=1.13u ps=1.13u
xuq3     vss       bleed_off source3  vdd  sg13_lv_pmos w=0.225u  l=0.13u ng=1 m=1  ad=0.0765p as=0.0765p pd=1.13u ps=1.13u
xdn3     vcp       dnon3     sink3    vss  sg13_lv_nmos w=0.225u  l=0.13u ng=1 m=10 ad=0.0765p as=0.0765p pd=1.13u ps=1.13u
xds3     steer     dnoff3    sink3    vss  sg13_lv_nmos w=0.225u  l=0.13u ng=1 m=10 ad=0.0765p as=0.0765p pd=1.13u ps=1.13u
xdc3     steer     copy3     sink3    vss  sg13_lv_nmos w=0.225u  l=0.13u ng=1 m=1  ad=0.0765p as=0.0765p pd=1.13u ps=1.13u
xdq3     vdd       copy_off  sink3    vss  sg13_lv_nmos w=0.225u  l=0.13u ng=1 m=1  ad=0.0765p as=0.0765p pd=1.13u ps=1.13u

* base segment, fingers of 0.975u
xupa     vcp       upoffa    sourcea  vdd  sg13_lv_pmos w=0.975u  l=0.13u ng=1 m=10 ad=0.332p as=0.332p pd=2.63u ps=2.63u
xusa     steer     upona     sourcea  vdd  sg13_lv_pmos w=0.975u  l=0.13u ng=1 m=10 ad=0.332p as=0.332p pd=2.63u ps=2.63u
xuba     vcp       bleeda    sourcea  vdd  sg13_lv_pmos w=0.975u  l=0.13u ng=1 m=1  ad=0.332p as=0.332p pd=2.63u ps=2.63u
xuqa     vss       bleed_off sourcea  vdd  sg13_lv_pmos w=0.975u  l=0.13u ng=1 m=1  ad=0.332p as=0.332p pd=2.63u ps=2.63u
xuda     vss       udumpa    sourcea  vdd  sg13_lv_pmos w=0.975u  l=0.13u ng=1 m=11 ad=0.332p as=0.332p pd=2.63u ps=2.63u
xdna     vcp       dnona     sinka    vss  sg13_lv_nmos w=0.975u  l=0.13u ng=1 m=10 ad=0.332p as=0.332p pd=2.63u ps=2.63u
xdsa     steer     dnoffa    sinka    vss  sg13_lv_nmos w=0.975u  l=0.13u ng=1 m=10 ad=0.332p as=0.332p pd=2.63u ps=2.63u
xdca     steer     copya     sinka    vss  sg13_lv_nmos w=0.975u  l=0.13u ng=1 m=1  ad=0.332p as=0.332p pd=2.63u ps=2.63u
xdqa     vdd       copy_off  sinka    vss  sg13_lv_nmos w=0.975u  l=0.13u ng=1 m=1  ad=0.332p as=0.332p pd=2.63u ps=2.63u
xdda     vdd       ddumpa    sinka    vss  sg13_lv_nmos w=0.975u  l=0.13u ng=1 m=11 ad=0.332p as=0.332p pd=2.63u ps=2.63u

* segment 0, fingers of 0.15u
xup0     vcp       upoff0    source0  vdd  sg13_lv_pmos w=0.15u   l=0.13u ng=1 m=10 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xus0     steer     upon0     source0  vdd  sg13_lv_pmos w=0.15u   l=0.13u ng=1 m=10 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xub0     vcp       bleed0    source0  vdd  sg13_lv_pmos w=0.15u   l=0.13u ng=1 m=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
xuq0     vss       bleed_off source0  vdd  sg13_lv_pmos w=0.15u   l=0.13u ng=1 m=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
xud0     vss       udump0    source0  vdd  sg13_lv_pmos w=0.15u   l=0.13u ng=1 m=11 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdn0     vcp       dnon0     sink0    vss  sg13_lv_nmos w=0.15u   l=0.13u ng=1 m=10 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xds0     steer     dnoff0    sink0    vss  sg13_lv_nmos w=0.15u   l=0.13u ng=1 m=10 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdc0     steer     copy0     sink0    vss  sg13_lv_nmos w=0.15u   l=0.13u ng=1 m=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdq0     vdd       copy_off  sink0    vss  sg13_lv_nmos w=0.15u   l=0.13u ng=1 m=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdd0     vdd       ddump0    sink0    vss  sg13_lv_nmos w=0.15u   l=0.13u ng=1 m=11 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* segment 1, fingers of 0.3u
xup1     vcp       upoff1    source1  vdd  sg13_lv_pmos w=0.3u    l=0.13u ng=1 m=10 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xus1     steer     upon1     source1  vdd  sg13_lv_pmos w=0.3u    l=0.13u ng=1 m=10 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xub1     vcp       bleed1    source1  vdd  sg13_lv_pmos w=0.3u    l=0.13u ng=1 m=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xuq1     vss       bleed_off source1  vdd  sg13_lv_pmos w=0.3u    l=0.13u ng=1 m=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xud1     vss       udump1    source1  vdd  sg13_lv_pmos w=0.3u    l=0.13u ng=1 m=11 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdn1     vcp       dnon1     sink1    vss  sg13_lv_nmos w=0.3u    l=0.13u ng=1 m=10 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xds1     steer     dnoff1    sink1    vss  sg13_lv_nmos w=0.3u    l=0.13u ng=1 m=10 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdc1     steer     copy1     sink1    vss  sg13_lv_nmos w=0.3u    l=0.13u ng=1 m=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdq1     vdd       copy_off  sink1    vss  sg13_lv_nmos w=0.3u    l=0.13u ng=1 m=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdd1     vdd       ddump1    sink1    vss  sg13_lv_nmos w=0.3u    l=0.13u ng=1 m=11 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* segment 2, fingers of 0.6u
xup2     vcp       upoff2    source2  vdd  sg13_lv_pmos w=0.6u    l=0.13u ng=1 m=10 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xus2     steer     upon2     source2  vdd  sg13_lv_pmos w=0.6u    l=0.13u ng=1 m=10 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xub2     vcp       bleed2    source2  vdd  sg13_lv_pmos w=0.6u    l=0.13u ng=1 m=1  ad=0.204p as=0.204p pd=1.88u ps=1.88u
xuq2     vss       bleed_off source2  vdd  sg13_lv_pmos w=0.6u    l=0.13u ng=1 m=1  ad=0.204p as=0.204p pd=1.88u ps=1.88u
xud2     vss       udump2    source2  vdd  sg13_lv_pmos w=0.6u    l=0.13u ng=1 m=11 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdn2     vcp       dnon2     sink2    vss  sg13_lv_nmos w=0.6u    l=0.13u ng=1 m=10 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xds2     steer     dnoff2    sink2    vss  sg13_lv_nmos w=0.6u    l=0.13u ng=1 m=10 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdc2     steer     copy2     sink2    vss  sg13_lv_nmos w=0.6u    l=0.13u ng=1 m=1  ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdq2     vdd       copy_off  sink2    vss  sg13_lv_nmos w=0.6u    l=0.13u ng=1 m=1  ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdd2     vdd       ddump2    sink2    vss  sg13_lv_nmos w=0.6u    l=0.13u ng=1 m=11 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ------------------------------------------------------------------------------
* Steer buffer
* ------------------------------------------------------------------------------

* Two-stage buffer with a complementary input, so it follows vcp over the
* whole range at every corner. The first stage is a pair of symmetric OTAs,
* an NMOS pair for the top of the range and a PMOS pair for the bottom, whose
* outputs meet at sgate. The second stage sinks from steer against a fixed
* source. The steer node carries the source and sink mismatch of the segments
* as a DC load, which the second stage's gain makes negligible.

* NMOS half
xmbnt    bntail    nbias     vss      vss  sg13_lv_nmos w=1.5u  l=2u    ng=1 m=16 ad=0.51p as=0.51p pd=3.68u ps=3.68u   ; about 35 uA, short to spare nbias
xmbn1    bn1       steer     bntail   vss  sg13_lv_nmos w=3u    l=2u    ng=1 m=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; high VGS leaves VDS at slow
xmbn2    bn2       vcp       bntail   vss  sg13_lv_nmos w=3u    l=2u    ng=1 m=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; high VGS leaves VDS at slow
xmbn3    bn1m      bn1       vdd      vdd  sg13_lv_pmos w=80u   l=2u    ng=1 m=1  ad=27.2p as=27.2p pd=160.7u ps=160.7u ; low VSG
xmbn3c   bn1       pcas      bn1m     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1 m=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmbn4    bn2m      bn2       vdd      vdd  sg13_lv_pmos w=80u   l=2u    ng=1 m=1  ad=27.2p as=27.2p pd=160.7u ps=160.7u ; low VSG
xmbn4c   bn2       pcas      bn2m     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1 m=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmbn5    bn5m      bn1       vdd      vdd  sg13_lv_pmos w=80u   l=2u    ng=1 m=2  ad=27.2p as=27.2p pd=160.7u ps=160.7u ; sources 2:1
xmbn5c   sgate     pcas      bn5m     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 m=1  ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmbn6    bn6m      bn2       vdd      vdd  sg13_lv_pmos w=80u   l=2u    ng=1 m=2  ad=27.2p as=27.2p pd=160.7u ps=160.7u
xmbn6c   bnx       pcas      bn6m     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 m=1  ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmbn7    bnx       bnx       vss      vss  sg13_lv_nmos w=8u    l=1u    ng=1 m=2  ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmbn8    sgate     bnx       vss      vss  sg13_lv_nmos w=8u    l=1u    ng=1 m=2  ad=2.72p as=2.72p pd=16.68u ps=16.68u ; sinks 2:1

* PMOS half
xmbpt    bptail    pgate     vdd      vdd  sg13_lv_pmos w=4u    l=0.75u ng=1 m=16 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; short to spare pgate
xmbp1    bp1       steer     bptail   vdd  sg13_lv_pmos w=20u   l=1u    ng=1 m=1  ad=6.8p as=6.8p pd=40.68u ps=40.68u   ; gm near the NMOS pair's
xmbp2    bp2       vcp       bptail   vdd  sg13_lv_pmos w=20u   l=1u    ng=1 m=1  ad=6.8p as=6.8p pd=40.68u ps=40.68u   ; gm near the NMOS pair's
xmbp3    bp1       bp1       vss      vss  sg13_lv_nmos w=8u    l=1u    ng=1 m=1  ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmbp4    bp2       bp2       vss      vss  sg13_lv_nmos w=8u    l=1u    ng=1 m=1  ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmbp5    sgate     bp1       vss      vss  sg13_lv_nmos w=8u    l=1u    ng=1 m=2  ad=2.72p as=2.72p pd=16.68u ps=16.68u ; sinks 2:1
xmbp6    bpx       bp2       vss      vss  sg13_lv_nmos w=8u    l=1u    ng=1 m=2  ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmbp7    bpx       bpx       vdd      vdd  sg13_lv_pmos w=40u   l=1u    ng=1 m=2  ad=13.6p as=13.6p pd=80.68u ps=80.68u
xmbp8    bpc       bpx       vdd      vdd  sg13_lv_pmos w=40u   l=1u    ng=1 m=2  ad=13.6p as=13.6p pd=80.68u ps=80.68u ; sources 2:1
xmbp9    sgate     pcas      bpc      vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 m=1  ad=2.04p as=2.04p pd=12.68u ps=12.68u

* output stage
xmbo     steer     sgate     vss      vss  sg13_lv_nmos w=10u   l=0.5u  ng=1 m=2  ad=3.4p as=3.4p pd=20.68u ps=20.68u   ; sinks up to the clamps
xmbs     steer     pgate     vdd      vdd  sg13_lv_pmos w=4u    l=0.75u ng=1 m=24 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; about 100 uA of source
xccp     sgate     ccz       cap_cmim w=103u l=103u                                                                     ; 16 pF Miller
xrcz     ccz       steer     vss      rppd w=1u l=3u                                                                   ; about 1/gm of xmbo

xcst     steer     vss       cap_cmim w=82u l=82u                                                                       ; window charge, about 9 mV

* A long one-sided pulse leaves a whole pump current at steer, more than the
* buffer can return. The clamps hold it inside about 0.1 to 1.1 V, clear of
* the vcp range, so the idle switches keep their nodes and the mirror gates
* are not kicked.
xrcl1    vdd       gclamph   vss      rppd w=0.5u l=64u                                                                ; sets clamp levels
xrcl2    gclamph   gclampl   vss      rppd w=0.5u l=25u                                                                ; sets clamp levels
xrcl3    gclampl   vss       vss      rppd w=0.5u l=64u                                                                ; sets clamp levels
xmclh    vss       gclamph   steer    vdd  sg13_lv_pmos w=10u   l=0.13u ng=1 m=1  ad=3.4p as=3.4p pd=20.68u ps=20.68u   ; takes a full pump current
xmcll    vdd       gclampl   steer    vss  sg13_lv_nmos w=5u    l=0.13u ng=1 m=1  ad=1.7p as=1.7p pd=10.68u ps=10.68u   ; gives a full pump current

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

xwvcp    vcp       vss       cparasitic c=10f
xwstr    steer     vss       cparasitic c=10f
xwsg     sgate     vss       cparasitic c=2f
xwupi    up_inv    vss       cparasitic c=4f
xwupp    up_pass   vss       cparasitic c=4f
xwdni    dn_inv    vss       cparasitic c=4f
xwdnp    dn_pass   vss       cparasitic c=4f

* segment nodes and drive nets, a few microns each. Without loads on the
* drive nets an earlier pump stopped at fast on a time step of 1e-22 s.
xws3     source3   vss       cparasitic c=1f
xwsa     sourcea   vss       cparasitic c=3f
xws0     source0   vss       cparasitic c=1f
xws1     source1   vss       cparasitic c=1f
xws2     source2   vss       cparasitic c=2f
xwk3     sink3     vss       cparasitic c=1f
xwka     sinka     vss       cparasitic c=3f
xwk0     sink0     vss       cparasitic c=1f
xwk1     sink1     vss       cparasitic c=1f
xwk2     sink2     vss       cparasitic c=2f
xwuo3    upoff3    vss       cparasitic c=1f
xwuoa    upoffa    vss       cparasitic c=3f
xwuo0    upoff0    vss       cparasitic c=1f
xwuo1    upoff1    vss       cparasitic c=1f
xwuo2    upoff2    vss       cparasitic c=2f
xwun3    upon3     vss       cparasitic c=1f
xwuna    upona     vss       cparasitic c=3f
xwun0    upon0     vss       cparasitic c=1f
xwun1    upon1     vss       cparasitic c=1f
xwun2    upon2     vss       cparasitic c=2f
xwdo3    dnon3     vss       cparasitic c=1f
xwdoa    dnona     vss       cparasitic c=3f
xwdo0    dnon0     vss       cparasitic c=1f
xwdo1    dnon1     vss       cparasitic c=1f
xwdo2    dnon2     vss       cparasitic c=2f
xwdf3    dnoff3    vss       cparasitic c=1f
xwdfa    dnoffa    vss       cparasitic c=3f
xwdf0    dnoff0    vss       cparasitic c=1f
xwdf1    dnoff1    vss       cparasitic c=1f
xwdf2    dnoff2    vss       cparasitic c=2f

.ends charge_pump
