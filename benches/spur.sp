* spur: the loop in lock for the reference spur, fitted oscillator and divider

* ==============================================================================
* spur.sp              front end on transistors, loop started in lock
* ==============================================================================

* Filled by benches/spur.py through .param values, after vdd: those of
* loop_front.sp (with_dac 0) and loop_logic.sp; t_reset; the fitted
* oscillator's f0, k1, k2, k3, kmod, phase0 and cvar; vlock, where the
* filter starts; t_enable, half a cycle before the first divider edge; prefix (1 in the run that finds the lock point, which
* starts the pump's cascode biases from the operating point) and the
* biases vcas and pcas; t_end and t_cap (the largest time step).

.include loop_front.sp

* ------------------------------------------------------------------------------
* Preset held off, pump enabled before the first divider edge
* ------------------------------------------------------------------------------
* Enabled from the start, the PFD would pair the first reference edge with no
* divider edge and give an up pulse of nearly a cycle, some 80 mV on vtune.
vpreset        preset_src   0    0
xpreset        preset preset_src vdd 0 sg13g2_buf_1
venable        enable_src   0    pwl(0 0 {t_enable} 0 {t_enable + 100p} {vddv})
xenable        enable enable_src vdd 0 sg13g2_buf_1
vrst           rst_n        0    pwl(0 0 {t_reset} 0 {t_reset + 100p} {vddv})
vstep          step         0    0

* ------------------------------------------------------------------------------
* Fitted oscillator and divider
* ------------------------------------------------------------------------------
* The DAC is left out, so vmod is held at the fit's centre through the
* DAC's output resistance.
vmsrc          vmsrc        0    0.6
xrmod          vmsrc vmod 0 rppd w=0.5u l=19.4u                                ; 10 kOhm, as the DAC
.include models/vco_divider_model.spice
xosc           vtune vmod boundary highpass clk_div_model update vdd 0 vco_divider_model
+ f0={f0} k1={k1} k2={k2} k3={k3} kmod={kmod} fhp=0 phase0={phase0} cvar={cvar}
xdivbuf        clk_div clk_div_model vdd 0 sg13g2_buf_1

.include loop_logic.sp

.ic v(vtune)={vlock} v(vcp)={vlock} v(xlf.zero)={vlock}
.if (prefix == 0)
.ic v(xcp.vcas)={vcas} v(xcp.pcas)={pcas}
.endif

.save v(clk_ref) v(clk_div_model) v(vtune) i(vprobe) v(up) v(dn) v(xcp.vcas) v(xcp.pcas)
.options trtol=1
.tran 10p {t_end} 0 {t_cap}
.control
run
wrdata settle.txt v(clk_ref) v(clk_div_model) v(vtune)
wrdata pump.txt i(vprobe) v(up) v(dn) v(xcp.vcas) v(xcp.pcas)
.endc
