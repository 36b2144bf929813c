pump code-change bench, PFD, bias and pump in lock with vcp held
* ==============================================================================
* pump_code.sp         charge into vcp after a pump code change in lock
* ==============================================================================

.options method=trap trtol=1
.param period   = {1/130e6}
.param offset   = -770p
.param level    = 0.6
.param step_cap = 100p
.csparam vh     = {vdd}
.csparam cap    = {step_cap}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsup  vdd     0 {vdd} pwl(0 {vdd} 1 {vdd})
vaux  vdd_aux 0 {vdd}

* ------------------------------------------------------------------------------
* Clocks and controls
* ------------------------------------------------------------------------------

* The divider clock leads by the lock offset, a tenth of the reference period.
vref  ref_src   0       pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
rref  ref_src   ref_in  50
xrb   clk_ref   ref_in  vdd_aux 0 sg13g2_buf_1
xw1   clk_ref   0       cparasitic c=10f

vdiv  div_src   0       pulse(0 {vdd} {2n+offset} 100p 100p {period/2-100p} {period})
rdiv  div_src   div_in  50
xdb   clk_div   div_in  vdd_aux 0 sg13g2_buf_1
xw2   clk_div   0       cparasitic c=10f

ven   en_src    0       {vdd}
ren   en_src    en_in   50
xeb   enable    en_in   vdd_aux 0 sg13g2_buf_1

* icp2 alone is code 4. It rises after 40 cycles and falls 260 cycles
* (2 us) later, each time half a period after a reference edge.
vc0   c0_src    0       0
vc1   c1_src    0       0
vc2   c2_src    0       pwl(0 0 {2n+40.5*period} 0 {2n+40.5*period+100p} {vdd} {2n+300.5*period} {vdd} {2n+300.5*period+100p} 0)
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
xcp   up dn enable icp0 icp1 icp2 nbias vcp steer vdd 0 charge_pump

* vcp is held in place of the filter and probes the pump current, positive
* when the pump sources
vhold vcp       0       {level}
xw5   vcp       0       cparasitic c=20f

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

xwr   win_ref   clk_ref vdd 0 sg13g2_buf_1
xwd   win_div   clk_div vdd 0 sg13g2_buf_1
xwe   win_en    enable  vdd 0 sg13g2_buf_1
xwu1  win_up    up      vdd 0 sg13g2_dlygate4sd3_1
xwu2  win_lead  up      vdd 0 sg13g2_buf_1
xwn1  win_dn    dn      vdd 0 sg13g2_buf_1
xwn2  win_dnd   dn      vdd 0 sg13g2_dlygate4sd3_1
xw3   up        0       cparasitic c=10f
xw4   dn        0       cparasitic c=10f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
let per    = 1/130e6
let t_up   = 2e-9 + 40.5*per
let t_down = 2e-9 + 300.5*per
let t_end  = 2e-9 + 560.5*per
let window = 260*per
tran 10p $&t_end 0 $&cap

* settled charge a cycle, ten cycles before each change
let q0_from = t_up - 10*per
let q4_from = t_down - 10*per
let up_end  = t_up + window
let dn_end  = t_down + window
meas tran q0_ten integ i(vhold) from=$&q0_from to=$&t_up
meas tran q4_ten integ i(vhold) from=$&q4_from to=$&t_down
meas tran q_up   integ i(vhold) from=$&t_up    to=$&up_end
meas tran q_down integ i(vhold) from=$&t_down  to=$&dn_end

* i(vhold) is the current into the source, so charge into vcp is its integral
let up_fc   = (q_up - 26*q4_ten)*1e15
let down_fc = (q_down - 26*q0_ten)*1e15
let q0_fc   = q0_ten*1e14
let q4_fc   = q4_ten*1e14
let code_change_fc = abs(up_fc)
if abs(down_fc) gt code_change_fc
  let code_change_fc = abs(down_fc)
end

echo "code_change up_fc $&up_fc down_fc $&down_fc"
echo "settled q0_fc $&q0_fc q4_fc $&q4_fc"
echo "code_change_fc = $&code_change_fc"
rusage time

* bias after a supply ramp, enable low and the clocks stopped, against the
* 2 us BIAS state
reset
alter @vsup[pwl] = [ 0 0 100e-9 $&vh ]
alter @ven[dc] = 0
alter @vref[pulse] = [ 0 0 1 100e-12 100e-12 1 2 ]
alter @vdiv[pulse] = [ 0 0 1 100e-12 100e-12 1 2 ]
tran 1n 3u 0 10n
let t_bias = 0
foreach node nbias xcp.pgate xcp.vcas xcp.pcas
  let trace = v($node)
  let last  = trace[length(trace)-1]
  let late  = vecmax(time * (abs(trace - last) gt 1e-3))
  if late > t_bias
    let t_bias = late
  end
end
let bias_settle_ns = (t_bias - 100e-9)*1e9
echo "bias_settle_ns = $&bias_settle_ns"
rusage time
.endc

.end
