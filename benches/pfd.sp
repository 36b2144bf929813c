PFD bench, squarer and PFD over a sweep of phase errors
* ==============================================================================
* pfd.sp               PFD net width, reset pulse, lead and window
* ==============================================================================

.options method=trap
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
* Device under test and loads
* ------------------------------------------------------------------------------

xpfd  clk_ref clk_div enable up dn vdd_pfd 0 pfd
xwin  clk_ref clk_div up dn enable lead in_window vdd_pfd 0 pfd_window
xw3   up 0 cparasitic c=10f
xw4   dn 0 cparasitic c=10f
xlu   up_load   up        vdd_aux 0 sg13g2_buf_1
xld   dn_load   dn        vdd_aux 0 sg13g2_buf_1
xll   lead_load lead      vdd_aux 0 sg13g2_buf_1
xlw   win_load  in_window vdd_aux 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
let half = vh/2
let per = 1/130e6
let tedge = 100e-12
let width = per/2 - tedge

* squarer and buffer delays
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
set half = "$&half"
set vh = "$&vh"
set per = "$&per"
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

* The bracket is halved down to 20 ps about the lock point and to 60 ps
* (late) or 120 ps (early) at the window edges, which move by a quarter of
* their distance from zero over the corners. Each side keeps the offset
* measured at its last error, and a side that never moved means the edge is
* outside the bracket, so no figure is printed.
set lo = -1.089e-9
set hi = -0.449e-9
set lo_moved = 0
set hi_moved = 0
repeat 5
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
  echo "error: lead_decision_ps lies outside the bracket -1.089e-9 to -0.449e-9"
end

* ------------------------------------------------------------------------------
* Early window edge
* ------------------------------------------------------------------------------

set lo = -3.3e-9
set hi = -1.38e-9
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
  echo "error: window_early_ps lies outside the bracket -3.3e-9 to -1.38e-9"
end

* ------------------------------------------------------------------------------
* Late window edge
* ------------------------------------------------------------------------------

set lo = 0.25e-9
set hi = 1.21e-9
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
  echo "error: window_late_ps lies outside the bracket 0.25e-9 to 1.21e-9"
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
