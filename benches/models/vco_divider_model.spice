* ==============================================================================
* vco_divider_model.spice   fitted oscillator and divider, phase accumulator
* ==============================================================================
* Stands in for vco, coil and divider in the settling runs only. The phase
* node counts divider cycles; clk_div rises each time it passes an integer.
* f(vtune, vmod) is the polynomial fitted to the oscillator bench at the same
* corner, and the modulus comes from the logic's modulus bits (1 V levels).

.subckt vco_divider_model vtune vmod m0 m1 m2 m3 clk_div vdd vss
+ f0=3.5e9 k1=87e6 k2=0 k3=0 kmod=2e6 vcentre=0.6 vmodcentre=0.6 phase0=0 cvar=0.2p cmodvar=30f

* varactor loads
cvar  vtune vss {cvar}
cmod  vmod  vss {cmodvar}

* oscillator frequency and modulus
bfreq freq vss v = {f0} + {k1}*(v(vtune)-{vcentre}) + {k2}*(v(vtune)-{vcentre})**2
+ + {k3}*(v(vtune)-{vcentre})**3 + {kmod}*(v(vmod)-{vmodcentre})
bmod  modulus vss v = 16 + v(m0) + 2*v(m1) + 4*v(m2) + 8*v(m3)

* phase in divider cycles, scaled 1 V a cycle on 1 nF
* The charging current is off in the operating point, and the 1 TOhm path
* only gives the node a DC solution.
bphase vss phase i = (time > 0 ? 1e-9 * v(freq) / v(modulus) : 0)
cphase phase vss 1n
rphase phase vss 1T

* clk_div, rising where the phase passes an integer
bclk clk_raw vss v = 0.5*v(vdd)*(1 + tanh(8*sin(2*pi*(v(phase) + {phase0}))))
rclk clk_raw clk_div 200
cclk clk_div vss 2f
.ends vco_divider_model
