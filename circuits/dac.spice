* ==============================================================================
* dac.spice            9-bit R-2R modulation DAC, 7-bit reference trim
* ==============================================================================

.subckt dac code0 code1 code2 code3 code4 code5 code6 code7 code8
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 enable vmod vdd vss

* ------------------------------------------------------------------------------
* Logic drivers
* ------------------------------------------------------------------------------

* enable
xie0  enable_bar   enable       vdd vss sg13g2_inv_1
xie1  enable_on    enable_bar   vdd vss sg13g2_inv_1

* code bits, true and complement
xic0  code_bar0    code0        vdd vss sg13g2_inv_1
xic1  code_bar1    code1        vdd vss sg13g2_inv_1
xic2  code_bar2    code2        vdd vss sg13g2_inv_1
xic3  code_bar3    code3        vdd vss sg13g2_inv_1
xic4  code_bar4    code4        vdd vss sg13g2_inv_1
xic5  code_bar5    code5        vdd vss sg13g2_inv_1
xic6  code_bar6    code6        vdd vss sg13g2_inv_1
xic7  code_bar7    code7        vdd vss sg13g2_inv_1
xic8  code_bar8    code8        vdd vss sg13g2_inv_1
xit0  code_true0   code_bar0    vdd vss sg13g2_inv_1
xit1  code_true1   code_bar1    vdd vss sg13g2_inv_1
xit2  code_true2   code_bar2    vdd vss sg13g2_inv_1
xit3  code_true3   code_bar3    vdd vss sg13g2_inv_1
xit4  code_true4   code_bar4    vdd vss sg13g2_inv_1
xit5  code_true5   code_bar5    vdd vss sg13g2_inv_1
xit6  code_true6   code_bar6    vdd vss sg13g2_inv_1
xit7  code_true7   code_bar7    vdd vss sg13g2_inv_1
xit8  code_true8   code_bar8    vdd vss sg13g2_inv_1

* trim bits, active low to the PMOS switches
xir0  trim_bar0    trim0        vdd vss sg13g2_inv_1
xir1  trim_bar1    trim1        vdd vss sg13g2_inv_1
xir2  trim_bar2    trim2        vdd vss sg13g2_inv_1
xir3  trim_bar3    trim3        vdd vss sg13g2_inv_1
xir4  trim_bar4    trim4        vdd vss sg13g2_inv_1
xir5  trim_bar5    trim5        vdd vss sg13g2_inv_1
xir6  trim_bar6    trim6        vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Reference current and cascode bias
* ------------------------------------------------------------------------------

xmref  ref_gate ref_gate vdd      vdd sg13_lv_pmos w=1u l=2u ng=1 m=120 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; lsb room at fast corner
xrref0 ref_gate bias_p   vss      rppd w=1u l=207u                                                         ; pmos cascode gate
xrref1 bias_p   bias_n   vss      rppd w=1u l=12u                                                          ; nmos cascode gate
xrref2 bias_n   ref_tap  vss      rppd w=1u l=90u                                                          ; leg cascode gate
xrref3 ref_tap  ref_foot vss      rppd w=1u l=197u                                                         ; sets current from vdd
xmren  ref_foot enable_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; enable switch, low drop
xmrup  ref_gate enable_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; mirrors off when disabled
xcref  ref_tap  vss cap_cmim w=6u l=6u                                                                    ; cascode gate bypass
xcbp   bias_p   vss cap_cmim w=6u l=6u                                                                    ; cascode gate bypass
xcbn   bias_n   vss cap_cmim w=6u l=6u                                                                    ; cascode gate bypass

* ------------------------------------------------------------------------------
* Trim array, 0.6 to 1.8 of nominal
* ------------------------------------------------------------------------------

* One unit is 1/211 of the nominal ladder current, so the fixed 127 units give
* 0.602 and each trim step adds two units (0.95%).
xmtb  trim_base ref_gate vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=127 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; fixed 0.6 share
xmt0  trim_src0 ref_gate vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=2   ad=0.34p as=0.34p pd=2.68u ps=2.68u ; trim lsb
xmt1  trim_src1 ref_gate vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=4   ad=0.34p as=0.34p pd=2.68u ps=2.68u ; binary weight
xmt2  trim_src2 ref_gate vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=8   ad=0.34p as=0.34p pd=2.68u ps=2.68u ; binary weight
xmt3  trim_src3 ref_gate vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=16  ad=0.34p as=0.34p pd=2.68u ps=2.68u ; binary weight
xmt4  trim_src4 ref_gate vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=32  ad=0.34p as=0.34p pd=2.68u ps=2.68u ; binary weight
xmt5  trim_src5 ref_gate vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=64  ad=0.34p as=0.34p pd=2.68u ps=2.68u ; binary weight
xmt6  trim_src6 ref_gate vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=128 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; trim msb

* The fixed share has its own switch, held on, so every branch sees the same drop.
xmsb  top vss       trim_base vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drop matches trim switches
xms0  top trim_bar0 trim_src0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; trim switch
xms1  top trim_bar1 trim_src1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; trim switch
xms2  top trim_bar2 trim_src2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; trim switch
xms3  top trim_bar3 trim_src3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; trim switch
xms4  top trim_bar4 trim_src4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; trim switch
xms5  top trim_bar5 trim_src5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; trim switch
xms6  top trim_bar6 trim_src6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; trim switch
xwtop top vss cparasitic c=5f

* ------------------------------------------------------------------------------
* R-2R ladder, R = 9.9 kohm
* ------------------------------------------------------------------------------

* series arms
xra8  top     ladder7 vss rppd w=1u l=38u
xra7  ladder7 ladder6 vss rppd w=1u l=38u
xra6  ladder6 ladder5 vss rppd w=1u l=38u
xra5  ladder5 ladder4 vss rppd w=1u l=38u
xra4  ladder4 ladder3 vss rppd w=1u l=38u
xra3  ladder3 ladder2 vss rppd w=1u l=38u
xra2  ladder2 ladder1 vss rppd w=1u l=38u
xra1  ladder1 ladder0 vss rppd w=1u l=38u

* legs, two units in series for an exact 2R
xrl8a top     mid8    vss rppd w=1u l=38u
xrl8b mid8    leg8    vss rppd w=1u l=38u
xrl7a ladder7 mid7    vss rppd w=1u l=38u
xrl7b mid7    leg7    vss rppd w=1u l=38u
xrl6a ladder6 mid6    vss rppd w=1u l=38u
xrl6b mid6    leg6    vss rppd w=1u l=38u
xrl5a ladder5 mid5    vss rppd w=1u l=38u
xrl5b mid5    leg5    vss rppd w=1u l=38u
xrl4a ladder4 mid4    vss rppd w=1u l=38u
xrl4b mid4    leg4    vss rppd w=1u l=38u
xrl3a ladder3 mid3    vss rppd w=1u l=38u
xrl3b mid3    leg3    vss rppd w=1u l=38u
xrl2a ladder2 mid2    vss rppd w=1u l=38u
xrl2b mid2    leg2    vss rppd w=1u l=38u
xrl1a ladder1 mid1    vss rppd w=1u l=38u
xrl1b mid1    leg1    vss rppd w=1u l=38u
xrl0a ladder0 mid0    vss rppd w=1u l=38u
xrl0b mid0    leg0    vss rppd w=1u l=38u
xrlta ladder0 midt    vss rppd w=1u l=38u
xrltb midt    legt    vss rppd w=1u l=38u

* ------------------------------------------------------------------------------
* Leg cascodes
* ------------------------------------------------------------------------------

* Each cascode is sized to its leg current, so every leg foot sits at the same
* voltage and the ladder divides by its resistors alone.
xmc8  steer8 ref_tap leg8 vdd sg13_lv_pmos w=1u l=2u ng=1 m=256 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; leg current 1/2
xmc7  steer7 ref_tap leg7 vdd sg13_lv_pmos w=1u l=2u ng=1 m=128 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; leg current 1/4
xmc6  steer6 ref_tap leg6 vdd sg13_lv_pmos w=1u l=2u ng=1 m=64  ad=0.34p as=0.34p pd=2.68u ps=2.68u ; leg current 1/8
xmc5  steer5 ref_tap leg5 vdd sg13_lv_pmos w=1u l=2u ng=1 m=32  ad=0.34p as=0.34p pd=2.68u ps=2.68u ; leg current 1/16
xmc4  steer4 ref_tap leg4 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16  ad=0.34p as=0.34p pd=2.68u ps=2.68u ; leg current 1/32
xmc3  steer3 ref_tap leg3 vdd sg13_lv_pmos w=1u l=2u ng=1 m=8   ad=0.34p as=0.34p pd=2.68u ps=2.68u ; leg current 1/64
xmc2  steer2 ref_tap leg2 vdd sg13_lv_pmos w=1u l=2u ng=1 m=4   ad=0.34p as=0.34p pd=2.68u ps=2.68u ; leg current 1/128
xmc1  steer1 ref_tap leg1 vdd sg13_lv_pmos w=1u l=2u ng=1 m=2   ad=0.34p as=0.34p pd=2.68u ps=2.68u ; leg current 1/256
xmc0  steer0 ref_tap leg0 vdd sg13_lv_pmos w=1u l=2u ng=1 m=1   ad=0.34p as=0.34p pd=2.68u ps=2.68u ; leg current 1/512
xmct  steert ref_tap legt vdd sg13_lv_pmos w=1u l=2u ng=1 m=1   ad=0.34p as=0.34p pd=2.68u ps=2.68u ; termination leg

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

* The sign bit steers to sum_n when set and the termination leg always goes to
* sum_n, so the current into sum_p less that into sum_n is twice the code in
* leg units and is zero at code zero.
xmp8  steer8 code_bar8  sum_p vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; sign, inverted
xmn8  steer8 code_true8 sum_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; sign, inverted
xmp7  steer7 code_true7 sum_p vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmn7  steer7 code_bar7  sum_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmp6  steer6 code_true6 sum_p vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmn6  steer6 code_bar6  sum_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmp5  steer5 code_true5 sum_p vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmn5  steer5 code_bar5  sum_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmp4  steer4 code_true4 sum_p vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmn4  steer4 code_bar4  sum_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmp3  steer3 code_true3 sum_p vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmn3  steer3 code_bar3  sum_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmp2  steer2 code_true2 sum_p vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmn2  steer2 code_bar2  sum_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmp1  steer1 code_true1 sum_p vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmn1  steer1 code_bar1  sum_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmp0  steer0 code_true0 sum_p vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmn0  steer0 code_bar0  sum_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; low ron after cascode
xmnt  steert vdd        sum_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; always on
xwsp  sum_p vss cparasitic c=5f
xwsn  sum_n vss cparasitic c=5f

* ------------------------------------------------------------------------------
* Current sum into vmod
* ------------------------------------------------------------------------------

* Each mirror is a low-voltage cascode, so the diode and output devices sit
* at nearly the same drain voltage. The nmos cascode gate (about 0.48 V) is a
* compromise: higher starves the lower devices at full scale on the slow corner,
* lower drops the diode-side cascode into triode at a quarter scale.
xmdp  sum_low_p  sum_p  vss        vss sg13_lv_nmos w=2u l=2u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; small gate, fast fold
xmdpc sum_p      bias_n sum_low_p  vss sg13_lv_nmos w=2u l=4u ng=1 m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; pins diode drain
xmfp  fold_low   sum_p  vss        vss sg13_lv_nmos w=2u l=2u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; unity copy of sum_p
xmfpc fold       bias_n fold_low   vss sg13_lv_nmos w=2u l=4u ng=1 m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches diode cascode
xmdn  sum_low_n  sum_n  vss        vss sg13_lv_nmos w=2u l=2u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches sum_p diode
xmdnc sum_n      bias_n sum_low_n  vss sg13_lv_nmos w=2u l=4u ng=1 m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; pins diode drain
xmon  out_low_n  sum_n  vss        vss sg13_lv_nmos w=2u l=2u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; sinks sum_n
xmonc vmod       bias_n out_low_n  vss sg13_lv_nmos w=2u l=4u ng=1 m=32 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; high output resistance
xmfd  fold_high  fold   vdd        vdd sg13_lv_pmos w=2u l=2u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; pmos fold diode
xmfdc fold       bias_p fold_high  vdd sg13_lv_pmos w=2u l=1u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; pins diode drain
xmop  out_high_p fold   vdd        vdd sg13_lv_pmos w=2u l=2u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; sources sum_p
xmopc vmod       bias_p out_high_p vdd sg13_lv_pmos w=2u l=1u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; high output resistance

* idle clamps
xmzp  sum_p enable_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; no leakage when disabled
xmzn  sum_n enable_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; no leakage when disabled
xmzf  fold  enable_on  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; no leakage when disabled

* ------------------------------------------------------------------------------
* Mid level and output pole
* ------------------------------------------------------------------------------

* The divider Thevenin resistance (9.9 kohm) with the shunt capacitor sets the
* output pole and the voltage of one code.
xrmu  vdd  vmod vss rppd w=1u l=76u   ; upper half, 19.7 kohm
xrmd  vmod vss  vss rppd w=1u l=76u   ; lower half, 19.7 kohm
xcout vmod vss  cap_cmim w=35u l=35u  ; pole near 8 MHz
xwout vmod vss  cparasitic c=5f

.ends dac
