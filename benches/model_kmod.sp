* model_kmod: modulation gain and divider edges with the loop's tank load

* ==============================================================================
* model_kmod.sp        Kmod points with divider and carrier loads
* ==============================================================================

* The including deck sets the modulus levels and the time step, includes the
* divider chain, and gives each point's band bits, vtune, vmod and run length
* as .csparam values (bit0at0 to bit3at0, vtune0, vmod0, stop0, bit0at1, ...),
* and which of them this deck runs: points of them from first on.

* KLU solves the transient's matrix about 8% faster; this deck runs no .noise.
.options klu trtol=1

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsupply_vco    vdd_vco      0    {vdd}
vsupply_logic  vdd_logic    0    {vdd}
vsupply_div    vdd_div      0    {vdd}

.csparam first       = {first}
.csparam points      = {points}
.csparam t_step      = {t_step}

* ------------------------------------------------------------------------------
* Band, modulus and restart through kit buffers
* ------------------------------------------------------------------------------
vband0         band_in0     0    0
vband1         band_in1     0    0
vband2         band_in2     0    0
vband3         band_in3     0    0
xbuf_band0     band0        band_in0     vdd_logic  0  sg13g2_buf_1
xbuf_band1     band1        band_in1     vdd_logic  0  sg13g2_buf_1
xbuf_band2     band2        band_in2     vdd_logic  0  sg13g2_buf_1
xbuf_band3     band3        band_in3     vdd_logic  0  sg13g2_buf_1

vmodulus0      modulus_in0  0    {modulus0}
vmodulus1      modulus_in1  0    {modulus1}
vmodulus2      modulus_in2  0    {modulus2}
vmodulus3      modulus_in3  0    {modulus3}
xbuf_modulus0  modulus0     modulus_in0  vdd_logic  0  sg13g2_buf_1
xbuf_modulus1  modulus1     modulus_in1  vdd_logic  0  sg13g2_buf_1
xbuf_modulus2  modulus2     modulus_in2  vdd_logic  0  sg13g2_buf_1
xbuf_modulus3  modulus3     modulus_in3  vdd_logic  0  sg13g2_buf_1

vrestart       restart_in   0    pwl(0 {vdd} {t_restart} {vdd} {t_restart+50p} 0)
xbuf_restart   restart      restart_in   vdd_logic  0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Tuning and modulation inputs
* ------------------------------------------------------------------------------
vtune_source   vtune        0    0
vmod_source    mod_source   0    0
xr_mod         mod_source   vmod         0    rppd      w=0.5u   l=19.4u     ; 10 kOhm

* ------------------------------------------------------------------------------
* Oscillator, coil and loads
* ------------------------------------------------------------------------------
xvco           tank_p tank_n vtune vmod band0 band1 band2 band3 vdd_vco 0 vco
xcoil          tank_p tank_n 0 coil
xdiv           tank_p tank_n modulus0 modulus1 modulus2 modulus3 restart clk_div vdd_div 0 divider
xw_clk_div     clk_div      0    cparasitic c=10f
xdivide2       tank_p tank_n carrier_p carrier_n vdd_div 0 div2_cml
xbuffer        carrier_p carrier_n lo_p lo_n vdd_div 0 out_buffer
xlo_p          lo_p         0    cap_cmim  w=12.9u l=12.9u                   ; 250 fF
xlo_n          lo_n         0    cap_cmim  w=12.9u l=12.9u

* ------------------------------------------------------------------------------
* Start-up kick
* ------------------------------------------------------------------------------
istart         tank_n       tank_p       pulse(0 16m 0 20p 20p 60p 1)

.ic v(xdivide2.master_p)=1.2 v(xdivide2.master_n)=0.8

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------
.control
let index = first
let last = first + points
while index < last
  let bit_value = bit0at$&index
  alter vband0 dc = $&bit_value
  let bit_value = bit1at$&index
  alter vband1 dc = $&bit_value
  let bit_value = bit2at$&index
  alter vband2 dc = $&bit_value
  let bit_value = bit3at$&index
  alter vband3 dc = $&bit_value
  let vtune_value = vtune$&index
  let vmod_value = vmod$&index
  alter vtune_source dc = $&vtune_value
  alter vmod_source dc = $&vmod_value
  save tank_p tank_n xdiv.out1_p xdiv.out1_n xdiv.xconv.amp clk_div xdiv.mod3
  let stop_value = stop$&index
  tran $&t_step $&stop_value 0 $&t_step
  wrdata point{$&index}.txt v(tank_p) v(tank_n) v(xdiv.out1_p) v(xdiv.out1_n) v(xdiv.xconv.amp) v(clk_div) v(xdiv.mod3)
  destroy all
  let index = index + 1
end
rusage time
.endc
