* corner library stand-in with an expression for cap_carea

.LIB cap_typ
.param cap_carea = 1.1*2.0E-15
.param cap_cpara  = 1.0
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 3.0E-15
.include capacitors_mod.lib
.ENDL cap_wcs
