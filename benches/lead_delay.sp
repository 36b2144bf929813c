Lead delay bench, calibration ring period against trim code
* ==============================================================================
* lead_delay.sp        ring period against trim code
* ==============================================================================

.options method=trap trtol=1 klu
.csparam vh = {vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vld   vdd_ld  0 {vdd}
vaux  vdd_aux 0 {vdd}

* ------------------------------------------------------------------------------
* Trim code and ring enable from kit buffers
* ------------------------------------------------------------------------------

vt0   t0_src  0 0
vt1   t1_src  0 0
vt2   t2_src  0 0
vt3   t3_src  0 0
vt4   t4_src  0 0
rt0   t0_src  t0_in 50
rt1   t1_src  t1_in 50
rt2   t2_src  t2_in 50
rt3   t3_src  t3_in 50
rt4   t4_src  t4_in 50
xt0   trim0   t0_in   vdd_aux 0 sg13g2_buf_1
xt1   trim1   t1_in   vdd_aux 0 sg13g2_buf_1
xt2   trim2   t2_in   vdd_aux 0 sg13g2_buf_1
xt3   trim3   t3_in   vdd_aux 0 sg13g2_buf_1
xt4   trim4   t4_in   vdd_aux 0 sg13g2_buf_1

ven   en_src  0 pulse(0 {vdd} 1n 100p 100p 1 2)
ren   en_src  en_in 50
xen   cal_enable en_in vdd_aux 0 sg13g2_buf_1

* the delay lines stay idle so the supply carries the ring alone
vclk  clk_src 0 0
rclk  clk_src clk_in 50
xdiv  div     clk_in  vdd_aux 0 sg13g2_buf_1
xref  ref     clk_in  vdd_aux 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------

xdut  div ref cal_enable trim0 trim1 trim2 trim3 trim4 div_lock div_early ref_late cal_clk
+     vdd_ld 0 lead_delay
xw1   cal_clk 0 cparasitic c=10f
xl1   cal_load  cal_clk   vdd_aux 0 sg13g2_buf_1
xl2   lock_load div_lock  vdd_aux 0 sg13g2_buf_1
xl3   early_load div_early vdd_aux 0 sg13g2_buf_1
xl4   late_load ref_late  vdd_aux 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Period against code
* ------------------------------------------------------------------------------

.control
set num_threads=1
let half = vh/2
let per = 1/130e6
set vh = "$&vh"
set half = "$&half"
set per = "$&per"

* Each run starts the ring 1 ns in and reads its first whole cycle, which
* matches the later ones within a picosecond. The run length follows the
* period at code 31, so that code goes first.
set longest = 16e-9
foreach code 31 0 1 15 30
  let b4 = floor($code/16)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vt0 dc = b0*$vh
  alter vt1 dc = b1*$vh
  alter vt2 dc = b2*$vh
  alter vt3 dc = b3*$vh
  alter vt4 dc = b4*$vh
  let t_stop = 1e-9 + 2.2*($longest*(0.5 + 0.5*$code/31) + 0.3e-9)
  tran 5p $&t_stop 0 20p
  meas tran rise1 when v(cal_clk)=$half rise=1
  meas tran rise2 when v(cal_clk)=$half rise=2
  let ring_ps = (rise2 - rise1)*1e12
  echo "ring_period_ps_$code = $&ring_ps"
  if $code eq 31
    let longest = rise2 - rise1
    set longest = "$&longest"
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Calibrated code
* ------------------------------------------------------------------------------

* Successive approximation as the logic runs it: a trial bit is kept when
* the ring gives more than 64 rising edges in 64 reference cycles.
set code = 0
echo "ring trials" > ring_trials.txt
foreach bit 16 8 4 2 1
  let trial = $code + $bit
  let b4 = floor(trial/16)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b0 = trial - 2*floor(trial/2)
  alter vt0 dc = b0*$vh
  alter vt1 dc = b1*$vh
  alter vt2 dc = b2*$vh
  alter vt3 dc = b3*$vh
  alter vt4 dc = b4*$vh
  set trial = "$&trial"
  let t_stop = 1e-9 + 2.2*($longest*(0.5 + 0.5*trial/31) + 0.3e-9)
  tran 5p $&t_stop 0 20p
  meas tran rise1 when v(cal_clk)=$half rise=1
  meas tran rise2 when v(cal_clk)=$half rise=2
  let count = floor(64*$per/(rise2 - rise1)) + 1
  let trial_ps = (rise2 - rise1)*1e12
  echo "trial $trial period $&trial_ps ps count $&count" >> ring_trials.txt
  echo "ring_period_ps_$trial = $&trial_ps"
  if count gt 64
    set code = $trial
  end
  destroy all
end
echo "calibrated_code = $code"
echo "calibrated_code = $code" >> ring_trials.txt

* ------------------------------------------------------------------------------
* Ring at the calibrated code
* ------------------------------------------------------------------------------

let b4 = floor($code/16)
let b3 = floor($code/8) - 2*floor($code/16)
let b2 = floor($code/4) - 2*floor($code/8)
let b1 = floor($code/2) - 2*floor($code/4)
let b0 = $code - 2*floor($code/2)
alter vt0 dc = b0*$vh
alter vt1 dc = b1*$vh
alter vt2 dc = b2*$vh
alter vt3 dc = b3*$vh
alter vt4 dc = b4*$vh
let t_stop = 1e-9 + 3.2*($longest*(0.5 + 0.5*$code/31) + 0.3e-9)
tran 5p $&t_stop 0 20p
meas tran rise1 when v(cal_clk)=$half rise=1
meas tran rise3 when v(cal_clk)=$half rise=3
meas tran iring avg i(vld) from=rise1 to=rise3
let code_period_ps = (rise3 - rise1)*1e12/2
let stage_delay_ps = code_period_ps/10
let ring_power_uw = -iring*$vh*1e6
echo "code_period_ps = $&code_period_ps"
echo "stage_delay_ps = $&stage_delay_ps"
echo "ring_power_uw = $&ring_power_uw"
.endc

.end
