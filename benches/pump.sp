pump bench: cp_bias, charge_pump and a copy of R2
* ==============================================================================
* pump.sp              pump current, matching and Icp*R2
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsup   vdd    0  {vdd}
vdrv   vlogic 0  {vdd}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xbias  nbias vdd 0 cp_bias
xpump  up dn enable icp0 icp1 icp2 nbias vcp steer vdd 0 charge_pump

* vcp held by a bench source behind 10 ohm
vhold  hold   0  pwl(0 0.3 800n 0.3 805n 0.6 1200n 0.6 1205n 0.9 1600n 0.9 1605n 0.6
+                   2700n 0.6 2705n 0.35 2950n 0.35 2955n 0.6 3250n 0.6 3255n 0.85 3550n 0.85 3555n 0.9)
rhold  hold   vcp 10

* Until 2650 ns a bench switch holds steer at the vcp level, as the buffer does
* in lock, because the 200 ns one-sided pulses below would drive steer to a
* clamp and couple into the bias lines. The switch then opens for the run in
* lock, where the pump's own buffer drives steer.
vsteer shold  0  pwl(0 0.3 800n 0.3 805n 0.6 1200n 0.6 1205n 0.9 1600n 0.9 1605n 0.6)
vsctl  sctl   0  pwl(0 1 2650n 1 2660n 0)
sforce steer  shold sctl 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ------------------------------------------------------------------------------
* Logic drivers
* ------------------------------------------------------------------------------

* Each 400 ns frame holds up for 200 ns, then dn for 200 ns. Code 4 runs to
* 1600 ns and code 0 after it. enable is low for the last frame.
vup    upsrc  0  pwl(0 0 400n 0 400.05n {vdd} 600n {vdd} 600.05n 0 800n 0 800.05n {vdd} 1000n {vdd} 1000.05n 0
+                    1200n 0 1200.05n {vdd} 1400n {vdd} 1400.05n 0 1600n 0 1600.05n {vdd} 1800n {vdd} 1800.05n 0
+                    2000n 0 2000.05n {vdd} 2200n {vdd} 2200.05n 0 2400n 0 2400.05n {vdd} 2600n {vdd} 2600.05n 0)
vdn    dnsrc  0  pwl(0 0 600n 0 600.05n {vdd} 800n {vdd} 800.05n 0 1000n 0 1000.05n {vdd} 1200n {vdd} 1200.05n 0
+                    1400n 0 1400.05n {vdd} 1600n {vdd} 1600.05n 0 1800n 0 1800.05n {vdd} 2000n {vdd} 2000.05n 0
+                    2200n 0 2200.05n {vdd} 2400n {vdd} 2400.05n 0)
ven    ensrc  0  pulse({vdd} 0 2400n 50p 50p 400n 1)
vc0    c0src  0  0
vc1    c1src  0  0
vc2    c2src  0  pwl(0 {vdd} 1600n {vdd} 1600.05n 0 2700n 0 2700.05n {vdd})

* From 2800 ns the pump runs in lock at code 4, dn leading up by a tenth of
* the 130 MHz period and both ending together, with vcp held at 0.35, 0.6,
* 0.85 and 0.9 V. The buffer needs up to 250 ns after each step of vcp.
vupl   uplock upsrc   pulse(0 {vdd} 2800.769n 50p 50p 400p 7.6923n)
vdnl   dnlock dnsrc   pulse(0 {vdd} 2800n 50p 50p 1169p 7.6923n)

rup    uplock upin  100
rdn    dnlock dnin  100
ren    ensrc  enin  100
rc0    c0src  c0in  100
rc1    c1src  c1in  100
rc2    c2src  c2in  100

xbup   up     upin  vlogic 0 sg13g2_buf_1
xbdn   dn     dnin  vlogic 0 sg13g2_buf_1
xben   enable enin  vlogic 0 sg13g2_buf_1
xbc0   icp0   c0in  vlogic 0 sg13g2_buf_1
xbc1   icp1   c1in  vlogic 0 sg13g2_buf_1
xbc2   icp2   c2in  vlogic 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* R2 copy
* ------------------------------------------------------------------------------

* Same geometry as xr2 in loop_filter, read with a 10 uA test current.
xr2    rtest  0 0 rppd w=2u l=91.3u
itest  0 rtest 10u

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.options method=trap klu trtol=1
.csparam vh = {vdd}
.tran 0.2n 3800n 0 2n

.control
set num_threads=1
run

* code 4 at vcp 0.3, 0.6 and 0.9, last half of each window
meas tran up03 avg i(vhold) from=500n  to=600n
meas tran dn03 avg i(vhold) from=700n  to=800n
meas tran up06 avg i(vhold) from=900n  to=1000n
meas tran dn06 avg i(vhold) from=1100n to=1200n
meas tran up09 avg i(vhold) from=1300n to=1400n
meas tran dn09 avg i(vhold) from=1500n to=1600n

* code 0 at vcp 0.6
meas tran upt  avg i(vhold) from=2100n to=2200n
meas tran dnt  avg i(vhold) from=2300n to=2400n

* enable low, up high
meas tran offc avg i(vhold) from=2500n to=2600n

* supply of bias and pump only, drivers excluded
meas tran isup avg i(vsup)  from=800n  to=1200n
meas tran vr2  find v(rtest) at=100n

* figures
let iup03 = up03
let idn03 = -dn03
let iup06 = up06
let idn06 = -dn06
let iup09 = up09
let idn09 = -dn09
let inom  = (iup06 + idn06) / 2
let itrn  = (upt - dnt) / 2
let r2    = vr2 / 10u

let mm03 = 100 * abs(iup03 - idn03) / ((iup03 + idn03) / 2)
let mm06 = 100 * abs(iup06 - idn06) / inom
let mm09 = 100 * abs(iup09 - idn09) / ((iup09 + idn09) / 2)

let cup = max(abs(iup03 - iup06), abs(iup09 - iup06)) / iup06
let cdn = max(abs(idn03 - idn06), abs(idn09 - idn06)) / idn06
let comp = 100 * max(cup, cdn)

let icp_ua   = inom * 1e6
let icp_r2_v = inom * r2
let ratio    = itrn / inom
let supply   = -isup * 1e3
let off_ua   = abs(offc) * 1e6
let r2_kohm  = r2 / 1e3

echo "icp_ua = $&icp_ua"
echo "icp_r2_v = $&icp_r2_v"
echo "mismatch_pct = $&mm03"
echo "mismatch_pct = $&mm06"
echo "mismatch_pct = $&mm09"
echo "compliance_pct = $&comp"
echo "training_ratio = $&ratio"
echo "supply_ma = $&supply"

* per-window currents for the log
let up03_ua = iup03 * 1e6
let dn03_ua = idn03 * 1e6
let up06_ua = iup06 * 1e6
let dn06_ua = idn06 * 1e6
let up09_ua = iup09 * 1e6
let dn09_ua = idn09 * 1e6
let train_ua = itrn * 1e6
echo "detail up_ua $&up03_ua $&up06_ua $&up09_ua"
echo "detail dn_ua $&dn03_ua $&dn06_ua $&dn09_ua"
echo "detail training_ua $&train_ua"
echo "detail disabled_ua $&off_ua"
echo "detail r2_kohm $&r2_kohm"

* steer less vcp in lock, just before the last dn edge of each level (idle)
* and at the up edge that follows (reference edge)
let per = 7.6923e-9
let half = vh/2
let sdiff = v(steer) - v(vcp)
foreach level 0.35 0.6 0.85 0.9
  let t_last = 2950e-9
  if $level eq 0.6
    let t_last = 3250e-9
  end
  if $level eq 0.85
    let t_last = 3550e-9
  end
  if $level eq 0.9
    let t_last = 3800e-9
  end
  let cycle = floor((t_last - 10e-9 - 2800e-9)/per)
  let t_idle = 2800e-9 + cycle*per - 0.1e-9
  meas tran idle_at find sdiff at=$&t_idle
  meas tran t_edge when v(up)=$&half rise=1 td=$&t_idle
  meas tran edge_at find sdiff at=$&t_edge
  let idle_mv = idle_at*1e3
  let edge_mv = edge_at*1e3
  echo "steer $level idle_mv $&idle_mv edge_mv $&edge_mv"
end
rusage time
.endc

.end
