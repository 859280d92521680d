* sec_lf4_inner with round wiring values for the tune tests
* I path: C(ZIP) 25 fF, C(ZIN) 27 fF, C(ZIP,ZIN) 5 fF, Cdm 31 fF
* Q path: C(ZQP) 25 fF, C(ZQN) 31 fF, C(ZQP,ZQN) 7 fF, Cdm 35 fF
* all less the cap_cmim plates; the mean of the paths is 33 fF
.subckt sec_lf4_inner ZIP ZIN ZQP ZQN NIP NIN NQP NQN PIP PIN PQP PQN GA GB GR VREF VDD VSS
X1 VSS ZIP cap_cmim l=12.9u w=12.9u m=4
X2 VSS ZIN cap_cmim l=12.9u w=12.9u m=4
X3 VSS ZQP cap_cmim l=12.9u w=12.9u m=4
X4 VSS ZQN cap_cmim l=12.9u w=12.9u m=4
Cw0 ZIP VSS 20f
Cw1 ZIN VSS 20f
Cw2 ZQP VSS 18f
Cw3 ZQN VSS 22f
Cw4 ZIP ZIN 5f
Cw5 ZQP ZQN 7f
Cw6 ZIN ZQN 2f
Cw7 PIP GB 3f
.ends sec_lf4_inner
