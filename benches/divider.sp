divider chain, modulus sequence from a 3.5 and a 4.0 GHz tank

* ==============================================================================
* divider.sp           2/3 chain count, restart and supply testbench
* ==============================================================================

.include circuits/divider.spice
.options method=trap

.param ftank   = 3.5e9
.param tper    = {1/ftank}
.param vpk     = 0.8
.param trel    = 3n
.param latency = 1.0n
.param efirst  = {trel + 9*tper + latency}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdiv     vdd_div   0    {vdd}
vbench   vdd_bench 0    {vdd}

* ------------------------------------------------------------------------------
* Tank through 50 ohm and wire load
* ------------------------------------------------------------------------------
vtankp   src_p     0    sin({vdd/2} { vpk/2} {ftank})
vtankn   src_n     0    sin({vdd/2} {-vpk/2} {ftank})
rsrcp    src_p     tank_p    50
rsrcn    src_n     tank_n    50
xwtp     tank_p    0    cparasitic c=20f
xwtn     tank_n    0    cparasitic c=20f

* ------------------------------------------------------------------------------
* Restart and modulus launch
* ------------------------------------------------------------------------------
* The bit patterns change half a divider cycle before the clk_div edge that takes
* them, so the flip-flops launch each modulus on clk_div as the logic would. The
* sequence holds 7, 15, 11, 8, 14 and 0 for two cycles each.
vrst     rst_src   0    pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
vrstb    rstb_src  0    pwl(0 0 {trel} 0 {trel+50p} {vdd})
vd0      d0_src    0    pwl(0 {vdd} {efirst+148.5*tper} {vdd} {efirst+148.5*tper+50p} 0)
vd1      d1_src    0    pwl(0 {vdd} {efirst+148.5*tper} {vdd} {efirst+148.5*tper+50p} 0
+                           {efirst+198*tper} 0 {efirst+198*tper+50p} {vdd}
+                           {efirst+255*tper} {vdd} {efirst+255*tper+50p} 0)
vd2      d2_src    0    pwl(0 {vdd} {efirst+92.5*tper} {vdd} {efirst+92.5*tper+50p} 0
+                           {efirst+198*tper} 0 {efirst+198*tper+50p} {vdd}
+                           {efirst+255*tper} {vdd} {efirst+255*tper+50p} 0)
vd3      d3_src    0    pwl(0 0 {efirst+34.5*tper} 0 {efirst+34.5*tper+50p} {vdd}
+                           {efirst+255*tper} {vdd} {efirst+255*tper+50p} 0)

xbrst    restart   rst_src   vdd_bench 0  sg13g2_buf_1
xbrstb   rstb      rstb_src  vdd_bench 0  sg13g2_buf_1
xbd0     d0        d0_src    vdd_bench 0  sg13g2_buf_1
xbd1     d1        d1_src    vdd_bench 0  sg13g2_buf_1
xbd2     d2        d2_src    vdd_bench 0  sg13g2_buf_1
xbd3     d3        d3_src    vdd_bench 0  sg13g2_buf_1
xff0     p0   p0_b   clk_div   d0   rstb   vdd_bench 0  sg13g2_dfrbp_1
xff1     p1   p1_b   clk_div   d1   rstb   vdd_bench 0  sg13g2_dfrbp_1
xff2     p2   p2_b   clk_div   d2   rstb   vdd_bench 0  sg13g2_dfrbp_1
xff3     p3   p3_b   clk_div   d3   rstb   vdd_bench 0  sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Divider and its load
* ------------------------------------------------------------------------------
xdiv     tank_p tank_n   p0 p1 p2 p3   restart   clk_div   vdd_div 0  divider
xwclk    clk_div   0    cparasitic c=20f

* ------------------------------------------------------------------------------
* Two runs
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 2p 98n 0 5p
meas tran supply_3g5 avg i(vdiv) from=10n to=95n
let supply_ma_3g5 = -1000*supply_3g5
echo "supply_ma_3g5 = $&supply_ma_3g5"
wrdata divider_3g5.dat v(tank_p) v(tank_n) v(clk_div) v(restart) v(p0) v(p1) v(p2) v(p3) v(xdiv.out2)

alterparam ftank = 4.0e9
reset
tran 2p 86n 0 5p
meas tran supply_4g0 avg i(vdiv) from=10n to=83n
let supply_ma = -1000*supply_4g0
echo "supply_ma = $&supply_ma"
wrdata divider_4g0.dat v(tank_p) v(tank_n) v(clk_div) v(restart) v(p0) v(p1) v(p2) v(p3) v(xdiv.out2)
.endc

.end
