* ==============================================================================
* pfd_window.spice     lead and lock-window detector of the PFD
* ==============================================================================

.subckt pfd_window clk_ref clk_div up dn enable lead in_window
+ trim0 trim1 trim2 trim3 trim4 cal_enable cal_clk vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------

* The pump's bleed locks the loop with clk_div about Tref/10 ahead of
* clk_ref, so every decision is taken against a copy of clk_div delayed to
* that point. The clocks are compared directly because the up and dn pulses
* end a reset delay after the later edge and cannot mark points that far
* apart. up and dn stay as ports for the logic's netlist and are left open.
x1   ref_buf     clk_ref     vdd vss  sg13g2_buf_1
x2   div_buf     clk_div     vdd vss  sg13g2_buf_1
x3   enable_buf  enable      vdd vss  sg13g2_buf_1
x4   ref_n       ref_buf     vdd vss  sg13g2_inv_1          ; retiming clock

* trim code and ring enable from the logic
x5   trim_b0     trim0       vdd vss  sg13g2_buf_1
x6   trim_b1     trim1       vdd vss  sg13g2_buf_1
x7   trim_b2     trim2       vdd vss  sg13g2_buf_1
x8   trim_b3     trim3       vdd vss  sg13g2_buf_1
x9   trim_b4     trim4       vdd vss  sg13g2_buf_1
x10  cal_buf     cal_enable  vdd vss  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Trimmed delays
* ------------------------------------------------------------------------------

* The code is set at power-up so that the ring runs at the reference
* frequency, which puts one stage at Tref/10. clk_div is compared one stage
* late for the decision, and the window reaches about two stages either side.
xdl  div_buf ref_buf cal_buf trim_b0 trim_b1 trim_b2 trim_b3 trim_b4
+    div_lock div_early ref_late cal_clk vdd vss  lead_delay
xw10 div_lock    vss                  cparasitic c=10f

* ------------------------------------------------------------------------------
* Lead
* ------------------------------------------------------------------------------

* lead is high when clk_ref is already high at the delayed divider edge
xld  lead_raw  lead_raw_n  div_lock  ref_buf  enable_buf  vdd vss  sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Lock window
* ------------------------------------------------------------------------------

* late, clk_div more than a stage behind clk_ref
xlt  late  late_n  div_buf  ref_late  enable_buf  vdd vss  sg13g2_dfrbp_1

* early, clk_div more than three stages ahead of clk_ref
xer  early  early_n  ref_buf  div_early  enable_buf  vdd vss  sg13g2_dfrbp_1

x20  window_raw  late  early  vdd vss  sg13g2_nor2_1

* ------------------------------------------------------------------------------
* Retiming to the falling reference edge
* ------------------------------------------------------------------------------

xrl  lead_q  lead_qn  ref_n  lead_raw    enable_buf  vdd vss  sg13g2_dfrbp_1
xrw  win_q   win_qn   ref_n  window_raw  enable_buf  vdd vss  sg13g2_dfrbp_1
x21  lead        lead_q      vdd vss  sg13g2_buf_1
x22  in_window   win_q       vdd vss  sg13g2_buf_1

.ends pfd_window
