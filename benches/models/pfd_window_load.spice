* ==============================================================================
* pfd_window_load.spice     input gates of the PFD window, outputs open
* ==============================================================================
* Stands in for pfd_window where lead and in_window feed nothing, so enable
* and both clocks see the window's first gates without its flops. The window
* leaves up and dn open, so they carry no load here either.

.subckt pfd_window_load clk_ref clk_div up dn enable vdd vss
x1   ref_buf     clk_ref  vdd vss  sg13g2_buf_1
x2   div_buf     clk_div  vdd vss  sg13g2_buf_1
x3   enable_buf  enable   vdd vss  sg13g2_buf_1

* the first gates' own loads, as in the window
x4   ref_n       ref_buf  vdd vss  sg13g2_inv_1
x10  div_drv     div_buf  vdd vss  sg13g2_inv_2
x13  ref_drv     ref_buf  vdd vss  sg13g2_inv_2
.ends pfd_window_load
