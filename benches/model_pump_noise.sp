* model_pump_noise: pump output current noise with vcp held at lock

* ==============================================================================
* model_pump_noise.sp  pump output noise, switches idle or both on
* ==============================================================================

* The including deck sets the up, dn and icp levels, the lock voltage and
* the frequency sweep.

vsup   vdd     0  {vdd}
vlogic vlogic  0  {vdd}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xbias  nbias vdd 0 cp_bias
xpump  up dn enable icp0 icp1 icp2 nbias vcp vdd 0 charge_pump

* vcp is held, and the current into the hold is read as a voltage
vhold  vcp    0  {vlock}
hsense sense  0  vhold 1

* ------------------------------------------------------------------------------
* Logic levels through kit buffers
* ------------------------------------------------------------------------------
vup    upsrc  0  dc {up_level} ac 1
vdn    dnsrc  0  {dn_level}
ven    ensrc  0  {vdd}
vc0    c0src  0  {icp0}
vc1    c1src  0  {icp1}
vc2    c2src  0  {icp2}
xbup   up     upsrc  vlogic 0 sg13g2_buf_1
xbdn   dn     dnsrc  vlogic 0 sg13g2_buf_1
xben   enable ensrc  vlogic 0 sg13g2_buf_1
xbc0   icp0   c0src  vlogic 0 sg13g2_buf_1
xbc1   icp1   c1src  vlogic 0 sg13g2_buf_1
xbc2   icp2   c2src  vlogic 0 sg13g2_buf_1

.csparam per_decade = {per_decade}
.csparam f_low      = {f_low}
.csparam f_high     = {f_high}

.options trtol=1

.control
op
noise v(sense) vup dec $&per_decade $&f_low $&f_high
setplot previous
wrdata pump_noise.txt onoise_spectrum
.endc
