* Z nets named as in the lf4 sections, I path Z+ heavier by 1.01 %, Q path Z- by 0.40 %
.subckt sec_lf4_first ZIP ZIN ZQP ZQN NIP NIN NQP NQN GA GB GR VREF VDD VSS
X1 VSS ZIP cap_cmim l=12.9u w=12.9u
X2 VSS ZIP cap_cmim l=12.9u w=12.9u
X3 VSS ZIP cap_cmim l=12.9u w=12.9u
X4 VSS ZIP cap_cmim l=12.9u w=12.9u
X5 VSS ZIN cap_cmim l=12.9u w=12.9u
X6 VSS ZIN cap_cmim l=12.9u w=12.9u
X7 VSS ZIN cap_cmim l=12.9u w=12.9u
X8 VSS ZIN cap_cmim l=12.9u w=12.9u
X9 VSS ZQP cap_cmim l=12.9u w=12.9u
X10 VSS ZQP cap_cmim l=12.9u w=12.9u
X11 VSS ZQP cap_cmim l=12.9u w=12.9u
X12 VSS ZQP cap_cmim l=12.9u w=12.9u
X13 VSS ZQN cap_cmim l=12.9u w=12.9u
X14 VSS ZQN cap_cmim l=12.9u w=12.9u
X15 VSS ZQN cap_cmim l=12.9u w=12.9u
X16 VSS ZQN cap_cmim l=12.9u w=12.9u
X17 VSS VSS cap_cmim l=39.7u w=4u
X18 VDD pgi ZIP VDD sg13_hv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=2u
Rfloat0 net_7 0 1e15
Cw0 ZIP VSS 15.284f
Cw1 ZIN VSS 15.284f
Cw2 ZQP VSS 15.284f
Cw3 ZQN VSS 15.284f
Cw4 ZIP ZIN 26f
Cw5 ZQP ZQN 26f
Cw6 ZIP ZQP 1f
Cw7 ZIN ZQN 1f
Cw8 ZIP ZQN 1f
Cw9 ZIN ZQP 1f
Cw10 ZIP VSS 10.66f
Cw11 ZQN VSS 4.2f
.ends sec_lf4_first
