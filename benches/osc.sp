* osc: oscillator band coverage at both ends of vtune

* ==============================================================================
* osc.sp               16 bands at vtune 0.3 and 0.9 V
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsupply_vco    vdd_vco      0    {vdd}
vsupply_logic  vdd_logic    0    {vdd}

* ------------------------------------------------------------------------------
* Band code through kit buffers
* ------------------------------------------------------------------------------
vband0         band_in0     0    0
vband1         band_in1     0    0
vband2         band_in2     0    0
vband3         band_in3     0    0
xbuf_band0     band0        band_in0     vdd_logic  0  sg13g2_buf_1
xbuf_band1     band1        band_in1     vdd_logic  0  sg13g2_buf_1
xbuf_band2     band2        band_in2     vdd_logic  0  sg13g2_buf_1
xbuf_band3     band3        band_in3     vdd_logic  0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Loop filter output and modulation input
* ------------------------------------------------------------------------------
* vtune is driven directly. Behind R3 and C3 the varactors lift vtune by up
* to about 50 mV as the oscillation builds, and the lift decays over some
* 40 ns, far longer than these runs. The settled frequency is the one the
* loop sees.
vtune_source   vtune        0    0.3
vmod_source    mod_source   0    0.6
xr_mod         mod_source   vmod         0    rppd      w=0.5u   l=19.4u     ; 10 kOhm

* ------------------------------------------------------------------------------
* Oscillator and coil
* ------------------------------------------------------------------------------
xvco           tank_p tank_n vtune vmod band0 band1 band2 band3 vdd_vco 0 vco
xcoil          tank_p tank_n 0 coil

* ------------------------------------------------------------------------------
* Divider loads
* ------------------------------------------------------------------------------
* The prescaler cell hangs on the tank without the chain's 250 fF input
* coupling, which loads the tank a little more than the real divider does.
vsupply_div    vdd_div      0    {vdd}
vmodin_p       modin_p      0    {vdd}
vmodin_n       modin_n      0    {vdd-0.4}
vselect        select_in    0    0
vrestart       restart_in   0    0
xbuf_select    select       select_in    vdd_logic  0  sg13g2_buf_1
xbuf_restart   restart      restart_in   vdd_logic  0  sg13g2_buf_1
xprescaler     tank_p tank_n modin_p modin_n select restart prescaler_p prescaler_n modout_p modout_n vdd_div 0 div23_cml
xw_prescaler_p prescaler_p  0    cparasitic c=10f
xw_prescaler_n prescaler_n  0    cparasitic c=10f
xw_modout_p    modout_p     0    cparasitic c=10f
xw_modout_n    modout_n     0    cparasitic c=10f
xdivide2       tank_p tank_n carrier_p carrier_n vdd_div 0 div2_cml
xw_carrier_p   carrier_p    0    cparasitic c=10f
xw_carrier_n   carrier_n    0    cparasitic c=10f

* ------------------------------------------------------------------------------
* Start-up kick
* ------------------------------------------------------------------------------
* A 2 pC kick brings the tank to about 90% of its settled swing by 0.8 ns at
* every corner. With 1 pC the lowest bands at slow still grow for about
* 10 ns, and their frequency with them. An initial condition on the tank
* would shift the AC-coupled varactor gates, whose bias takes tens of
* nanoseconds to return. The divide-by-2 starts from a set master latch,
* because its balanced state is metastable.
istart         tank_n       tank_p       pulse(0 16m 0 20p 20p 110p 1)
.ic v(xdivide2.master_p)=1.2 v(xdivide2.master_n)=0.8

.options method=trap klu trtol=1

.control
set num_threads=1

* Band code loop
let vhigh = @vsupply_logic[dc]
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alter vband0 dc = $&bit0 * $&vhigh
  alter vband1 dc = $&bit1 * $&vhigh
  alter vband2 dc = $&bit2 * $&vhigh
  alter vband3 dc = $&bit3 * $&vhigh

  * Low end of vtune
  alter vtune_source dc = 0.3
  tran 5p 2.8n 0.8n 5p
  wrdata osc_band{$&code}_low.dat v(tank_p)-v(tank_n)
  let current_ma = -1000 * mean(i(vsupply_vco))
  echo "band $&code vtune 0.3 V supply $&current_ma mA"

  * High end of vtune
  alter vtune_source dc = 0.9
  tran 5p 2.8n 0.8n 5p
  wrdata osc_band{$&code}_high.dat v(tank_p)-v(tank_n)
  let current_ma = -1000 * mean(i(vsupply_vco))
  echo "band $&code vtune 0.9 V supply $&current_ma mA"
  destroy all
  let code = code + 1
end
.endc

.end
