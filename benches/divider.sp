divider chain, modulus sequence from a 4.0 GHz tank

* ==============================================================================
* divider.sp           2/3 chain count, restart and supply testbench
* ==============================================================================

.include circuits/divider.spice
.options method=trap klu trtol=1

.param ftank   = 4.0e9
.param tper    = {1/ftank}
.param vpk     = 0.8
.param trel    = 1n
.param latency = 0.2n
.param efirst  = {trel + 12*tper + latency}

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
* moduli run 24 23 30 16 31 16 17 18 25 19 20 27 28 21 22 29 26, one cycle each:
* every modulus, both 16-31 steps, steps of +7 and -7, +1 steps that carry and the
* step 24 to 23 that flips every bit. divider_post.py checks the same list.
vrst     rst_src   0    pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
vrstb    rstb_src  0    pwl(0 0 {trel} 0 {trel+50p} {vdd})
vd0      d0_src    0    pwl(0 0
+                           {efirst+12*tper} 0 {efirst+12*tper+50p} {vdd}
+                           {efirst+35.5*tper} {vdd} {efirst+35.5*tper+50p} 0
+                           {efirst+85*tper} 0 {efirst+85*tper+50p} {vdd}
+                           {efirst+108.5*tper} {vdd} {efirst+108.5*tper+50p} 0
+                           {efirst+132*tper} 0 {efirst+132*tper+50p} {vdd}
+                           {efirst+148.5*tper} {vdd} {efirst+148.5*tper+50p} 0
+                           {efirst+166*tper} 0 {efirst+166*tper+50p} {vdd}
+                           {efirst+209.5*tper} {vdd} {efirst+209.5*tper+50p} 0
+                           {efirst+229*tper} 0 {efirst+229*tper+50p} {vdd}
+                           {efirst+252.5*tper} {vdd} {efirst+252.5*tper+50p} 0
+                           {efirst+280*tper} 0 {efirst+280*tper+50p} {vdd}
+                           {efirst+304.5*tper} {vdd} {efirst+304.5*tper+50p} 0
+                           {efirst+326*tper} 0 {efirst+326*tper+50p} {vdd}
+                           {efirst+351.5*tper} {vdd} {efirst+351.5*tper+50p} 0)
vd1      d1_src    0    pwl(0 0
+                           {efirst+12*tper} 0 {efirst+12*tper+50p} {vdd}
+                           {efirst+62*tper} {vdd} {efirst+62*tper+50p} 0
+                           {efirst+85*tper} 0 {efirst+85*tper+50p} {vdd}
+                           {efirst+108.5*tper} {vdd} {efirst+108.5*tper+50p} 0
+                           {efirst+148.5*tper} 0 {efirst+148.5*tper+50p} {vdd}
+                           {efirst+166*tper} {vdd} {efirst+166*tper+50p} 0
+                           {efirst+187.5*tper} 0 {efirst+187.5*tper+50p} {vdd}
+                           {efirst+209.5*tper} {vdd} {efirst+209.5*tper+50p} 0
+                           {efirst+229*tper} 0 {efirst+229*tper+50p} {vdd}
+                           {efirst+252.5*tper} {vdd} {efirst+252.5*tper+50p} 0
+                           {efirst+304.5*tper} 0 {efirst+304.5*tper+50p} {vdd}
+                           {efirst+326*tper} {vdd} {efirst+326*tper+50p} 0
+                           {efirst+351.5*tper} 0 {efirst+351.5*tper+50p} {vdd})
vd2      d2_src    0    pwl(0 0
+                           {efirst+12*tper} 0 {efirst+12*tper+50p} {vdd}
+                           {efirst+62*tper} {vdd} {efirst+62*tper+50p} 0
+                           {efirst+85*tper} 0 {efirst+85*tper+50p} {vdd}
+                           {efirst+108.5*tper} {vdd} {efirst+108.5*tper+50p} 0
+                           {efirst+209.5*tper} 0 {efirst+209.5*tper+50p} {vdd}
+                           {efirst+229*tper} {vdd} {efirst+229*tper+50p} 0
+                           {efirst+252.5*tper} 0 {efirst+252.5*tper+50p} {vdd}
+                           {efirst+351.5*tper} {vdd} {efirst+351.5*tper+50p} 0)
vd3      d3_src    0    pwl(0 {vdd}
+                           {efirst+12*tper} {vdd} {efirst+12*tper+50p} 0
+                           {efirst+35.5*tper} 0 {efirst+35.5*tper+50p} {vdd}
+                           {efirst+62*tper} {vdd} {efirst+62*tper+50p} 0
+                           {efirst+85*tper} 0 {efirst+85*tper+50p} {vdd}
+                           {efirst+108.5*tper} {vdd} {efirst+108.5*tper+50p} 0
+                           {efirst+166*tper} 0 {efirst+166*tper+50p} {vdd}
+                           {efirst+187.5*tper} {vdd} {efirst+187.5*tper+50p} 0
+                           {efirst+229*tper} 0 {efirst+229*tper+50p} {vdd}
+                           {efirst+280*tper} {vdd} {efirst+280*tper+50p} 0
+                           {efirst+326*tper} 0 {efirst+326*tper+50p} {vdd})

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
* Saved signals
* ------------------------------------------------------------------------------
.save v(tank_p) v(tank_n) v(clk_div) v(restart) v(p0) v(p1) v(p2) v(p3) v(xdiv.out2) i(vdiv)

* ------------------------------------------------------------------------------
* Run at the margin clock
* ------------------------------------------------------------------------------
* The tank runs at the 4.0 GHz margin clock alone, 12% above the highest
* oscillator clock of 3.57 GHz. The last cell reads p3 eight tank cycles after
* clk_div rises, so every lower clock leaves the chain more time to count.
* The run stops 1 ns after the planned 18th clk_div edge, at efirst plus 392 tank
* cycles, and steps at most a fiftieth of a tank cycle.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 5p 103.2n 0 5p
meas tran supply_4g0 avg i(vdiv) from=10n to=100n
let supply_ma = -1000*supply_4g0
echo "supply_ma = $&supply_ma"
wrdata divider_4g0.dat v(tank_p) v(tank_n) v(clk_div) v(restart) v(p0) v(p1) v(p2) v(p3) v(xdiv.out2)
.endc

.end
