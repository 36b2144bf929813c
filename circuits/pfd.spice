* ==============================================================================
* pfd.spice            tri-state PFD of kit flip-flops
* ==============================================================================

.subckt pfd clk_ref clk_div enable up dn vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------

x1   ref_buf     clk_ref     vdd vss  sg13g2_buf_2          ; matches divider side
x2   div_buf     clk_div     vdd vss  sg13g2_buf_2          ; matches reference side
x3   enable_buf  enable      vdd vss  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Phase detector core
* ------------------------------------------------------------------------------

xup  up_q  up_qn  ref_buf  vdd  reset_n  vdd vss  sg13g2_dfrbp_1
xdn  dn_q  dn_qn  div_buf  vdd  reset_n  vdd vss  sg13g2_dfrbp_1

* reset path
x5   both_n      up_q        dn_q        vdd vss  sg13g2_nand2_1
x6   both_dly_n  both_n                  vdd vss  sg13g2_dlygate4sd1_1  ; removes the dead zone
x7   reset_n     both_dly_n  enable_buf  vdd vss  sg13g2_and2_1

* pump drive
x8   up          up_q        vdd vss  sg13g2_buf_4          ; pump switch gates
x9   dn          dn_q        vdd vss  sg13g2_buf_4          ; pump switch gates

.ends pfd
