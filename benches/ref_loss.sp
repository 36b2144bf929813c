Reference-loss bench, squarer with the reference stopped
* ==============================================================================
* ref_loss.sp          squarer edges on noise after the reference stops
* ==============================================================================

.options method=trap klu trtol=1
.param period    = {1/130e6}
.param ref_stop  = {10.5*period}
.param sim_end   = {ref_stop + 1.01u}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsq   vdd_sq  0 {vdd}
vaux  vdd_aux 0 {vdd}

* ------------------------------------------------------------------------------
* Reference, noise and coupling
* ------------------------------------------------------------------------------

* The second sine cancels the first from a falling zero crossing on, so the
* source rests at its own DC level with no step.
vref    ref_a   0     dc 0 sin(0 0.3 130meg 0 0 0)
vcut    ref_b   ref_a dc 0 sin(0 0.3 130meg {ref_stop} 0 0)

vnoise  ref_c   ref_b dc 0 trrandom(2 50p 0 0.2m 0)
vtone1  ref_d   ref_c dc 0 sin(0 1m 3.5g 0 0 0)
vtone2  ref_src ref_d dc 0 sin(0 1m 130meg 0 0 0)
rref    ref_src ref_in 50

* ------------------------------------------------------------------------------
* Squarer and its loads
* ------------------------------------------------------------------------------

xsq   ref_in clk_ref vdd_sq 0 ref_squarer
xpfd  pfd_in    clk_ref vdd_aux 0 sg13g2_buf_2
xlog  ref_logic clk_ref vdd_aux 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Edge count
* ------------------------------------------------------------------------------

.csparam vh       = {vdd}
.csparam t_quiet  = {ref_stop}
.csparam t_window = {ref_stop + 1u}
.csparam t_end    = {sim_end}
.csparam t_settle = {ref_stop + 100n}

.control
set num_threads=1
tran 10p $&t_end 0 10p

let half = vh/2
let above = v(clk_ref) gt half
let last = length(above) - 1
let before = last - 1
let now = above[1,$&last]
let prior = above[0,$&before]
let times = time[1,$&last]
let inside = (times gt t_quiet) * (times lt t_window)
let rising = inside * (now gt prior)
let clk_ref_edges = mean(rising) * length(rising)
echo "clk_ref_edges = $&clk_ref_edges"

* same count while the reference runs, to show the counter works
let running = (times lt t_quiet) * (now gt prior)
let clk_ref_edges_running = mean(running) * length(running)
echo "clk_ref_edges_running = $&clk_ref_edges_running"

* rest point of the first stage against the hysteresis band
meas tran amp_max max v(xsq.amp_out) from=$&t_settle to=$&t_window
meas tran amp_min min v(xsq.amp_out) from=$&t_settle to=$&t_window
let amp_swing_mv = (amp_max - amp_min)*1e3
echo "amp_low_v = $&amp_min"
echo "amp_high_v = $&amp_max"
echo "amp_swing_mv = $&amp_swing_mv"

meas tran rise_a when v(clk_ref)=half rise=1 td=40n
meas tran fall_a when v(clk_ref)=half fall=1 td=$&rise_a
meas tran rise_b when v(clk_ref)=half rise=1 td=$&fall_a
let clk_ref_duty_pct = 100*(fall_a - rise_a)/(rise_b - rise_a)
echo "clk_ref_duty_pct = $&clk_ref_duty_pct"

meas tran level find v(clk_ref) at=$&t_window
meas tran noise_rms rms v(ref_in) from=$&t_quiet to=$&t_window
let ref_in_rms_mv = noise_rms*1e3
echo "clk_ref_rest_v = $&level"
echo "ref_in_rms_mv = $&ref_in_rms_mv"
.endc

.end
