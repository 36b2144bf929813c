* ==============================================================================
* pfd_window.spice     lead and lock-window detector of the PFD
* ==============================================================================

.subckt pfd_window clk_ref clk_div up dn enable lead in_window vdd vss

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

* ------------------------------------------------------------------------------
* Lock-point delay
* ------------------------------------------------------------------------------

* The delay is an RC of rppd and cap_cmim because it moved by +29/-23% over
* the corners against +44/-27% for the kit's delay gates. The lead flop's
* setup time is subtracted from it and moves with the gates, which pulls the
* slow corner in a little.
x10  div_drv     div_buf     vdd vss  sg13g2_buf_2          ; source R far below the rppd
xr10 div_drv     div_rc      vss      rppd w=0.5u l=11u      ; decision at about -769 ps
xc10 div_rc      vss                  cap_cmim w=8u l=8u
xw10 div_rc      vss                  cparasitic c=5f
x11  div_sq      div_rc      vdd vss  sg13g2_buf_1          ; squares the RC edge
x12  div_lock    div_sq      vdd vss  sg13g2_buf_2          ; clocks two flops and the window RC
xw11 div_lock    vss                  cparasitic c=10f

* ------------------------------------------------------------------------------
* Lead
* ------------------------------------------------------------------------------

* lead is high when clk_ref is already high at the delayed divider edge
xld  lead_raw  lead_raw_n  div_lock  ref_buf  enable_buf  vdd vss  sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Lock window
* ------------------------------------------------------------------------------

* late, reference delayed by the half-width
x13  ref_drv     ref_buf     vdd vss  sg13g2_buf_2          ; source R far below the rppd
xr13 ref_drv     ref_rc      vss      rppd w=0.5u l=22.6u    ; late edge 1.5 ns after the decision
xc13 ref_rc      vss                  cap_cmim w=10u l=10u
xw13 ref_rc      vss                  cparasitic c=5f
x14  ref_late    ref_rc      vdd vss  sg13g2_buf_1          ; squares the RC edge
xlt  late  late_n  div_lock  ref_late  enable_buf  vdd vss  sg13g2_dfrbp_1

* early, delayed divider clock delayed again by the half-width
x15  lock_drv    div_lock    vdd vss  sg13g2_buf_2          ; source R far below the rppd
xr15 lock_drv    lock_rc     vss      rppd w=0.5u l=16u      ; early edge 1.5 ns before it, less two setup times
xc15 lock_rc     vss                  cap_cmim w=10u l=10u
xw15 lock_rc     vss                  cparasitic c=5f
x16  div_early   lock_rc     vdd vss  sg13g2_buf_1          ; squares the RC edge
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
