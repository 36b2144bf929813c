* model_filter: loop filter elements and loop varactor at the corner

* ==============================================================================
* model_filter.sp      filter elements and loop varactor capacitance
* ==============================================================================

* The including deck sets each element's geometry as the loop filter draws
* it, and the band levels and vtune of the varactor reading.

* ------------------------------------------------------------------------------
* Elements, each on its own source
* ------------------------------------------------------------------------------
vc1            c1_top       0    dc 0 ac 1
xc1            c1_top       0    cap_cmim  w={c1_w}  l={c1_l}
vc1_wire       c1_wire      0    dc 0 ac 1
xc1_wire       c1_wire      0    cparasitic c={c1_wire}
vr2            r2_top       0    dc 0.1
xr2            r2_top       0    0    rppd  w={r2_w}  l={r2_l}
vc2            c2_top       0    dc 0 ac 1
xc2            c2_top       0    cap_cmim  w={c2_w}  l={c2_l}
vr3            r3_top       0    dc 0.1
xr3            r3_top       0    0    rppd  w={r3_w}  l={r3_l}
vc3            c3_top       0    dc 0 ac 1
xc3            c3_top       0    cap_cmim  w={c3_w}  l={c3_l}
vc3_wire       c3_wire      0    dc 0 ac 1
xc3_wire       c3_wire      0    cparasitic c={c3_wire}

* ------------------------------------------------------------------------------
* Loop varactor at rest
* ------------------------------------------------------------------------------
vsupply_vco    vdd_vco      0    {vdd}
vsupply_logic  vdd_logic    0    {vdd}
vband0         band_in0     0    {band0}
vband1         band_in1     0    {band1}
vband2         band_in2     0    {band2}
vband3         band_in3     0    {band3}
xbuf_band0     band0        band_in0     vdd_logic  0  sg13g2_buf_1
xbuf_band1     band1        band_in1     vdd_logic  0  sg13g2_buf_1
xbuf_band2     band2        band_in2     vdd_logic  0  sg13g2_buf_1
xbuf_band3     band3        band_in3     vdd_logic  0  sg13g2_buf_1
vtune_source   vtune        0    dc {vtune} ac 1
vmod_source    vmod         0    {vmod}
xvco           tank_p tank_n vtune vmod band0 band1 band2 band3 vdd_vco 0 vco
xcoil          tank_p tank_n 0 coil

.options trtol=1

.control
op
let r2 = 0.1 / abs(i(vr2))
let r3 = 0.1 / abs(i(vr3))
echo "element r2 $&r2"
echo "element r3 $&r3"
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c1 = abs(imag(i(vc1))) / omega
let c1_wire = abs(imag(i(vc1_wire))) / omega
let c2 = abs(imag(i(vc2))) / omega
let c3 = abs(imag(i(vc3))) / omega
let c3_wire = abs(imag(i(vc3_wire))) / omega
let varactor = abs(imag(i(vtune_source))) / omega
echo "element c1 $&c1"
echo "element c1_wire $&c1_wire"
echo "element c2 $&c2"
echo "element c3 $&c3"
echo "element c3_wire $&c3_wire"
echo "element varactor $&varactor"
.endc
