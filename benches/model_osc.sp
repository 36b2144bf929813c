* model_osc: oscillator frequency points and charge kicks at one band

* ==============================================================================
* model_osc.sp         oscillator points and impulse-sensitivity kicks
* ==============================================================================

* The including deck sets band0 to band3, the run length and step, the kick
* train, and each point's vtune and vmod (vtune0, vmod0, vtune1, vmod1, ...)
* as .csparam values.

* KLU solves the transient's matrix about 8% faster; this deck runs no .noise.
.options klu trtol=1

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsupply_vco    vdd_vco      0    {vdd}
vsupply_logic  vdd_logic    0    {vdd}

.csparam points      = {points}
.csparam t_stop      = {t_stop}
.csparam t_step      = {t_step}

* ------------------------------------------------------------------------------
* Band code through kit buffers
* ------------------------------------------------------------------------------
vband0         band_in0     0    {band0}
vband1         band_in1     0    {band1}
vband2         band_in2     0    {band2}
vband3         band_in3     0    {band3}
xbuf_band0     band0        band_in0     vdd_logic  0  sg13g2_buf_1
xbuf_band1     band1        band_in1     vdd_logic  0  sg13g2_buf_1
xbuf_band2     band2        band_in2     vdd_logic  0  sg13g2_buf_1
xbuf_band3     band3        band_in3     vdd_logic  0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Tuning and modulation inputs
* ------------------------------------------------------------------------------
* vtune is driven directly. Behind R3 and C3 the varactors lift vtune at
* start-up and the lift decays over some 40 ns, which would put a few MHz
* on a run of a few nanoseconds. The settled frequency is the one the loop sees.
vtune_source   vtune        0    0
vmod_source    mod_source   0    0
xr_mod         mod_source   vmod         0    rppd      w=0.5u   l=19.4u     ; 10 kOhm

* ------------------------------------------------------------------------------
* Oscillator and coil
* ------------------------------------------------------------------------------
xvco           tank_p tank_n vtune vmod band0 band1 band2 band3 vdd_vco 0 vco
xcoil          tank_p tank_n 0 coil

* ------------------------------------------------------------------------------
* Divider loads
* ------------------------------------------------------------------------------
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
* Start-up kick and charge kicks
* ------------------------------------------------------------------------------
* A 1 pC kick brings the tank near its full swing within a nanosecond. An
* initial condition on the tank would also shift the AC-coupled varactor
* gates, whose bias then takes tens of nanoseconds to return.
istart         tank_n       tank_p       pulse(0 16m 0 20p 20p 60p 1)
ikick          tank_n       tank_p       pulse(0 {kick_amp} {kick_start} 5p 5p {kick_width} {kick_period})

.ic v(xdivide2.master_p)=1.2 v(xdivide2.master_n)=0.8

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------
.control
let index = 0
while index < points
  let vtune_value = vtune$&index
  let vmod_value = vmod$&index
  alter vtune_source dc = $&vtune_value
  alter vmod_source dc = $&vmod_value
  save tank_p tank_n
  tran $&t_step $&t_stop 0 $&t_step
  wrdata point{$&index}.txt v(tank_p) v(tank_n)
  destroy all
  let index = index + 1
end
rusage time
.endc
