pump charge bench, squarer, PFD, bias, pump and filter over a sweep of time errors
* ==============================================================================
* pump_charge.sp       net pump charge against PFD time error
* ==============================================================================

.options method=trap
.csparam vh = {vdd}
.param period = {1/130e6}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsup  vdd     0 {vdd}
vaux  vdd_aux 0 {vdd}

* ------------------------------------------------------------------------------
* Reference and squarer
* ------------------------------------------------------------------------------

vref  ref_src   0       dc 0 sin(0 0.3 130meg 0 0 0)
rref  ref_src   ref_in  50
xsq   ref_in    clk_ref vdd 0 ref_squarer
xw1   clk_ref   0       cparasitic c=10f
xlr   ref_logic clk_ref vdd_aux 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Divider clock and controls
* ------------------------------------------------------------------------------

* The delay is set for each time error once the squarer delay is known.
vdiv  div_src   0       pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
rdiv  div_src   div_in  50
xdb   clk_div   div_in  vdd_aux 0 sg13g2_buf_1
xw2   clk_div   0       cparasitic c=10f
xld   div_logic clk_div vdd_aux 0 sg13g2_buf_1

ven   en_src    0       pulse(0 {vdd} 1 100p 100p 1 2)
ren   en_src    en_in   50
xeb   enable    en_in   vdd_aux 0 sg13g2_buf_1

vpre  pre_src   0       pulse(0 {vdd} 1 100p 100p 1 2)
rpre  pre_src   pre_in  50
xpb   preset    pre_in  vdd_aux 0 sg13g2_buf_1

* icp code 4 is icp2 alone, code 0 the training eighth
vc0   c0_src    0       0
vc1   c1_src    0       0
vc2   c2_src    0       {vdd}
rc0   c0_src    c0_in   50
rc1   c1_src    c1_in   50
rc2   c2_src    c2_in   50
xbc0  icp0      c0_in   vdd_aux 0 sg13g2_buf_1
xbc1  icp1      c1_in   vdd_aux 0 sg13g2_buf_1
xbc2  icp2      c2_in   vdd_aux 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xpfd  clk_ref clk_div enable up dn vdd 0 pfd
xbias nbias vdd 0 cp_bias
vprobe vcp_pump vcp 0
xcp   up dn enable icp0 icp1 icp2 nbias vcp_pump vdd 0 charge_pump
xlf   vcp vtune preset vdd 0 loop_filter
.ic v(vtune)={vdd/2} v(vcp)={vdd/2} v(xlf.zero)={vdd/2}

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* The window detector is left out for run time; its input gates stay as the
* load on the PFD's inputs and outputs.
xwr   win_ref   clk_ref vdd 0 sg13g2_buf_1
xwd   win_div   clk_div vdd 0 sg13g2_buf_1
xwe   win_en    enable  vdd 0 sg13g2_buf_1
xwu1  win_up    up      vdd 0 sg13g2_dlygate4sd3_1
xwu2  win_lead  up      vdd 0 sg13g2_buf_1          ; lead flop D input
xwn1  win_dn    dn      vdd 0 sg13g2_buf_1
xwn2  win_dnd   dn      vdd 0 sg13g2_dlygate4sd3_1
xw3   up        0       cparasitic c=10f
xw4   dn        0       cparasitic c=10f

xvar  vtune     0       cap_cmim w=11.5u l=11.5u     ; varactor, 0.2 pF

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
let half          = vh/2
let per           = 1/130e6
let tedge         = 100e-12
let width         = per/2 - tedge
let step          = 10
let preset_cycles = 7
let average       = 2
let warm          = 3
let blocks        = 22

* The step limit is 20 ps: at 50 ps the PFD's reset edges move by up to 37 ps.

* Squarer and buffer delays, pump disabled. A td inside an edge makes meas
* report a wrong crossing, so the reference edge is counted from the start.
tran 10p 100n 0 20p
meas tran t_cmp when v(clk_ref)=half rise=11
meas tran t_src when v(div_src)=half rise=1 td=85n
meas tran t_pin when v(clk_div)=half rise=1 td=85n
let buffer_delay = t_pin - t_src
let td_base = t_cmp - buffer_delay - tedge/2
while td_base gt 2e-9 + per
  let td_base = td_base - per
end

* enable and first preset half a cycle before reference edge zero
let t_zero = t_cmp - 8*per
let t_enable = t_zero - per/2 - 200e-12
let t_preset = t_enable + 100e-12
let preset_width = preset_cycles*per - tedge
let block_period = step*per
let t_end = t_zero + blocks*step*per - per/2 + 100e-12

* control vectors do not survive a new plot, so carry them as variables
set half = "$&half"
set vh = "$&vh"
set per = "$&per"
set tedge = "$&tedge"
set width = "$&width"
set td_base = "$&td_base"
set t_zero = "$&t_zero"
set t_enable = "$&t_enable"
set t_preset = "$&t_preset"
set preset_width = "$&preset_width"
set block_period = "$&block_period"
set t_end = "$&t_end"
set step = "$&step"
set average = "$&average"
set warm = "$&warm"

* Each error holds for a block of cycles, of which the last are read, and the
* first blocks hold the first error until the bias has settled. The filter is
* preset to vdd/2 at the start of every block, so that charge from earlier
* blocks does not move the lock point.
foreach code 4 0
  reset
  save v(clk_ref) v(clk_div) v(up) v(dn) i(vprobe) v(vcp) v(xcp.steer)
  alter @ven[pulse] = [ 0 $vh $t_enable 100p 100p 1 2 ]
  alter @vpre[pulse] = [ 0 $vh $t_preset 100p 100p $preset_width $block_period ]
  if $code eq 0
    alter @vc2[dc] = 0
  end
  set block = 0
  foreach error -1.5e-9 -1.5e-9 -1.5e-9 -1.5e-9 -1.2e-9 -900e-12 -600e-12 -500e-12 -400e-12 -300e-12 -200e-12 -100e-12 0 100e-12 200e-12 300e-12 400e-12 500e-12 600e-12 900e-12 1.2e-9 1.5e-9
    let td = $td_base + $error
    alter @vdiv[pulse] = [ 0 $vh $&td $tedge $tedge $width $per ]
    let t_next = $t_zero + ($block + 1)*$step*$per - 2e-9
    let t_read = $t_zero + (($block + 1)*$step - $average)*$per - $per/2
    let t_second = t_read + $per
    let t_last = t_read + ($average - 1)*$per
    let t_stop = t_read + $average*$per
    set t_next = "$&t_next"
    set t_read = "$&t_read"
    set t_second = "$&t_second"
    set t_last = "$&t_last"
    set t_stop = "$&t_stop"

    * The run stops 2 ns before the next block's first reference edge, where
    * the divider clock is low for both delays, and resumes with the new one.
    stop when time > $t_next
    if $block eq 0
      tran 10p $t_end 0 20p
    else
      resume
    end
    delete all

    * last cycles of the block
    meas tran ref_at when v(clk_ref)=$half rise=1 td=$t_read
    meas tran div_at when v(clk_div)=$half rise=1 td=$t_read
    meas tran up_rise when v(up)=$half rise=1 td=$t_read
    meas tran up_fall when v(up)=$half fall=1 td=$t_read
    meas tran dn_rise when v(dn)=$half rise=1 td=$t_read
    meas tran dn_fall when v(dn)=$half fall=1 td=$t_read
    meas tran q_all integ i(vprobe) from=$t_read to=$t_stop
    meas tran q_first integ i(vprobe) from=$t_read to=$t_second
    meas tran q_last integ i(vprobe) from=$t_last to=$t_stop
    meas tran vcp_avg avg v(vcp) from=$t_read to=$t_stop
    meas tran steer_avg avg v(xcp.steer) from=$t_read to=$t_stop

    let error_ps = (div_at - ref_at)*1e12
    let charge_fc = q_all/$average*1e15
    let up_ps = (up_fall - up_rise)*1e12
    let dn_ps = (dn_fall - dn_rise)*1e12
    let vcp_mv = vcp_avg*1e3
    let steer_mv = steer_avg*1e3
    let drift_fc = (q_last - q_first)*1e15
    set kind = point
    if $block lt $warm
      set kind = settle
    end
    echo "$kind $code $&error_ps $&charge_fc $&up_ps $&dn_ps $&vcp_mv $&steer_mv $&drift_fc"

    let block_next = $block + 1
    set block = "$&block_next"
  end
  rusage time
end
.endc

.end
