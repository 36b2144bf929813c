* model_jitter: edge noise of squarer, PFD input and divider output stages

* ==============================================================================
* model_jitter.sp      node noise of the clock stages at their switching points
* ==============================================================================

* The including deck sets the CML common mode of the divider's converter and
* the frequency sweep.

vsup   vdd     0  {vdd}
vlogic vlogic  0  {vdd}

* ------------------------------------------------------------------------------
* Squarer, self-biased at its first stage's trip point
* ------------------------------------------------------------------------------
vref      ref_src   0        dc 0.6 ac 1
rref      ref_src   ref_in   50
xsq       ref_in    clk_ref  vdd 0 ref_squarer
xw_ref    clk_ref   0        cparasitic c=10f
xsq_load  clk_ref   held_div enable_held up_sq dn_sq vdd 0 pfd

* ------------------------------------------------------------------------------
* PFD with both clock inputs at their buffers' thresholds
* ------------------------------------------------------------------------------
vref_hold   ref_hold  0  dc 0.6 ac 1
vdiv_hold   div_hold  0  0
xpfd        ref_hold  div_hold  enable_held up dn vdd 0 pfd
vheld_div   held_div  0  0
ven         en_src    0  {vdd}
xben        enable_held en_src vlogic 0 sg13g2_buf_1
vzero       zero      0  0

* ------------------------------------------------------------------------------
* Divider converter at zero input difference and output buffer at threshold
* ------------------------------------------------------------------------------
vcml_p      cml_p     0  dc {cml_level} ac 1
vcml_n      cml_n     0  {cml_level}
xconv       cml_p cml_n clk2 vdd 0 cml_to_cmos
xw_clk2     clk2      0  cparasitic c=5f
xtspc       clk2 vdd zero zero out2 mod2 vdd 0 div23_tspc
vout_hold   out_hold  0  dc 0.6 ac 1
xbufout     clk_div   out_hold  vdd 0 sg13g2_buf_2
xw_clk_div  clk_div   0  cparasitic c=10f
xdiv_load   div_load  clk_div   vlogic 0 sg13g2_buf_2

.csparam supply     = {vdd}
.csparam per_decade = {per_decade}
.csparam f_low      = {f_low}
.csparam f_high     = {f_high}

.options trtol=1

.control

* thresholds, each where the stage's output crosses half the supply
let half = supply/2
dc vref_hold 0.4 0.8 5m
meas dc ref_threshold when v(xpfd.ref_buf)=half cross=1
set ref_level = "$&ref_threshold"
dc vout_hold 0.4 0.8 5m
meas dc out_threshold when v(clk_div)=half cross=1
set out_level = "$&out_threshold"
alter vref_hold dc = $ref_level

alter vout_hold dc = $out_level
echo "threshold $ref_level $out_level"

op
echo "levels $&v(xsq.amp_out) $&v(xpfd.ref_buf) $&v(xconv.amp) $&v(clk_div)"
noise v(xsq.amp_out) vref dec $&per_decade $&f_low $&f_high
setplot previous
wrdata squarer_noise.txt inoise_spectrum
noise v(xpfd.ref_buf) vref_hold dec $&per_decade $&f_low $&f_high
setplot previous
wrdata pfd_noise.txt inoise_spectrum
noise v(xconv.amp) vcml_p dec $&per_decade $&f_low $&f_high
setplot previous
wrdata converter_noise.txt inoise_spectrum
noise v(clk_div) vout_hold dec $&per_decade $&f_low $&f_high
setplot previous
wrdata buffer_noise.txt inoise_spectrum
.endc
