* ==============================================================================
* vco_divider_model.spice   fitted oscillator and divider, phase accumulator
* ==============================================================================
* Stands in for vco, coil and divider in the settling runs only. The phase
* node counts oscillator cycles, 1 V a cycle. clk_div rises where the phase
* reaches the boundary node, which the co-simulated wrapper holds at the
* running sum of moduli in oscillator cycles. Six cycles after each edge the
* update output rises and the wrapper adds the modulus in force to the
* boundary, so every divider cycle lasts exactly its modulus in oscillator
* cycles whatever the timing of the bits. f(vtune, vmod) is the polynomial
* fitted to the oscillator bench at the same corner. highpass steps the
* frequency by fhp for the bench's ideal high-pass point, which exists in
* the reference run only.

.subckt vco_divider_model vtune vmod boundary highpass clk_div update vdd vss
+ f0=3.5e9 k1=87e6 k2=0 k3=0 kmod=2e6 fhp=0 vcentre=0.6 vmodcentre=0.6 phase0=0
+ cvar=0.2p cmodvar=30f edge=2 lead=6

* varactor loads
cvar  vtune vss {cvar}
cmod  vmod  vss {cmodvar}

* oscillator frequency
bfreq freq vss v = {f0} + {k1}*(v(vtune)-{vcentre}) + {k2}*(v(vtune)-{vcentre})**2
+ + {k3}*(v(vtune)-{vcentre})**3 + {kmod}*(v(vmod)-{vmodcentre}) + {fhp}*v(highpass)

* phase in oscillator cycles on 1 nF
* The charging current is off in the operating point, and the 1 TOhm path
* only gives the node a DC solution.
bphase vss phase i = (time > 0 ? 1e-9 * v(freq) : 0)
cphase phase vss 1n
rphase phase vss 1T

* clk_div high from the boundary until the wrapper moves it on
* The edge is a ramp linear in phase, so a crossing interpolated between two
* time points inside it is exact. An RC here would ring under trap at the
* 100 ps step and move the crossing by picoseconds.
bclk clk_div vss v = 0.5*v(vdd)*(1 + min(max({edge}*(v(phase) + {phase0} - v(boundary)), -1), 1))

* boundary update request, well clear of both edges
bupd update vss v = 0.5*v(vdd)*(1 + min(max({edge}*(v(phase) + {phase0} - v(boundary) - {lead}), -1), 1))
.ends vco_divider_model
