* ==============================================================================
* coil.spice           pi model of the 1 nH differential tank coil
* ==============================================================================

.subckt coil tank_p tank_n vss

* The kit has no inductor model, so the coil is drawn with plain L, R and C
* elements until an extracted model of the spiral takes its place.

* ------------------------------------------------------------------------------
* Series branch
* ------------------------------------------------------------------------------
l_coil         tank_p       coil_mid     1n                 ; 1 nH differential
r_coil         coil_mid     tank_n       2.2                ; Q 10 at 3.5 GHz

* ------------------------------------------------------------------------------
* Substrate shunt
* ------------------------------------------------------------------------------
c_sub_p        tank_p       vss          50f                ; spiral to substrate
c_sub_n        tank_n       vss          50f

.ends coil
