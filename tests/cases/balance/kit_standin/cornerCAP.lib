* corner library stand-in

.LIB cap_typ
.param cap_carea = 2.0E-15
.param cap_cpara  = 1.0
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 3.0E-15
.include capacitors_mod.lib
.ENDL cap_wcs
