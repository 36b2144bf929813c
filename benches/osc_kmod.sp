* osc_kmod: oscillator and modulation varactor gains at band 8

* ==============================================================================
* osc_kmod.sp          Kvco and Kmod at band 8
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
vband3         band_in3     0    {vdd}
xbuf_band0     band0        band_in0     vdd_logic  0  sg13g2_buf_1
xbuf_band1     band1        band_in1     vdd_logic  0  sg13g2_buf_1
xbuf_band2     band2        band_in2     vdd_logic  0  sg13g2_buf_1
xbuf_band3     band3        band_in3     vdd_logic  0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Loop filter output and modulation input
* ------------------------------------------------------------------------------
vtune_source   tune_source  0    0.6
* The varactors lift vtune by some tens of millivolts as the oscillation
* builds, and R3 with C3 needs about 20 ns to pull it back. The figures hold
* for vtune as it sits behind the filter, which is what the loop sees.
xr3            tune_source  vtune        0    rppd      w=0.5u   l=82.5u     ; 42 kOhm
xc3            vtune        0    cap_cmim  w=18.26u l=18.26u                 ; 0.5 pF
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

* Start from a small differential kick. The divide-by-2 also starts from a
* set master latch, because its balanced state is metastable.
.ic v(tank_p)=0.62 v(tank_n)=0.58 v(xdivide2.master_p)=1.2 v(xdivide2.master_n)=0.8

.options method=trap trtol=1

.control
set num_threads=1

* vtune sweep at vmod 0.6 V
let index = 0
let vtune_value = 0.3
while index < 7
  alter vtune_source dc = $&vtune_value
  tran 5p 16n 3.5n 5p
  wrdata kmod_vtune{$&index}.dat v(tank_p)-v(tank_n)
  destroy all
  let index = index + 1
  let vtune_value = vtune_value + 0.1
end

* vmod sweep at vtune 0.6 V
alter vtune_source dc = 0.6
let index = 0
let vmod_value = 0.4
while index < 3
  alter vmod_source dc = $&vmod_value
  tran 5p 16n 3.5n 5p
  wrdata kmod_vmod{$&index}.dat v(tank_p)-v(tank_n)
  let current_ma = -1000 * mean(i(vsupply_vco))
  echo "vmod $&vmod_value V supply $&current_ma mA"
  destroy all
  let index = index + 1
  let vmod_value = vmod_value + 0.2
end
.endc

.end
