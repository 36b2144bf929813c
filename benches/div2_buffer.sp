div2_buffer bench, divide-by-2 and output buffer from the tank

* ==============================================================================
* div2_buffer.sp       divide-by-2 and buffer from a 3.5 GHz tank
* ==============================================================================

.param clock_freq = 3.5e9
.param clock_amp  = 0.3
.param clock_cm   = 0.6

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsupply_div    vdd_div      0          {vdd}
vsupply_buf    vdd_buf      0          {vdd}

* ------------------------------------------------------------------------------
* Tank source
* ------------------------------------------------------------------------------
vclock_p       source_p     0          sin({clock_cm} {clock_amp}  {clock_freq})
vclock_n       source_n     0          sin({clock_cm} {-clock_amp} {clock_freq})
rsource_p      source_p     tank_p     50
rsource_n      source_n     tank_n     50
xw_tank_p      tank_p       0          cparasitic c=20f
xw_tank_n      tank_n       0          cparasitic c=20f
vsense_p       tank_p       clock_p    0
vsense_n       tank_n       clock_n    0

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xdiv           clock_p clock_n carrier_p carrier_n vdd_div 0 div2_cml
xbuf           carrier_p carrier_n lo_p lo_n vdd_buf 0 out_buffer
xload_p        lo_p         0          cap_cmim  w=12.91u l=12.91u
xload_n        lo_n         0          cap_cmim  w=12.91u l=12.91u

* A balanced divider has a metastable operating point that the transient
* never leaves, so the master latch starts from a set state.
.ic v(xdiv.master_p)=1.2 v(xdiv.master_n)=0.8

.options method=trap klu trtol=1

.control
set num_threads=1

* 3.5 GHz
tran 1p 17n 0 1p
wrdata div2_buffer_3g5.dat v(lo_p,lo_n) v(carrier_p,carrier_n) i(vsupply_div) i(vsupply_buf) v(clock_p) i(vsense_p)

* 4.0 GHz
alterparam clock_freq = 4e9
reset
tran 1p 17n 0 1p
wrdata div2_buffer_4g0.dat v(lo_p,lo_n) v(carrier_p,carrier_n) i(vsupply_div) i(vsupply_buf) v(clock_p) i(vsense_p)
.endc

.end
