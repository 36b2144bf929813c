* ==============================================================================
* pfd_window_load.spice     input gates of the PFD window, outputs open
* ==============================================================================
* Stands in for pfd_window where lead and in_window feed nothing, so up, dn,
* enable and both clocks see the window's first gates without its flops.

.subckt pfd_window_load clk_ref clk_div up dn enable vdd vss
x1   ref_buf     clk_ref  vdd vss  sg13g2_buf_1
x2   div_buf     clk_div  vdd vss  sg13g2_buf_1
x3   enable_buf  enable   vdd vss  sg13g2_buf_1
x10  dn_clk      dn       vdd vss  sg13g2_buf_1
x12  up_d1       up       vdd vss  sg13g2_dlygate4sd3_1
x16  dn_d1       dn       vdd vss  sg13g2_dlygate4sd3_1
* the lead flop's D input, as one small inverter
xld  lead_d      up       vdd vss  sg13g2_inv_1
.ends pfd_window_load
