* model_dac: DAC step against trim and output noise at vmod

* ==============================================================================
* model_dac.sp         DAC LSB at each trim, noise at code zero
* ==============================================================================

* The including deck sets the trim codes trim0, trim1, ... as .csparam
* values, the noise trim and the frequency sweep.

.csparam vhigh       = {vdd}
.csparam trims       = {trims}
.csparam noise_trim  = {noise_trim}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdac   vdd_dac   0 {vdd}
vlogic vdd_logic 0 {vdd}

* ------------------------------------------------------------------------------
* Logic inputs through kit buffers
* ------------------------------------------------------------------------------
vc0  code_source0  0 dc 0 ac 1
vc1  code_source1  0 dc 0
vc2  code_source2  0 dc 0
vc3  code_source3  0 dc 0
vc4  code_source4  0 dc 0
vc5  code_source5  0 dc 0
vc6  code_source6  0 dc 0
vc7  code_source7  0 dc 0
vc8  code_source8  0 dc 0
xbc0  code0  code_source0  vdd_logic 0 sg13g2_buf_1
xbc1  code1  code_source1  vdd_logic 0 sg13g2_buf_1
xbc2  code2  code_source2  vdd_logic 0 sg13g2_buf_1
xbc3  code3  code_source3  vdd_logic 0 sg13g2_buf_1
xbc4  code4  code_source4  vdd_logic 0 sg13g2_buf_1
xbc5  code5  code_source5  vdd_logic 0 sg13g2_buf_1
xbc6  code6  code_source6  vdd_logic 0 sg13g2_buf_1
xbc7  code7  code_source7  vdd_logic 0 sg13g2_buf_1
xbc8  code8  code_source8  vdd_logic 0 sg13g2_buf_1

vt0  trim_source0  0 dc 0
vt1  trim_source1  0 dc 0
vt2  trim_source2  0 dc 0
vt3  trim_source3  0 dc 0
vt4  trim_source4  0 dc 0
vt5  trim_source5  0 dc 0
vt6  trim_source6  0 dc 0
xbt0  trim0  trim_source0  vdd_logic 0 sg13g2_buf_1
xbt1  trim1  trim_source1  vdd_logic 0 sg13g2_buf_1
xbt2  trim2  trim_source2  vdd_logic 0 sg13g2_buf_1
xbt3  trim3  trim_source3  vdd_logic 0 sg13g2_buf_1
xbt4  trim4  trim_source4  vdd_logic 0 sg13g2_buf_1
xbt5  trim5  trim_source5  vdd_logic 0 sg13g2_buf_1
xbt6  trim6  trim_source6  vdd_logic 0 sg13g2_buf_1

ven    enable_source 0 dc {vdd}
xben   enable enable_source vdd_logic 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Device under test and varactor load
* ------------------------------------------------------------------------------
xdut code0 code1 code2 code3 code4 code5 code6 code7 code8
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 enable vmod vdd_dac 0 dac
xvaractor vmod 0 cap_cmim w=4.47u l=4.47u
xwire     vmod 0 cparasitic c=20f

.csparam per_decade = {per_decade}
.csparam f_low      = {f_low}
.csparam f_high     = {f_high}

.options trtol=1

.control

* ------------------------------------------------------------------------------
* Codes +128 and -128 at each trim
* ------------------------------------------------------------------------------
let index = 0
while index < trims
  let trim = trim$&index
  let bit = 0
  while bit < 7
    let level = vhigh * (floor(trim / 2^bit) - 2 * floor(trim / 2^(bit + 1)))
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
  foreach unsigned 128 384
    let bit = 0
    while bit < 9
      let level = vhigh * (floor($unsigned / 2^bit) - 2 * floor($unsigned / 2^(bit + 1)))
      alter vc$&bit dc = $&level
      let bit = bit + 1
    end
    op
    echo "dac $&trim $unsigned $&v(vmod)"
    destroy all
  end
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Code zero at the noise trim
* ------------------------------------------------------------------------------
let bit = 0
while bit < 7
  let level = vhigh * (floor(noise_trim / 2^bit) - 2 * floor(noise_trim / 2^(bit + 1)))
  alter vt$&bit dc = $&level
  let bit = bit + 1
end
let bit = 0
while bit < 9
  alter vc$&bit dc = 0
  let bit = bit + 1
end
op
echo "dac_zero $&v(vmod)"
noise v(vmod) vc0 dec $&per_decade $&f_low $&f_high
setplot previous
wrdata dac_noise.txt onoise_spectrum
.endc
