div23 bench, first CML 2/3 cell alone from the oscillator clock

* ==============================================================================
* div23.sp             CML 2/3 cell count, delay and supply testbench
* ==============================================================================

.options method=trap klu trtol=1

.param fmhz        = 3000
.param moduli      = 3
.param tper        = {1/(fmhz*1e6)}
.param vpk         = 0.8
.param nrel        = 3
.param tfirst      = {(nrel + 1)*tper}
.param cycle_steps = 50
.csparam steps     = {cycle_steps}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vcell    vdd_cell  0    {vdd}
vnext    vdd_next  0    {vdd}
vbench   vdd_bench 0    {vdd}

* ------------------------------------------------------------------------------
* Tank through 50 ohm, wire load and input coupling
* ------------------------------------------------------------------------------
* The tank swing of 0.8 V peak differential is the divider bench's, near the
* least that the oscillator bench shows (0.69 V in band 0 at slow). The coupling
* is the chain's own, so the cell sees the clock of the chain's first cell.
vtankp   src_p     0    sin({vdd/2} { vpk/2} {1/tper})
vtankn   src_n     0    sin({vdd/2} {-vpk/2} {1/tper})
rsrcp    src_p     tank_p    50
rsrcn    src_n     tank_n    50
xwtp     tank_p    0    cparasitic c=20f
xwtn     tank_n    0    cparasitic c=20f

xrbt     vdd_bench ck_bias   0    rppd      w=0.5u  l=18.5u
xrbb     ck_bias   0         0    rppd      w=0.5u  l=27.7u
xccp     tank_p    ck_p           cap_cmim  w=13u   l=13u
xccn     tank_n    ck_n           cap_cmim  w=13u   l=13u
xrcp     ck_bias   ck_p      0    rppd      w=0.5u  l=19u
xrcn     ck_bias   ck_n      0    rppd      w=0.5u  l=19u
xwckp    ck_p      0    cparasitic c=10f
xwckn    ck_n      0    cparasitic c=10f

* ------------------------------------------------------------------------------
* Restart and select
* ------------------------------------------------------------------------------
* Restart falls about a quarter period before the clock edge tfirst, in the
* low half of the clock. Its source leads by 100 ps, half-way between the
* buffer's delays at slow and fast (133 and 72 ps).
vrst     rst_src   0    pwl(0 {vdd} {tfirst-tper/4-125p} {vdd} {tfirst-tper/4-75p} 0)

* p moves about a quarter period after a clock edge (its source leads by the
* typ delay of 60 ps), far from the edges that read it. With moduli = 32, p is
* high at two clock edges of every five. The cell reads p at the second edge
* after each output edge, so it falls into 3 then 2 from any phase within one
* output cycle.
vsel     sel_src   0    pulse({vdd*(moduli == 3 ? 1 : 0)} {vdd*(moduli > 2 ? 1 : 0)}
+                             {tfirst+0.25*tper-60p} 20p 20p {2*tper-20p} {5*tper})

xbrst    restart   rst_src   vdd_bench 0  sg13g2_buf_2
xbrstn   rst_next  rst_src   vdd_bench 0  sg13g2_buf_2
* p takes buf_8 because the cell's p pin carries 30 um of gate (swallow pair and
* p_b inverter). Through buf_1 at slow, p and p_b crossed only 35 ps before the
* edge that reads p, so the cell took the level that p had just left.
xbsel    p         sel_src   vdd_bench 0  sg13g2_buf_8
xwrst    restart   0    cparasitic c=10f
xwrstn   rst_next  0    cparasitic c=10f
xwp      p         0    cparasitic c=5f

* ------------------------------------------------------------------------------
* Modulus input from the next cell
* ------------------------------------------------------------------------------
* modin is held asserted at the next cell's modout levels, behind that
* output's load resistors.
vmodp    mi_src_p  0    {vdd}
vmodn    mi_src_n  0    {vdd-0.4}
xrmp     mi_src_p  modin_p   0    rppd      w=1u    l=4.5u
xrmn     mi_src_n  modin_n   0    rppd      w=1u    l=4.5u
xwmip    modin_p   0    cparasitic c=5f
xwmin    modin_n   0    cparasitic c=5f

* ------------------------------------------------------------------------------
* Cell and the next cell as its load
* ------------------------------------------------------------------------------
* The load is a second drawn cell. Its clock pairs are those of the chain's
* second cell, which is not drawn, and only drawn cells may stand in the
* bench of a drawn block.
xdut     ck_p ck_n   modin_p modin_n   p restart   out_p out_n   modout_p modout_n   vdd_cell 0  div23_cml
xwop     out_p     0    cparasitic c=5f
xwon     out_n     0    cparasitic c=5f
xwmop    modout_p  0    cparasitic c=2f
xwmon    modout_n  0    cparasitic c=2f

xnext    out_n out_p   mi_src_p mi_src_n   0 rst_next  next_p next_n   back_p back_n   vdd_next 0  div23_cml
xwnp     next_p    0    cparasitic c=5f
xwnn     next_n    0    cparasitic c=5f
xwbp     back_p    0    cparasitic c=5f
xwbn     back_n    0    cparasitic c=5f

* ------------------------------------------------------------------------------
* Saved signals
* ------------------------------------------------------------------------------
.save v(ck_p) v(ck_n) v(out_p) v(out_n) v(modout_p) v(modout_n) v(p) v(restart) i(vcell)

* ------------------------------------------------------------------------------
* Clock sweep
* ------------------------------------------------------------------------------
* Each clock from 3.0 to 6.0 GHz runs the moduli 2, 3 and 3 then 2 (32). A run
* holds 11 output cycles after the restart release and four clock periods to
* spare, so a late first edge does not cut the last cycle. The step cap is a
* fiftieth of a clock period, and cycle_steps = 100 is the convergence check.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach mhz 3000 3250 3500 3750 4000 4250 4500 4750 5000 5250 5500 5750 6000
  foreach mod 2 3 32
    alterparam fmhz = $mhz
    alterparam moduli = $mod
    reset
    let longest = 3
    if $mod = 2
      let longest = 2
    end
    if $mod = 32
      let longest = 2.5
    end
    let period = 1e-6/$mhz
    let tmax = period/steps
    let tstop = (13 + 11*longest)*period
    tran $&tmax $&tstop 0 $&tmax
    wrdata div23_m{$mod}_{$mhz}.dat v(ck_p) v(ck_n) v(out_p) v(out_n) v(modout_p) v(modout_n) v(p) v(restart) i(vcell)
    destroy all
  end
end
.endc

.end
