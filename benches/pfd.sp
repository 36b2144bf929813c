PFD bench, squarer and PFD over a sweep of phase errors
* ==============================================================================
* pfd.sp               PFD net width, reset pulse, lead and window
* ==============================================================================

.options method=trap trtol=1
.options klu
.csparam vh = {vdd}
.param period = {1/130e6}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsq   vdd_sq  0 {vdd}
vpfd  vdd_pfd 0 {vdd}
vaux  vdd_aux 0 {vdd}

* ------------------------------------------------------------------------------
* Reference and squarer
* ------------------------------------------------------------------------------

vref  ref_src 0 dc 0 sin(0 0.3 130meg 0 0 0)
rref  ref_src ref_in 50
xsq   ref_in clk_ref vdd_sq 0 ref_squarer
xlog  ref_logic clk_ref vdd_aux 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Divider clock and enable
* ------------------------------------------------------------------------------

* The delay is overwritten for each phase error once the squarer delay is known.
vdiv  div_src 0 pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
rdiv  div_src div_in 50
xdb   clk_div div_in vdd_aux 0 sg13g2_buf_2
xw2   clk_div 0 cparasitic c=10f

ven   en_src 0 pulse(0 {vdd} 4n 100p 100p 1 2)
ren   en_src en_in 50
xeb   enable en_in vdd_aux 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Trim code and ring enable
* ------------------------------------------------------------------------------

* The ring runs only in the calibration runs, from 1 ns on.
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

vcal  cal_src 0 pulse(0 0 1n 100p 100p 1 2)
rcal  cal_src cal_in 50
xcal  cal_enable cal_in vdd_aux 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------

xpfd  clk_ref clk_div enable up dn vdd_pfd 0 pfd
xwin  clk_ref clk_div up dn enable lead in_window trim0 trim1 trim2 trim3 trim4
+     cal_enable cal_clk vdd_pfd 0 pfd_window
xw3   up 0 cparasitic c=10f
xw4   dn 0 cparasitic c=10f
xlu   up_load   up        vdd_aux 0 sg13g2_buf_1
xld   dn_load   dn        vdd_aux 0 sg13g2_buf_1
xll   lead_load lead      vdd_aux 0 sg13g2_buf_1
xlw   win_load  in_window vdd_aux 0 sg13g2_buf_1
xlc   cal_load  cal_clk   vdd_aux 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
let half = vh/2
let per = 1/130e6
let tedge = 100e-12
let width = per/2 - tedge
set vh = "$&vh"
set half = "$&half"
set per = "$&per"

* ------------------------------------------------------------------------------
* Trim calibration
* ------------------------------------------------------------------------------

* Successive approximation as the logic runs it: a trial bit is kept when
* the ring gives more than 64 rising edges in 64 reference cycles. The
* ring's first whole cycle matches the later ones, so it is read alone, and
* each run's length follows the period at code 16. Both clocks are held
* to save time points.
alter @vcal[pulse] = [ 0 $vh 1e-9 $&tedge $&tedge 1 2 ]
alter @vref[sin] = [ 0 0 130e6 0 0 0 ]
alter @vdiv[pulse] = [ 0 0 2e-9 $&tedge $&tedge 1 2 ]
set code = 0
set p16 = 12e-9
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
  let t_stop = 1e-9 + 2.2*$p16*(0.6 + 0.03*trial)/(0.6 + 0.03*16)
  tran 5p $&t_stop 0 20p
  meas tran rise1 when v(cal_clk)=$half rise=1
  meas tran rise2 when v(cal_clk)=$half rise=2
  let ring = rise2 - rise1
  let count = floor(64*$per/ring) + 1
  let trial_ps = ring*1e12
  echo "trial $trial period $&trial_ps ps count $&count" >> ring_trials.txt
  echo "ring_period_ps_$trial = $&trial_ps"
  if $trial eq 16
    set p16 = "$&ring"
  end
  if count gt 64
    set code = $trial
  end
  destroy all
end
echo "calibrated_code = $code"
echo "calibrated_code = $code" >> ring_trials.txt

* the ring stops and the code holds for the PFD runs
alter @vcal[pulse] = [ 0 0 1e-9 $&tedge $&tedge 1 2 ]
alter @vref[sin] = [ 0 0.3 130e6 0 0 0 ]
alter @vdiv[pulse] = [ 0 $vh 2e-9 $&tedge $&tedge $&width $per ]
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

* ------------------------------------------------------------------------------
* Squarer and buffer delays
* ------------------------------------------------------------------------------

let half = $half
let per = $per
let tedge = 100e-12
let width = per/2 - tedge

tran 5p 17n 0 10p
meas tran t_cmp when v(clk_ref)=half rise=1 td=12n
meas tran t_src when v(div_src)=half rise=1 td=8n
meas tran t_pin when v(clk_div)=half rise=1 td=8n
let buffer_delay = t_pin - t_src

* compare on the second edge after enable
let t_stop = t_cmp + per - 0.3e-9
let td_lo = t_cmp - 1.5e-9
let td_edge = t_cmp - 3.6e-9
let t_end = td_lo + per
let t_read = t_stop - 0.1e-9
let td_base = t_cmp - buffer_delay - tedge/2 - per

* control vectors do not survive a new plot, so carry them as variables
set tedge = "$&tedge"
set width = "$&width"
set t_stop = "$&t_stop"
set td_lo = "$&td_lo"
set td_edge = "$&td_edge"
set t_end = "$&t_end"
set t_read = "$&t_read"
set td_base = "$&td_base"

* ------------------------------------------------------------------------------
* Pulse widths at zero error
* ------------------------------------------------------------------------------

foreach error 0
  let td = $td_base + $error
  alter @vdiv[pulse] = [ 0 $vh $&td $tedge $tedge $width $per ]
  tran 5p $t_stop 0 10p

  meas tran ref_at when v(clk_ref)=$half rise=1 td=$td_lo
  meas tran div_at when v(clk_div)=$half rise=1 td=$td_lo
  meas tran up_rise when v(up)=$half rise=1 td=$td_lo
  meas tran up_fall when v(up)=$half fall=1 td=$td_lo
  meas tran dn_rise when v(dn)=$half rise=1 td=$td_lo
  meas tran dn_fall when v(dn)=$half fall=1 td=$td_lo
  meas tran lead_v find v(lead) at=$t_read
  meas tran window_v find v(in_window) at=$t_read

  let offset_ps = (div_at - ref_at)*1e12
  let up_ps = (up_fall - up_rise)*1e12
  let dn_ps = (dn_fall - dn_rise)*1e12
  let net_width_ps = up_ps - dn_ps
  let lead_bit = lead_v gt $half
  let window_bit = window_v gt $half
  echo "offset_ps = $&offset_ps"
  echo "net_width_ps = $&net_width_ps"
  echo "lead = $&lead_bit"
  echo "in_window = $&window_bit"

  if $error eq 0
    meas tran ipfd avg i(vpfd) from=$td_lo to=$t_end
    meas tran isq avg i(vsq) from=$td_lo to=$t_end
    let reset_pulse_ps = up_ps
    if dn_ps lt up_ps
      let reset_pulse_ps = dn_ps
    end
    let supply_ma = -ipfd*1e3
    let squarer_ma = -isq*1e3
    echo "reset_pulse_ps = $&reset_pulse_ps"
    echo "supply_ma = $&supply_ma"
    echo "squarer_ma = $&squarer_ma"
  end
end

set found_points = 0

* ------------------------------------------------------------------------------
* Lead decision point
* ------------------------------------------------------------------------------

* The bracket is halved down to 20 ps about the lock point and to 120 ps at
* the window edges. The decision's bracket spans the 150 ps that it may lie
* from the pump's zero near -770 ps, and the window edges follow the trim
* code as the decision does. Each side keeps the offset
* measured at its last error, and a side that never moved means the edge is
* outside the bracket, so no figure is printed.
set lo = -0.93e-9
set hi = -0.61e-9
set lo_moved = 0
set hi_moved = 0
repeat 4
  let mid = ( $lo + $hi )/2
  let td = $td_base + mid
  set mid = "$&mid"
  alter @vdiv[pulse] = [ 0 $vh $&td $tedge $tedge $width $per ]
  tran 5p $t_stop 0 10p

  meas tran ref_at when v(clk_ref)=$half rise=1 td=$td_lo
  meas tran div_at when v(clk_div)=$half rise=1 td=$td_edge
  meas tran bit_v find v(lead) at=$t_read
  let offset = (div_at - ref_at)*1e12
  let above = bit_v gt $half
  if above
    set hi = $mid
    set hi_offset = "$&offset"
    set hi_moved = 1
  else
    set lo = $mid
    set lo_offset = "$&offset"
    set lo_moved = 1
  end
end

let found = $lo_moved * $hi_moved
if found
  let lead_decision_ps = ( $lo_offset + $hi_offset )/2
  echo "lead_decision_ps = $&lead_decision_ps"
  set lead_decision_ps = "$&lead_decision_ps"
  let found_points = $found_points + 1
  set found_points = "$&found_points"
else
  echo "error: lead_decision_ps lies outside the bracket -0.93e-9 to -0.61e-9"
end

* ------------------------------------------------------------------------------
* Early window edge
* ------------------------------------------------------------------------------

set lo = -2.9e-9
set hi = -1.94e-9
set lo_moved = 0
set hi_moved = 0
repeat 3
  let mid = ( $lo + $hi )/2
  let td = $td_base + mid
  set mid = "$&mid"
  alter @vdiv[pulse] = [ 0 $vh $&td $tedge $tedge $width $per ]
  tran 5p $t_stop 0 10p

  meas tran ref_at when v(clk_ref)=$half rise=1 td=$td_lo
  meas tran div_at when v(clk_div)=$half rise=1 td=$td_edge
  meas tran bit_v find v(in_window) at=$t_read
  let offset = (div_at - ref_at)*1e12
  let above = bit_v gt $half
  if above
    set hi = $mid
    set hi_offset = "$&offset"
    set hi_moved = 1
  else
    set lo = $mid
    set lo_offset = "$&offset"
    set lo_moved = 1
  end
end

let found = $lo_moved * $hi_moved
if found
  let window_early_ps = ( $lo_offset + $hi_offset )/2
  echo "window_early_ps = $&window_early_ps"
  set window_early_ps = "$&window_early_ps"
  let found_points = $found_points + 1
  set found_points = "$&found_points"
else
  echo "error: window_early_ps lies outside the bracket -2.9e-9 to -1.94e-9"
end

* ------------------------------------------------------------------------------
* Late window edge
* ------------------------------------------------------------------------------

set lo = 0.4e-9
set hi = 1.36e-9
set lo_moved = 0
set hi_moved = 0
repeat 3
  let mid = ( $lo + $hi )/2
  let td = $td_base + mid
  set mid = "$&mid"
  alter @vdiv[pulse] = [ 0 $vh $&td $tedge $tedge $width $per ]
  tran 5p $t_stop 0 10p

  meas tran ref_at when v(clk_ref)=$half rise=1 td=$td_lo
  meas tran div_at when v(clk_div)=$half rise=1 td=$td_edge
  meas tran bit_v find v(in_window) at=$t_read
  let offset = (div_at - ref_at)*1e12
  let above = bit_v lt $half
  if above
    set hi = $mid
    set hi_offset = "$&offset"
    set hi_moved = 1
  else
    set lo = $mid
    set lo_offset = "$&offset"
    set lo_moved = 1
  end
end

let found = $lo_moved * $hi_moved
if found
  let window_late_ps = ( $lo_offset + $hi_offset )/2
  echo "window_late_ps = $&window_late_ps"
  set window_late_ps = "$&window_late_ps"
  let found_points = $found_points + 1
  set found_points = "$&found_points"
else
  echo "error: window_late_ps lies outside the bracket 0.4e-9 to 1.36e-9"
end

* ------------------------------------------------------------------------------
* Window about the decision point
* ------------------------------------------------------------------------------

if $found_points eq 3
  let half_early_ps = $lead_decision_ps - $window_early_ps
  let half_late_ps = $window_late_ps - $lead_decision_ps
  echo "window_half_early_ps = $&half_early_ps"
  echo "window_half_late_ps = $&half_late_ps"
end
.endc

.end
