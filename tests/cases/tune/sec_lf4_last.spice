* sec_lf4_last with round wiring values for the tune tests
* I path: C(ZIP) 20 fF, C(ZIN) 22 fF, C(ZIP,ZIN) 2 fF, Cdm 23 fF
* Q path: C(ZQP) 21 fF, C(ZQN) 21 fF, C(ZQP,ZQN) 2 fF, Cdm 23 fF
* all less the cap_cmim plates; the mean of the paths is 23 fF
.subckt sec_lf4_last ZIP ZIN ZQP ZQN NIP NIN NQP NQN GA GB GR VREF VDD VSS
X1 VSS ZIP cap_cmim l=12.9u w=12.9u m=2
X2 VSS ZIN cap_cmim l=12.9u w=12.9u
X3 VSS ZIN cap_cmim l=12.9u w=12.9u
X4 VSS ZQP cap_cmim l=12.9u w=12.9u m=2
X5 VSS ZQN cap_cmim
+ l=12.9u w=12.9u m=2
X6 VSS VSS cap_cmim l=39.7u w=4u
X7 VDD pgi ZIP VDD sg13_hv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=2u
Rfloat0 net_7 0 1e15
Cw0 ZIP VSS 15f
Cw1 ZIN VSS 0.020p
Cw2 ZQP VSS 18f $ **FLOATING
Cw3 ZQN VSS 19E-15
Cw4 ZIP ZIN 2f
Cw5 ZQP ZQN 2f
Cw6 ZIP ZQP 1f
Cw7 ZIP NIP 2f
Cw8 VDD VSS 0.5p
.ends sec_lf4_last
