* model_pump: pump charge per reference cycle over a schedule of time errors

* ==============================================================================
* model_pump.sp        net pump charge against PFD time error
* ==============================================================================

* The including deck sets the icp levels and vcp at the start, the warm-up and
* block lengths, the squarer's starting bias, and each block's time error, icp
* code and vcp (error0, code0, vcp0, error1, ...) as .csparam values in run
* order. A code change moves the bias of the pump's cascode, which then settles
* over many cycles. vcp is held by the probe, so no filter charge carries from
* one block to the next, and a vcp step is followed by a block that is not read.

.csparam vh            = {vdd}
.csparam warm_edges    = {warm_edges}
.csparam block_cycles  = {block_cycles}
.csparam blocks        = {blocks}
.param   period        = {1/130e6}

* KLU solves the transient's matrix about 8% faster; this deck runs no .noise.
.options klu trtol=1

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

* The squarer's coupling node is preset, so its delay holds from the first edge.
.ic v(xsq.bias_in)={squarer_bias}

* ------------------------------------------------------------------------------
* Divider clock and controls
* ------------------------------------------------------------------------------
* The divider delay is set for each block once the squarer delay is known.
vdiv  div_src   0       pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
rdiv  div_src   div_in  50
xdb   clk_div   div_in  vdd_aux 0 sg13g2_buf_1
xw2   clk_div   0       cparasitic c=10f
xld   div_logic clk_div vdd_aux 0 sg13g2_buf_1

ven   en_src    0       pulse(0 {vdd} 1 100p 100p 1 2)
ren   en_src    en_in   50
xeb   enable    en_in   vdd_aux 0 sg13g2_buf_1

vc0   c0_src    0       {icp0}
vc1   c1_src    0       {icp1}
vc2   c2_src    0       {icp2}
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
* The probe holds vcp where a locked loop would leave it.
vprobe vcp_pump 0 {vcp_start}
xcp   up dn enable icp0 icp1 icp2 nbias vcp_pump vdd 0 charge_pump

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Kit cells stand in for the window detector's input gates.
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
* Schedule
* ------------------------------------------------------------------------------
.control
let half  = vh/2
let per   = 1/130e6
let tedge = 100e-12
let width = per/2 - tedge

* The pump stays disabled while the squarer's first edges are timed. The run then
* stops 2 ns before each later block's first reference edge, where the divider
* clock is low for both delays, and resumes with the block's delay.
let t_warm = (warm_edges + 1)*per
let t_end = (warm_edges + 4 + blocks*block_cycles)*per
set half = "$&half"
set vh = "$&vh"
set per = "$&per"
set tedge = "$&tedge"
set width = "$&width"

save v(clk_ref) v(clk_div) i(vprobe) v(up) v(dn) v(xsq.amp_out) v(xsq.trig_out) v(xpfd.ref_buf) v(div_src) v(ref_in)
stop when time > $&t_warm
tran 10p $&t_end 0 20p
meas tran t_cmp when v(clk_ref)=$half rise=$&warm_edges
meas tran t_src when v(div_src)=$half rise=1 td=2n
meas tran t_pin when v(clk_div)=$half rise=1 td=2n
let td_base = t_cmp - (t_pin - t_src) - tedge/2
while td_base gt 2e-9 + per
  let td_base = td_base - per
end
let t_zero = t_cmp + 3*per
echo "schedule $&t_zero"
set td_base = "$&td_base"
set t_zero = "$&t_zero"
delete all

let t_enable = $t_zero - per/2 - 200e-12
alter @ven[pulse] = [ 0 $vh $&t_enable 100p 100p 1 2 ]
let block = 0
while block < blocks
  let td = $td_base + error$&block
  let code = code$&block
  let vcp = vcp$&block
  alter vprobe dc = $&vcp
  let bit = 0
  while bit < 3
    let level = vh * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  alter @vdiv[pulse] = [ 0 $vh $&td $tedge $tedge $width $per ]
  let next = block + 1
  if next < blocks
    let t_next = $t_zero + next*block_cycles*$per - 2e-9
    stop when time > $&t_next
  end
  resume
  delete all
  let block = block + 1
end
wrdata pump.txt v(clk_ref) v(clk_div) i(vprobe) v(up) v(dn) v(xsq.amp_out) v(xsq.trig_out) v(xpfd.ref_buf) v(ref_in)
rusage time
.endc
