* cap_cmim stand-in with values unlike the kit's

.model cmim_core C (TC1=0 TNOM=27
+ CJ=cap_carea CJSW=50E-18)

.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param sf=1E-6
.param ic=1E10
R1 PLUS 1 r=55m
.if (ic>1E9)
  C1 1 MINUS cmim_core l=l/sf w=w/sf scale=1
.else
  C1 1 MINUS cmim_core l=l/sf w=w/sf ic=ic scale=1
.endif
.ends cap_cmim
