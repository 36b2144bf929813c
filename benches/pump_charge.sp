pump charge bench, PFD, bias and pump with vcp held, over a sweep of time errors
* ==============================================================================
* pump_charge.sp       net pump charge against PFD time error
* ==============================================================================

.options method=trap trtol=1
.param period   = {1/130e6}
.param step_cap = 20e-12
.csparam vh     = {vdd}
.csparam cap    = {step_cap}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsup  vdd     0 {vdd}
vaux  vdd_aux 0 {vdd}

* ------------------------------------------------------------------------------
* Clocks and controls
* ------------------------------------------------------------------------------

* Both clocks come through equal buffers. The divider delay is set for each
* time error, and the error is read at the PFD pins.
vref  ref_src   0       pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
rref  ref_src   ref_in  50
xrb   clk_ref   ref_in  vdd_aux 0 sg13g2_buf_1
xw1   clk_ref   0       cparasitic c=10f
xlr   ref_logic clk_ref vdd_aux 0 sg13g2_buf_1

vdiv  div_src   0       pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
rdiv  div_src   div_in  50
xdb   clk_div   div_in  vdd_aux 0 sg13g2_buf_1
xw2   clk_div   0       cparasitic c=10f
xld   div_logic clk_div vdd_aux 0 sg13g2_buf_1

ven   en_src    0       pulse(0 {vdd} 1 100p 100p 1 2)
ren   en_src    en_in   50
xeb   enable    en_in   vdd_aux 0 sg13g2_buf_1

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
xcp   up dn enable icp0 icp1 icp2 nbias vcp vdd 0 charge_pump

* vcp is held by a bench source in place of the filter, which also probes
* the pump current (positive when the pump sources)
vhold vcp       0       0.6
xw5   vcp       0       cparasitic c=20f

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

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
let half    = vh/2
let per     = 1/130e6
let tedge   = 100e-12
let width   = per/2 - tedge
let step    = 2
let average = 2
let warm    = 2
let t_start = 40*per

* The step cap is 20 ps, because at 50 ps the PFD's reset edges move by up to
* 37 ps. step_cap = 10e-12 is the convergence check.
set cap = "$&cap"

* The reference edge k sits at 2 ns + k*per + 50 ps at the source, so both
* clocks share one buffer delay and the error at the pins is close to the
* divider's extra delay.
let td_base = 2e-9
let t_enable = t_start - per/2 - 200e-12
let block_period = step*per
let levels = 3
let blocks = 61
let t_end = t_start + levels*blocks*block_period + per

set vh = "$&vh"
set half = "$&half"
set per = "$&per"
set tedge = "$&tedge"
set width = "$&width"
set td_base = "$&td_base"
set t_start = "$&t_start"
set t_enable = "$&t_enable"
set block_period = "$&block_period"
set t_end = "$&t_end"
set step = "$&step"
set average = "$&average"
set warm = "$&warm"

* The bias settles over the first 40 cycles with enable low. Each vcp level
* then starts with warm blocks at the first error, read as settle lines. The
* errors step by 25 ps from -925 to +150 ps, where the full-current zeros
* (near -750 ps) and the training zeros (-300 ps at slow and 0.85 V) lie. Each
* error holds for two cycles, and the second is read. The first already runs
* at the new error, so its difference from the second (drift) shows how far
* the pump had settled.
foreach code 4 0
  reset
  save v(clk_ref) v(clk_div) v(up) v(dn) i(vhold) v(xcp.steer)
  alter @ven[pulse] = [ 0 $vh $t_enable 100p 100p 1 2 ]
  alter @vc2[dc] = $vh
  if $code eq 0
    alter @vc2[dc] = 0
  end
  alter @vhold[dc] = 0.35
  alter @vdiv[pulse] = [ 0 $vh $td_base $tedge $tedge $width $per ]
  set block = 0
  set first = 1
  foreach level 0.35 0.6 0.85
    set count = 0
    foreach error -1500e-12 -1500e-12 -1500e-12 -1400e-12 -1300e-12 -1200e-12 -1100e-12 -1000e-12 -925e-12 -900e-12 -875e-12 -850e-12 -825e-12 -800e-12 -775e-12 -750e-12 -725e-12 -700e-12 -675e-12 -650e-12 -625e-12 -600e-12 -575e-12 -550e-12 -525e-12 -500e-12 -475e-12 -450e-12 -425e-12 -400e-12 -375e-12 -350e-12 -325e-12 -300e-12 -275e-12 -250e-12 -225e-12 -200e-12 -175e-12 -150e-12 -125e-12 -100e-12 -75e-12 -50e-12 -25e-12 0 25e-12 50e-12 75e-12 100e-12 125e-12 150e-12 250e-12 350e-12 450e-12 550e-12 650e-12 750e-12 850e-12 950e-12 1000e-12
      let td = $td_base + $error
      let t_next = $t_start + $block*$block_period
      let t_from = $t_start + $block*$block_period + ($step - $average - 0.5)*$per + $td_base
      let t_second = t_from + $per
      let t_stop = t_from + $average*$per
      set t_next = "$&t_next"
      set t_from = "$&t_from"
      set t_second = "$&t_second"
      set t_stop = "$&t_stop"
      set t_block = "$&t_stop"

      * The run stops 2 ns before the block's first reference edge, where
      * both clocks are low for every delay, and resumes with the new one.
      * Each read cycle runs from half a period before its reference edge.
      stop when time > $t_next
      if $first eq 1
        tran 10p $t_end 0 $cap
        set first = 0
      else
        resume
      end
      delete all
      alter @vdiv[pulse] = [ 0 $vh $&td $tedge $tedge $width $per ]
      alter @vhold[dc] = $level

      stop when time > $t_block
      resume
      delete all

      meas tran ref_at when v(clk_ref)=$half rise=1 td=$t_from
      meas tran div_at when v(clk_div)=$half rise=1 td=$t_from
      meas tran up_rise when v(up)=$half rise=1 td=$t_from
      meas tran up_fall when v(up)=$half fall=1 td=$t_from
      meas tran dn_rise when v(dn)=$half rise=1 td=$t_from
      meas tran dn_fall when v(dn)=$half fall=1 td=$t_from
      meas tran q_first integ i(vhold) from=$t_from to=$t_second
      meas tran q_last integ i(vhold) from=$t_second to=$t_stop
      meas tran steer_avg avg v(xcp.steer) from=$t_from to=$t_stop

      * i(vhold) is the current into the source, so the pump sources when it is positive
      let error_ps = (div_at - ref_at)*1e12
      let charge_fc = q_last*1e15
      let up_ps = (up_fall - up_rise)*1e12
      let dn_ps = (dn_fall - dn_rise)*1e12
      let steer_mv = (steer_avg - $level)*1e3
      let drift_fc = (q_last - q_first)*1e15
      let level_mv = $level*1e3
      set kind = point
      if $count lt $warm
        set kind = settle
      end
      echo "$kind $code $&level_mv $&error_ps $&charge_fc $&up_ps $&dn_ps $&steer_mv $&drift_fc"

      let block_next = $block + 1
      set block = "$&block_next"
      let count_next = $count + 1
      set count = "$&count_next"
    end
  end
  rusage time
end
.endc

.end
