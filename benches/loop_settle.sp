* loop_settle: settling and step runs, fitted oscillator and divider

* ==============================================================================
* loop_settle.sp       every block but the oscillator and divider on transistors
* ==============================================================================

* Filled by benches/loop.py through .param values, after vdd: those of
* loop_front.sp and loop_logic.sp; t_release (preset and pump hold), t_reset,
* step_at (the channel or word step); the fitted oscillator's f0, k1, k2, k3,
* kmod, fhp (its ideal high-pass step), phase0 and cvar; the pump's cascode
* biases vcas and pcas; t_end and t_cap (the largest time step).

.include loop_front.sp

* ------------------------------------------------------------------------------
* Preset and pump hold, released together; reset and step inputs
* ------------------------------------------------------------------------------
vpreset        preset_src   0    pwl(0 {vddv} {t_release} {vddv} {t_release + 100p} 0)
xpreset        preset preset_src vdd 0 sg13g2_buf_1
venable        enable_src   0    pwl(0 0 {t_release} 0 {t_release + 100p} {vddv})
xenable        enable enable_src vdd 0 sg13g2_buf_1
vrst           rst_n        0    pwl(0 0 {t_reset} 0 {t_reset + 100p} {vddv})
vstep          step         0    pwl(0 0 {step_at} 0 {step_at + 100p} {vddv})

* ------------------------------------------------------------------------------
* Fitted oscillator and divider, and the divider's output buffer
* ------------------------------------------------------------------------------
.include models/vco_divider_model.spice
xosc           vtune vmod boundary highpass clk_div_model update vdd 0 vco_divider_model
+ f0={f0} k1={k1} k2={k2} k3={k3} kmod={kmod} fhp={fhp} phase0={phase0} cvar={cvar}
xdivbuf        clk_div clk_div_model vdd 0 sg13g2_buf_1

.include loop_logic.sp

* The pump's cascode biases sit on large capacitors and would otherwise take
* a few hundred nanoseconds of switching to settle, which moves the lock point.
.ic v(xcp.vcas)={vcas} v(xcp.pcas)={pcas}

.save v(clk_ref) v(clk_div_model) v(vtune)
.options trtol=1
.tran 10p {t_end} 0 {t_cap}
.control
run
wrdata settle.txt v(clk_ref) v(clk_div_model) v(vtune)
.endc
