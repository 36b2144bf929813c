* ==============================================================================
* pfd_window.spice     lead and lock-window detector of the PFD
* ==============================================================================

.subckt pfd_window clk_ref clk_div up dn enable lead in_window vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------

* up and dn are the PFD's pump drive outputs. The window sits in its own
* block because its outputs feed only the logic, so the settling runs can
* leave it out.
x1   ref_buf     clk_ref     vdd vss  sg13g2_buf_1
x2   div_buf     clk_div     vdd vss  sg13g2_buf_1
x3   enable_buf  enable      vdd vss  sg13g2_buf_1
x4   ref_n       ref_buf     vdd vss  sg13g2_inv_1          ; retiming clock

* ------------------------------------------------------------------------------
* Lead and lock window
* ------------------------------------------------------------------------------

* The lead flop samples up on a copy of dn delayed by one loaded buffer.
* The delay cancels the flop's setup time.
x10  dn_clk      dn          vdd vss  sg13g2_buf_1
xw1  dn_clk      vss         cparasitic c=10f                ; sets the decision near zero error
xld  lead_raw  lead_raw_n  dn_clk  up    enable_buf  vdd vss  sg13g2_dfrbp_1

* late flag, up pulse delayed by the window
x12  up_d1       up          vdd vss  sg13g2_dlygate4sd3_1
x13  up_d2       up_d1       vdd vss  sg13g2_dlygate4sd3_1
x14  up_d3       up_d2       vdd vss  sg13g2_dlygate4sd3_1
x15  up_d4       up_d3       vdd vss  sg13g2_dlygate4sd2_1
xlt  late  late_n  div_buf  up_d4  enable_buf  vdd vss  sg13g2_dfrbp_1

* early flag, down pulse delayed by the window
x16  dn_d1       dn          vdd vss  sg13g2_dlygate4sd3_1
x17  dn_d2       dn_d1       vdd vss  sg13g2_dlygate4sd3_1
x18  dn_d3       dn_d2       vdd vss  sg13g2_dlygate4sd3_1
x19  dn_d4       dn_d3       vdd vss  sg13g2_dlygate4sd2_1
xer  early  early_n  ref_buf  dn_d4  enable_buf  vdd vss  sg13g2_dfrbp_1

x20  window_raw  late  early  vdd vss  sg13g2_nor2_1

* retiming to the falling reference edge
xrl  lead_q  lead_qn  ref_n  lead_raw    enable_buf  vdd vss  sg13g2_dfrbp_1
xrw  win_q   win_qn   ref_n  window_raw  enable_buf  vdd vss  sg13g2_dfrbp_1
x21  lead        lead_q      vdd vss  sg13g2_buf_1
x22  in_window   win_q       vdd vss  sg13g2_buf_1

.ends pfd_window
