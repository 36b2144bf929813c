Reference-stop bench, squarer, PFD, pump and filter with the reference stopped
* ==============================================================================
* ref_stop.sp          vtune hold-over after the reference stops
* ==============================================================================

.options method=trap trtol=1
.param period   = {1/130e6}
.param lead     = 10
.param hold     = 10u
.param fine     = 100p
.param coarse   = 20n
.param settle   = 10n
.param start    = 0.6

* Kvco benched by the loop bench at typ, band 8, 0.6 V. The hold-over error
* is read against this one value at every corner.
.param kvco     = 105.4e6

.csparam vh       = {vdd}
.csparam per      = {period}
.csparam cycles   = {lead}
.csparam t_hold   = {hold}
.csparam t_fine   = {fine}
.csparam t_coarse = {coarse}
.csparam t_settle = {settle}
.csparam v_start  = {start}
.csparam gain     = {kvco}

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vsup    vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Reference and squarer
* ------------------------------------------------------------------------------

* vcut is zero up to its delay and then holds the sum at the peak or the
* trough reached at that instant. Its offset and phase are set for each case.
vref    ref_a   0     sin(0.6 0.3 130meg 0 0 0)
vcut    ref_src ref_a sin(0 0.3 130meg 1 0 0)
rref    ref_src ref_in 50

xsq     ref_in clk_ref vdd 0 ref_squarer

* ------------------------------------------------------------------------------
* Divider clock
* ------------------------------------------------------------------------------

* The delay is overwritten once the squarer and buffer delays are known.
vdiv    div_src 0 pulse(0 {vdd} 2n 50p 50p {period/2-50p} {period})
xdivbuf clk_div div_src vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Preset and cut
* ------------------------------------------------------------------------------

* venable stands in for the RTL reference-loss detector and drops pump_enable
* at its latest cut. The detector's timing is tested in the logic bench.
* enable also stays low over the first cycles, while the squarer's self-bias
* settles, so that its early edges put no charge on the filter.
vpreset preset_src 0 0
xpreset preset preset_src vdd 0 sg13g2_buf_1
venable enable_src 0 pulse(0 {vdd} 1 50p 50p 1 2)
xenable enable enable_src vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* PFD, pump and filter
* ------------------------------------------------------------------------------

vone_src  one_src  0 {vdd}
xone      one  one_src  vdd 0 sg13g2_buf_1
vzero_src zero_src 0 0
xzero     zero zero_src vdd 0 sg13g2_buf_1

xpfd    clk_ref clk_div enable up dn vdd 0 pfd
xbias   nbias vdd 0 cp_bias

* pump current into the filter, positive when it sources
vprobe  vcp_pump vcp 0

* full current, code 4
xcp     up dn enable zero zero one nbias vcp_pump vdd 0 charge_pump
xlf     vcp vtune preset vdd 0 loop_filter

* oscillator's loop varactor, as in the loop bench's oscillator model
cvar    vtune 0 0.2p

* filter state, the start level or carried over from a fine run
.param vcp_start   = {start}
.param zero_start  = {start}
.param vtune_start = {start}
.ic v(vcp)={vcp_start} v(xlf.zero)={zero_start} v(vtune)={vtune_start}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
let half = vh/2
let tedge = 50e-12
let width = per/2 - tedge

* ------------------------------------------------------------------------------
* Alignment
* ------------------------------------------------------------------------------

* squarer and buffer delays, once the squarer's self-bias has settled
let t_align = cycles*per
set t_align = "$&t_align"
set t_fine = "$&t_fine"
tran 10p $t_align 0 $t_fine
let td_ref = (cycles - 1)*per
meas tran t_ref when v(clk_ref)=half rise=1 td=$&td_ref
meas tran t_src when v(div_src)=half rise=1 td=$&td_ref
meas tran t_pin when v(clk_div)=half rise=1 td=$&td_ref
let squarer_delay = t_ref - td_ref
let buffer_delay = t_pin - t_src
let squarer_delay_ps = squarer_delay*1e12
let buffer_delay_ps = buffer_delay*1e12
echo "detail squarer_delay_ps $&squarer_delay_ps"
echo "detail buffer_delay_ps $&buffer_delay_ps"

* clk_div on clk_ref at the PFD pins
let td_div = squarer_delay - buffer_delay - tedge/2
if td_div lt 0
  let td_div = td_div + per
end

* pump on at a clk_div fall, five edges before the last reference edge
let t_on = td_div + (cycles - 4.5)*per

* last reference edge, the cut two clk_div edges later, and the stops
let t_last = cycles*per + squarer_delay
let t_cut = t_last + 2*per
let t_cut_src = t_cut - buffer_delay - tedge/2
let on_width = t_cut_src - t_on - tedge
let t_high = (cycles + 0.25)*per
let t_low = (cycles + 0.75)*per
let t_end = t_cut + t_hold
let t_restart = t_cut + t_settle
let t_overlap = t_restart + t_settle
let t_tail = t_end - t_restart
let t_before = t_cut - per/2
let t_uncut = t_end - t_before
let td_pair = t_last - per/2
let td_dn = t_last + per/2

* control vectors do not survive a new plot, so carry them as variables
set vh = "$&vh"
set half = "$&half"
set per = "$&per"
set tedge = "$&tedge"
set width = "$&width"
set td_div = "$&td_div"
set t_on = "$&t_on"
set on_width = "$&on_width"
set t_last = "$&t_last"
set t_cut = "$&t_cut"
set t_high = "$&t_high"
set t_low = "$&t_low"
set t_restart = "$&t_restart"
set t_overlap = "$&t_overlap"
set t_tail = "$&t_tail"
set t_before = "$&t_before"
set t_uncut = "$&t_uncut"
set t_settle = "$&t_settle"
set td_pair = "$&td_pair"
set td_dn = "$&td_dn"
set t_coarse = "$&t_coarse"
set gain = "$&gain"
set v_start = "$&v_start"

set worst_step = 0
set worst_drift = 0
set worst_change = 0
set worst_peak = 0

* ------------------------------------------------------------------------------
* Reference stopped high and low, with the cut
* ------------------------------------------------------------------------------

* Each case is a fine run through the stop, the cut and the next 20 ns, then
* a coarse run over the rest of the hold-over. The coarse run restarts from
* the fine run's filter state 10 ns after the cut, with the reference held,
* enable low and the PFD clear, and is checked against the fine run over
* their common last 10 ns.
foreach run 1 2
  set label = high
  set stop = $t_high
  set level = 0.3
  set phase = 270
  if $run eq 2
    set label = low
    set stop = $t_low
    set level = -0.3
    set phase = 90
  end

  * fine run
  alterparam vcp_start = $v_start
  alterparam zero_start = $v_start
  alterparam vtune_start = $v_start
  reset
  alter @vdiv[pulse] = [ 0 $vh $td_div $tedge $tedge $width $per ]
  alter @vcut[sin] = [ $level 0.3 130e6 $stop 0 $phase ]
  alter @venable[pulse] = [ 0 $vh $t_on $tedge $tedge $on_width 1 ]
  tran 10p $t_overlap 0 $t_fine

  meas tran ref_edge when v(clk_ref)=$half rise=last
  meas tran div_edge when v(clk_div)=$half rise=1 td=$td_pair
  meas tran dn_set when v(dn)=$half rise=1 td=$td_dn
  meas tran dn_clear when v(dn)=$half fall=1 td=$&dn_set
  meas tran lead_charge integ i(vprobe) from=$t_on to=$stop
  let time_error_ps = (div_edge - ref_edge)*1e12
  let last_edge_ps = (ref_edge - $t_last)*1e12
  let dn_ns = (dn_clear - dn_set)*1e9
  let lead_charge_fc = lead_charge*1e15
  echo "detail $label time_error_ps $&time_error_ps"
  echo "detail $label last_edge_error_ps $&last_edge_ps"
  echo "detail $label dn_stuck_ns $&dn_ns"
  echo "detail $label charge_before_stop_fc $&lead_charge_fc"

  meas tran v_stop find v(vtune) at=$stop
  meas tran v_cut find v(vtune) at=$t_cut
  meas tran fine_max max v(vtune) from=$stop to=$t_restart
  meas tran fine_min min v(vtune) from=$stop to=$t_restart
  meas tran vcp_end find v(vcp) at=$t_restart
  meas tran zero_end find v(xlf.zero) at=$t_restart
  meas tran vtune_end find v(vtune) at=$t_restart
  meas tran fine_check find v(vtune) at=$t_overlap
  meas tran vcp_before find v(vcp) at=$t_before
  meas tran zero_before find v(xlf.zero) at=$t_before
  meas tran vtune_before find v(vtune) at=$t_before
  set v_stop = "$&v_stop"
  set v_cut = "$&v_cut"
  set fine_max = "$&fine_max"
  set fine_min = "$&fine_min"
  set fine_check = "$&fine_check"
  set vcp_before = "$&vcp_before"
  set zero_before = "$&zero_before"
  set vtune_before = "$&vtune_before"

  * coarse run
  alterparam vcp_start = $&vcp_end
  alterparam zero_start = $&zero_end
  alterparam vtune_start = $&vtune_end
  reset
  alter @vref[sin] = [ 0.6 0 130e6 0 0 0 ]
  alter @vcut[sin] = [ $level 0 130e6 0 0 0 ]
  alter @vdiv[pulse] = [ 0 $vh 0 $tedge $tedge $width $per 1 ]
  tran 1n $t_tail 0 $t_coarse

  meas tran coarse_check find v(vtune) at=$t_settle
  meas tran v_end find v(vtune) at=$t_tail
  meas tran coarse_max max v(vtune)
  meas tran coarse_min min v(vtune)

  let restart_error_uv = (coarse_check - $fine_check)*1e6
  let step_mv = ($v_cut - $v_stop)*1e3
  let drift_mv = (v_end - $v_cut)*1e3
  let change_mv = (v_end - $v_start)*1e3
  let rise_mv = (max(coarse_max, $fine_max) - $v_stop)*1e3
  let fall_mv = ($v_stop - min(coarse_min, $fine_min))*1e3
  let peak_mv = max(rise_mv, fall_mv)
  echo "detail $label restart_error_uv $&restart_error_uv"
  echo "detail $label vtune_step_mv $&step_mv"
  echo "detail $label vtune_drift_mv $&drift_mv"
  echo "detail $label vtune_change_mv $&change_mv"
  echo "detail $label vtune_peak_mv $&peak_mv"

  if abs(change_mv) gt abs($worst_change)
    set worst_step = "$&step_mv"
    set worst_drift = "$&drift_mv"
    set worst_change = "$&change_mv"
  end
  if peak_mv gt $worst_peak
    set worst_peak = "$&peak_mv"
  end
end

* ------------------------------------------------------------------------------
* Worst of the two stops
* ------------------------------------------------------------------------------

* The change is read 10 us after the cut against the filter's start level,
* the same on every node, rather than against vtune at the stop, which
* carries the last cycles' charge on C1 before it has spread into C2. The
* peak is the dip while the stuck dn charge spreads from C1 into C2, which
* lasts about 100 ns.
let holdover = abs($worst_change)*1e-3*$gain/1e6
let peak_error = $worst_peak*1e-3*$gain/1e6
echo "vtune_step_mv = $worst_step"
echo "vtune_drift_mv = $worst_drift"
echo "vtune_change_mv = $worst_change"
echo "holdover_mhz = $&holdover"
echo "vtune_peak_mv = $worst_peak"
echo "peak_error_mhz = $&peak_error"

* ------------------------------------------------------------------------------
* Reference stopped low, no cut
* ------------------------------------------------------------------------------

* Up to the cut this case is the low run, so its coarse run starts from that
* run's state half a cycle before the cut, with dn stuck and enable high.
* The clk_div edge at its start sets dn again.
alterparam vcp_start = $vcp_before
alterparam zero_start = $zero_before
alterparam vtune_start = $vtune_before
reset
alter @vref[sin] = [ 0.6 0 130e6 0 0 0 ]
alter @vcut[sin] = [ -0.3 0 130e6 0 0 0 ]
alter @vdiv[pulse] = [ 0 $vh 0 $tedge $tedge $width $per 1 ]
alter @venable[pulse] = [ $vh $vh 0 $tedge $tedge 1 2 ]
tran 1n $t_uncut 0 $t_coarse

meas tran up_max max v(up) from=1n to=$t_uncut
meas tran dn_min min v(dn) from=1n to=$t_uncut
meas tran uncut_end find v(vtune) at=$t_uncut
echo "detail uncut hold_up_max_v $&up_max"
echo "detail uncut hold_dn_min_v $&dn_min"

let step_mv = ($v_cut - $v_stop)*1e3
let drift_mv = (uncut_end - $v_cut)*1e3
let change_mv = (uncut_end - $v_start)*1e3
let holdover = abs(change_mv)*1e-3*$gain/1e6
echo "vtune_step_uncut_mv = $&step_mv"
echo "vtune_drift_uncut_mv = $&drift_mv"
echo "vtune_change_uncut_mv = $&change_mv"
echo "holdover_uncut_mhz = $&holdover"
rusage time
.endc

.end
