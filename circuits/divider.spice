* ==============================================================================
* divider.spice        2/3 divider chain, modulus 16 to 31
* ==============================================================================

* The modulus bits p0..p3 may change from the clk_div rising edge until 1.2 ns after
* it, because the last cell reads p3 one period of its clock (8 oscillator cycles)
* after the edge that makes clk_div and the other cells read their bits later still.

.subckt divider tank_p tank_n p0 p1 p2 p3 restart clk_div vdd vss

* ------------------------------------------------------------------------------
* Control buffers
* ------------------------------------------------------------------------------
xbufp0   p0_buf    p0        vdd  vss  sg13g2_buf_1
xbufp1   p1_buf    p1        vdd  vss  sg13g2_buf_1
xbufp2   p2_buf    p2        vdd  vss  sg13g2_buf_1
xbufp3   p3_buf    p3        vdd  vss  sg13g2_buf_1
xbufrs   rst       restart   vdd  vss  sg13g2_buf_2

* The first cell is released one buffer delay after the others, so its first output
* edge never reaches a cell that is still held.
xbufrs1  rst_first rst       vdd  vss  sg13g2_buf_2

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
xrbt     vdd       ck_bias   vss  rppd      w=0.5u  l=18.5u  ; 0.72 V clock common mode
xrbb     ck_bias   vss       vss  rppd      w=0.5u  l=27.7u  ; 0.72 V clock common mode
xccp     tank_p    ck_p           cap_cmim  w=13u   l=13u    ; 250 fF, small loss
xccn     tank_n    ck_n           cap_cmim  w=13u   l=13u    ; 250 fF, small loss
xrcp     ck_bias   ck_p      vss  rppd      w=0.5u  l=19u    ; 55 MHz high-pass corner
xrcn     ck_bias   ck_n      vss  rppd      w=0.5u  l=19u    ; 55 MHz high-pass corner

* ------------------------------------------------------------------------------
* CML cells
* ------------------------------------------------------------------------------
* Each cell is clocked by the inverted output of the cell before it, which leaves
* two clock periods for the modulus pulse coming back from the next cell.
xcell0   ck_p ck_n   mod1_p mod1_n   p0_buf rst_first   out0_p out0_n   mod0_p mod0_n   vdd vss  div23_cml
xcell1   out0_n out0_p   mod2_p mod2_n   p1_buf rst   out1_p out1_n   mod1_p mod1_n   vdd vss  div23_cml_second

* ------------------------------------------------------------------------------
* Level conversion
* ------------------------------------------------------------------------------
xconv    out1_n out1_p   clk2   vdd vss  cml_to_cmos
xmodp    mod2_p    mod2      vdd  vss  sg13g2_buf_1
xmodn    mod2_n    mod2      vdd  vss  sg13g2_inv_1

* ------------------------------------------------------------------------------
* TSPC cells
* ------------------------------------------------------------------------------
xcell2   clk2   mod3   p2_buf   rst   out2   mod2   vdd vss  div23_tspc
* The last cell takes out2 without inversion, so both TSPC cells see a low clock
* while restart is held.
xcell3   out2   vdd    p3_buf   rst   out3   mod3   vdd vss  div23_tspc

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
xbufout  clk_div   mod3      vdd  vss  sg13g2_buf_2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xwckp    ck_p      vss  cparasitic c=10f
xwckn    ck_n      vss  cparasitic c=10f
xwo0p    out0_p    vss  cparasitic c=5f
xwo0n    out0_n    vss  cparasitic c=5f
xwm1p    mod1_p    vss  cparasitic c=5f
xwm1n    mod1_n    vss  cparasitic c=5f
xwm0p    mod0_p    vss  cparasitic c=2f
xwm0n    mod0_n    vss  cparasitic c=2f
xwo1p    out1_p    vss  cparasitic c=5f
xwo1n    out1_n    vss  cparasitic c=5f
xwm2p    mod2_p    vss  cparasitic c=5f
xwm2n    mod2_n    vss  cparasitic c=5f
xwclk2   clk2      vss  cparasitic c=5f
xwmod2   mod2      vss  cparasitic c=5f
xwout2   out2      vss  cparasitic c=5f
xwmod3   mod3      vss  cparasitic c=5f
xwrst    rst       vss  cparasitic c=10f
xwp0     p0_buf    vss  cparasitic c=5f
xwp1     p1_buf    vss  cparasitic c=5f
xwp2     p2_buf    vss  cparasitic c=5f
xwp3     p3_buf    vss  cparasitic c=5f

.ends divider
