* ==============================================================================
* div23_tspc.spice     TSPC 2/3 cell at CMOS levels
* ==============================================================================

.subckt div23_tspc clk modin p restart out modout vdd vss

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
xswallow d1        modout    p         out       vdd vss sg13g2_a21oi_1
xretime  d2        modin     out       vdd       vss     sg13g2_and2_1
xrestart restart_b restart   vdd       vss               sg13g2_inv_1

* ------------------------------------------------------------------------------
* Prescaler flip-flop
* ------------------------------------------------------------------------------
* The restart pull-ups fight the output stage if clk is high, so the chain
* must hold clk low while restart is asserted.
* rising edge, output inverted
xmf1p1   f1_a      d1        vdd       vdd  sg13_lv_pmos w=1.12u  l=0.13u  ng=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; input stage
xmf1p2   f1_x      clk       f1_a      vdd  sg13_lv_pmos w=1.12u  l=0.13u  ng=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; input stage
xmf1n1   f1_x      d1        vss       vss  sg13_lv_nmos w=0.74u  l=0.13u  ng=1  ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; input stage
xmf1p3   f1_y      clk       vdd       vdd  sg13_lv_pmos w=1.12u  l=0.13u  ng=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; precharge
xmf1n2   f1_y      f1_x      f1_b      vss  sg13_lv_nmos w=0.74u  l=0.13u  ng=1  ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; evaluate
xmf1n3   f1_b      clk       vss       vss  sg13_lv_nmos w=0.74u  l=0.13u  ng=1  ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; evaluate
xmf1p4   q1_b      f1_y      vdd       vdd  sg13_lv_pmos w=1.12u  l=0.13u  ng=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; output stage
xmf1n4   q1_b      clk       f1_c      vss  sg13_lv_nmos w=0.74u  l=0.13u  ng=1  ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; output stage
xmf1n5   f1_c      f1_y      vss       vss  sg13_lv_nmos w=0.74u  l=0.13u  ng=1  ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; output stage
xmf1r    q1_b      restart_b vdd       vdd  sg13_lv_pmos w=1.12u  l=0.13u  ng=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; holds out low
xmf1i    out       q1_b      vdd       vdd  sg13_lv_pmos w=2.24u  l=0.13u  ng=1  ad=0.762p as=0.762p pd=5.16u ps=5.16u  ; drives next clock
xmf1j    out       q1_b      vss       vss  sg13_lv_nmos w=1.48u  l=0.13u  ng=1  ad=0.503p as=0.503p pd=3.64u ps=3.64u  ; drives next clock

* ------------------------------------------------------------------------------
* End-of-cycle flip-flop
* ------------------------------------------------------------------------------
* rising edge, output inverted
xmf2p1   f2_a      d2        vdd       vdd  sg13_lv_pmos w=1.12u  l=0.13u  ng=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; input stage
xmf2p2   f2_x      clk       f2_a      vdd  sg13_lv_pmos w=1.12u  l=0.13u  ng=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; input stage
xmf2n1   f2_x      d2        vss       vss  sg13_lv_nmos w=0.74u  l=0.13u  ng=1  ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; input stage
xmf2p3   f2_y      clk       vdd       vdd  sg13_lv_pmos w=1.12u  l=0.13u  ng=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; precharge
xmf2n2   f2_y      f2_x      f2_b      vss  sg13_lv_nmos w=0.74u  l=0.13u  ng=1  ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; evaluate
xmf2n3   f2_b      clk       vss       vss  sg13_lv_nmos w=0.74u  l=0.13u  ng=1  ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; evaluate
xmf2p4   q2_b      f2_y      vdd       vdd  sg13_lv_pmos w=1.12u  l=0.13u  ng=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; output stage
xmf2n4   q2_b      clk       f2_c      vss  sg13_lv_nmos w=0.74u  l=0.13u  ng=1  ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; output stage
xmf2n5   f2_c      f2_y      vss       vss  sg13_lv_nmos w=0.74u  l=0.13u  ng=1  ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; output stage
xmf2r    q2_b      restart_b vdd       vdd  sg13_lv_pmos w=1.12u  l=0.13u  ng=1  ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; holds modout low
xmf2i    modout    q2_b      vdd       vdd  sg13_lv_pmos w=2.24u  l=0.13u  ng=1  ad=0.762p as=0.762p pd=5.16u ps=5.16u  ; drives modin buffers
xmf2j    modout    q2_b      vss       vss  sg13_lv_nmos w=1.48u  l=0.13u  ng=1  ad=0.503p as=0.503p pd=3.64u ps=3.64u  ; drives modin buffers

.ends div23_tspc
