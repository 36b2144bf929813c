* model_tank_noise: oscillator device noise at one bias point of the cycle

* ==============================================================================
* model_tank_noise.sp  tank noise current with the tank held at a bias point
* ==============================================================================

* The including deck sets the band levels, vtune, vmod, the two tank
* voltages of the bias point and the frequency sweep.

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

* ------------------------------------------------------------------------------
* Held tank
* ------------------------------------------------------------------------------
* The coil is left out, because at low frequency its series resistance would
* add noise that the tank never sees. Its loss is added from its values. The
* divider loads are left out too, since their gates add little noise.
* sense carries half the difference of the two hold currents, the part of
* the device noise that drives the tank differentially.
vhold_p        tank_p       0    {vtank_p}
vhold_n        tank_n       0    {vtank_n}
hsense_p       sense_mid    0          vhold_p   0.5
hsense_n       sense        sense_mid  vhold_n  -0.5

.csparam per_decade = {per_decade}
.csparam f_low      = {f_low}
.csparam f_high     = {f_high}

.options trtol=1

.control
op
noise v(sense) vtune_source dec $&per_decade $&f_low $&f_high
setplot previous
wrdata tank_noise.txt onoise_spectrum
.endc
