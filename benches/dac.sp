DAC transfer, trim range and output pole

* ==============================================================================
* dac.sp               modulation DAC transfer and output pole
* ==============================================================================

.options method=trap trtol=1
.csparam vhigh = {vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdac   vdd_dac   0 {vdd}
vlogic vdd_logic 0 {vdd}

* ------------------------------------------------------------------------------
* Logic inputs through kit buffers
* ------------------------------------------------------------------------------

* code, bit 7 steps at 100 ns for the pole
vc0  code_source0  0 dc 0
vc1  code_source1  0 dc 0
vc2  code_source2  0 dc 0
vc3  code_source3  0 dc 0
vc4  code_source4  0 dc 0
vc5  code_source5  0 dc 0
vc6  code_source6  0 dc 0
vc7  code_source7  0 dc 0 pwl(0 0 100n 0 100.05n {vdd})
vc8  code_source8  0 dc 0

rc0  code_source0  code_in0  200
rc1  code_source1  code_in1  200
rc2  code_source2  code_in2  200
rc3  code_source3  code_in3  200
rc4  code_source4  code_in4  200
rc5  code_source5  code_in5  200
rc6  code_source6  code_in6  200
rc7  code_source7  code_in7  200
rc8  code_source8  code_in8  200

xbc0  code0  code_in0  vdd_logic 0 sg13g2_buf_1
xbc1  code1  code_in1  vdd_logic 0 sg13g2_buf_1
xbc2  code2  code_in2  vdd_logic 0 sg13g2_buf_1
xbc3  code3  code_in3  vdd_logic 0 sg13g2_buf_1
xbc4  code4  code_in4  vdd_logic 0 sg13g2_buf_1
xbc5  code5  code_in5  vdd_logic 0 sg13g2_buf_1
xbc6  code6  code_in6  vdd_logic 0 sg13g2_buf_1
xbc7  code7  code_in7  vdd_logic 0 sg13g2_buf_1
xbc8  code8  code_in8  vdd_logic 0 sg13g2_buf_1

* trim
vt0  trim_source0  0 dc 0
vt1  trim_source1  0 dc 0
vt2  trim_source2  0 dc 0
vt3  trim_source3  0 dc 0
vt4  trim_source4  0 dc 0
vt5  trim_source5  0 dc 0
vt6  trim_source6  0 dc 0

rt0  trim_source0  trim_in0  200
rt1  trim_source1  trim_in1  200
rt2  trim_source2  trim_in2  200
rt3  trim_source3  trim_in3  200
rt4  trim_source4  trim_in4  200
rt5  trim_source5  trim_in5  200
rt6  trim_source6  trim_in6  200

xbt0  trim0  trim_in0  vdd_logic 0 sg13g2_buf_1
xbt1  trim1  trim_in1  vdd_logic 0 sg13g2_buf_1
xbt2  trim2  trim_in2  vdd_logic 0 sg13g2_buf_1
xbt3  trim3  trim_in3  vdd_logic 0 sg13g2_buf_1
xbt4  trim4  trim_in4  vdd_logic 0 sg13g2_buf_1
xbt5  trim5  trim_in5  vdd_logic 0 sg13g2_buf_1
xbt6  trim6  trim_in6  vdd_logic 0 sg13g2_buf_1

* enable
ven    enable_source 0 dc 0
ren    enable_source enable_in 200
xben   enable enable_in vdd_logic 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Device under test and varactor load
* ------------------------------------------------------------------------------

xdut code0 code1 code2 code3 code4 code5 code6 code7 code8
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 enable vmod vdd_dac 0 dac

xvaractor vmod 0 cap_cmim w=4.47u l=4.47u
xwire     vmod 0 cparasitic c=20f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Transfer at trims 0, 42 and 127
* ------------------------------------------------------------------------------

alter ven dc = $&vhigh

* trim 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vt6 dc = 0
foreach unsigned 257 384 511 0 1 128 255
  let bit = 0
  while bit < 9
    let level = vhigh * (floor($unsigned / 2^bit) - 2 * floor($unsigned / 2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  op
  set vmod0_$unsigned = "$&v(vmod)"
end

* code zero again, with the supply and then disabled
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
op
set supply0 = "$&i(vdac)"
alter ven dc = 0
op
set off0 = "$&v(vmod)"
alter ven dc = $&vhigh

* trim 42
alter vt0 dc = 0
alter vt1 dc = $&vhigh
alter vt2 dc = 0
alter vt3 dc = $&vhigh
alter vt4 dc = 0
alter vt5 dc = $&vhigh
alter vt6 dc = 0
foreach unsigned 257 384 511 0 1 128 255
  let bit = 0
  while bit < 9
    let level = vhigh * (floor($unsigned / 2^bit) - 2 * floor($unsigned / 2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  op
  set vmod42_$unsigned = "$&v(vmod)"
end

* code zero again, with the supply and then disabled
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
op
set supply42 = "$&i(vdac)"
alter ven dc = 0
op
set off42 = "$&v(vmod)"
alter ven dc = $&vhigh

* trim 127
alter vt0 dc = $&vhigh
alter vt1 dc = $&vhigh
alter vt2 dc = $&vhigh
alter vt3 dc = $&vhigh
alter vt4 dc = $&vhigh
alter vt5 dc = $&vhigh
alter vt6 dc = $&vhigh
foreach unsigned 257 384 511 0 1 128 255
  let bit = 0
  while bit < 9
    let level = vhigh * (floor($unsigned / 2^bit) - 2 * floor($unsigned / 2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  op
  set vmod127_$unsigned = "$&v(vmod)"
end

* code zero again, with the supply and then disabled
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
alter vc8 dc = 0
op
set supply127 = "$&i(vdac)"
alter ven dc = 0
op
set off127 = "$&v(vmod)"
alter ven dc = $&vhigh

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* A code's place in each row: -255 -128 -1 0 1 128 255.
let signed = vector(7)
let signed[0] = -255
let signed[1] = -128
let signed[2] = -1
let signed[3] = 0
let signed[4] = 1
let signed[5] = 128
let signed[6] = 255

let row0 = vector(7)
let row0[0] = $vmod0_257
let row0[1] = $vmod0_384
let row0[2] = $vmod0_511
let row0[3] = $vmod0_0
let row0[4] = $vmod0_1
let row0[5] = $vmod0_128
let row0[6] = $vmod0_255
let lsb0 = (row0[6] - row0[0]) / 510
let line0 = row0[0] + lsb0 * (signed + 255)
let inl0 = vecmax(abs(row0 - line0)) / lsb0
let zero0 = abs(row0[3] - $off0)

let row42 = vector(7)
let row42[0] = $vmod42_257
let row42[1] = $vmod42_384
let row42[2] = $vmod42_511
let row42[3] = $vmod42_0
let row42[4] = $vmod42_1
let row42[5] = $vmod42_128
let row42[6] = $vmod42_255
let lsb42 = (row42[6] - row42[0]) / 510
let line42 = row42[0] + lsb42 * (signed + 255)
let inl42 = vecmax(abs(row42 - line42)) / lsb42
let zero42 = abs(row42[3] - $off42)

let row127 = vector(7)
let row127[0] = $vmod127_257
let row127[1] = $vmod127_384
let row127[2] = $vmod127_511
let row127[3] = $vmod127_0
let row127[4] = $vmod127_1
let row127[5] = $vmod127_128
let row127[6] = $vmod127_255
let lsb127 = (row127[6] - row127[0]) / 510
let line127 = row127[0] + lsb127 * (signed + 255)
let inl127 = vecmax(abs(row127 - line127)) / lsb127
let zero127 = abs(row127[3] - $off127)

let lsb_mv = 1000 * lsb42
let gain_ratio_trim0 = lsb0 / lsb42
let gain_ratio_trim127 = lsb127 / lsb42
let vmod_zero_v = row42[3]
let spread = vector(3)
let spread[0] = zero0
let spread[1] = zero42
let spread[2] = zero127
let zero_enable_mv = 1000 * vecmax(spread)
let lowest = vector(3)
let highest = vector(3)
let lowest[0] = vecmin(row0)
let lowest[1] = vecmin(row42)
let lowest[2] = vecmin(row127)
let highest[0] = vecmax(row0)
let highest[1] = vecmax(row42)
let highest[2] = vecmax(row127)
let vmod_min_v = vecmin(lowest)
let vmod_max_v = vecmax(highest)
let spread[0] = inl0
let spread[1] = inl42
let spread[2] = inl127
let inl_lsb = vecmax(spread)
let supply_ma = -1000 * $supply42
let supply_max_ma = -1000 * $supply127

echo "lsb_mv = $&lsb_mv"
echo "gain_ratio_trim0 = $&gain_ratio_trim0"
echo "gain_ratio_trim127 = $&gain_ratio_trim127"
echo "vmod_zero_v = $&vmod_zero_v"
echo "zero_enable_mv = $&zero_enable_mv"
echo "vmod_min_v = $&vmod_min_v"
echo "vmod_max_v = $&vmod_max_v"
echo "inl_lsb = $&inl_lsb"
echo "supply_ma = $&supply_ma"
echo "supply_max_ma = $&supply_max_ma"
print row0 row42 row127

* ------------------------------------------------------------------------------
* Output pole from a 0 to 128 step at trim 42
* ------------------------------------------------------------------------------

alter vt0 dc = 0
alter vt1 dc = $&vhigh
alter vt2 dc = 0
alter vt3 dc = $&vhigh
alter vt4 dc = 0
alter vt5 dc = $&vhigh
alter vt6 dc = 0
tran 0.5n 400n
let start = $vmod42_0
let target = $vmod42_128
let low_level = start + 0.1 * (target - start)
let high_level = start + 0.9 * (target - start)
let t_low = -1
let t_high = -1
meas tran t_low when v(vmod) = $&low_level rise = 1
meas tran t_high when v(vmod) = $&high_level rise = 1
if t_low > 0 and t_high > t_low
  let pole_mhz = 0.35 / (t_high - t_low) / 1e6
else
  let pole_mhz = 0
end

echo "pole_mhz = $&pole_mhz"
.endc

.end
