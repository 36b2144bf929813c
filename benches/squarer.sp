Squarer bench, loop drive and time step
* ==============================================================================
* squarer.sp           squarer alone under the loop's reference drive
* ==============================================================================

* drive, options and step limit of the loop's settling runs
.options method=trap klu trtol=1
.param period   = {1/130e6}
.param sim_end  = 2.8u

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsq   vdd_sq  0 {vdd}
vaux  vdd_aux 0 {vdd}

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

vref  ref_src 0      sin(0.6 0.3 130meg)
rref  ref_src ref_in 50

* ------------------------------------------------------------------------------
* Squarer and its loads
* ------------------------------------------------------------------------------

xsq   ref_in    clk_ref vdd_sq  0 ref_squarer
xpfd  pfd_in    clk_ref vdd_aux 0 sg13g2_buf_2
xlog  ref_logic clk_ref vdd_aux 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Delay and duty
* ------------------------------------------------------------------------------

* A 100 ps step limit leaves one or two points on an edge, so the edge
* figures come from a short run at 10 ps before the run at the loop's limit.
.csparam vh      = {vdd}
.csparam t_fine  = {600n}
.csparam t_edge  = {600n - 3*period}
.csparam t_end   = {sim_end}

.control
set num_threads=1
tran 1p $&t_fine 0 10p

let half       = vh/2
let low_tenth  = vh*0.1
let high_tenth = vh*0.9

* sine's rising mid-crossing to clk_ref's rising mid-crossing
meas tran sine_rise  when v(ref_src)=0.6 rise=1 td=$&t_edge
meas tran clk_rise   when v(clk_ref)=half rise=1 td=$&sine_rise
meas tran clk_fall   when v(clk_ref)=half fall=1 td=$&clk_rise
meas tran clk_next   when v(clk_ref)=half rise=1 td=$&clk_fall
let clk_ref_delay_ps = (clk_rise - sine_rise)*1e12
let clk_ref_duty_pct = 100*(clk_fall - clk_rise)/(clk_next - clk_rise)
echo "clk_ref_delay_ps = $&clk_ref_delay_ps"
echo "clk_ref_duty_pct = $&clk_ref_duty_pct"

meas tran rise_time  trig v(clk_ref) val=$&low_tenth rise=1 td=$&t_edge targ v(clk_ref) val=$&high_tenth rise=1 td=$&t_edge
let clk_ref_rise_ps = rise_time*1e12
echo "clk_ref_rise_ps = $&clk_ref_rise_ps"

meas tran ref_max max v(ref_in) from=$&t_edge to=$&t_fine
meas tran ref_min min v(ref_in) from=$&t_edge to=$&t_fine
let ref_in_vpp = ref_max - ref_min
echo "ref_in_vpp = $&ref_in_vpp"

* ------------------------------------------------------------------------------
* Run at the loop's step limit
* ------------------------------------------------------------------------------

tran 10p $&t_end 0 100p

let half        = vh/2
let last        = length(time) - 1
let time_end_us = time[$&last]*1e6
let time_points = length(time)
echo "time_end_us = $&time_end_us"
echo "time_points = $&time_points"

meas tran sine_late  when v(ref_src)=0.6 rise=1 td=2.7u
meas tran clk_late   when v(clk_ref)=half rise=1 td=$&sine_late
let coarse_delay_ps = (clk_late - sine_late)*1e12
echo "coarse_delay_ps = $&coarse_delay_ps"
.endc

.end
