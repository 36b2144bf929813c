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
xpump  up dn enable icp0 icp1 icp2 nbias vcp vdd 0 charge_pump

* vcp held by a bench source behind 10 ohm
vhold  hold   0  pwl(0 0.3 800n 0.3 805n 0.6 1200n 0.6 1205n 0.9 1600n 0.9 1605n 0.6)
rhold  hold   vcp 10

* ------------------------------------------------------------------------------
* Logic drivers
* ------------------------------------------------------------------------------

* Each 400 ns frame holds up for 200 ns, then dn for 200 ns. Code 4 runs to
* 1600 ns and code 0 after it. enable is low for the last frame.
vup    upsrc  0  pulse(0 {vdd} 400n 50p 50p 199.95n 400n)
vdn    dnsrc  0  pulse(0 {vdd} 600n 50p 50p 199.95n 400n)
ven    ensrc  0  pulse({vdd} 0 2400n 50p 50p 400n 1)
vc0    c0src  0  0
vc1    c1src  0  0
vc2    c2src  0  pwl(0 {vdd} 1600n {vdd} 1600.05n 0)

rup    upsrc  upin  100
rdn    dnsrc  dnin  100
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
.tran 0.2n 2600n 0 2n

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
rusage time
.endc

.end
