* Z nodes in balance, every figure 0; the values are written in several forms
.subckt other A B
C1 A B 1p
.ends other

.subckt cs1 IIP IIN IQP IQN OIP OIN OQP OQN IBA IBB IREF VDD VSS
X1 VSS IIP cap_cmim l=12.9u w=12.9u
X2 VSS IIP cap_cmim l=12.9u w=12.9u
X3 VSS IIP cap_cmim l=12.9u w=12.9u
X4 VSS IIP cap_cmim l=12.9u w=12.9u
X5 VSS IIN cap_cmim l=12.9u w=12.9u
X6 VSS IIN cap_cmim l=12.9u w=12.9u
X7 VSS IIN cap_cmim
+ l=12.9u w=12.9u
X8 VSS IIN cap_cmim l = 12.9e-6 w = 12.9E-6
X9 VSS iqp cap_cmim l=12.9u w=12.9u m=2
X10 VSS IQP CAP_CMIM l=12.9u w=12.9u m=2
X11 VSS IQN cap_cmim l=12.9u w=12.9u m=4
X12 VSS VSS cap_cmim l=39.7u w=4u
X13 VDD pgi IIP VDD sg13_hv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=2u
Rfloat0 net_7 0 1e15
Cw0 IIP VSS 15.284f
Cw1 IIN VSS 0.015284p
Cw2 IQP VSS 15.284e-15 $ **FLOATING
Cw3 IQN VSS 15284E-18
Cw4 IIP IIN 26f
Cw5 IQP IQN
+ 26F
Cw6 IIP IQP 1f
Cw7 IIN IQN 1f
Cw8 IIP IQN 1f
Cw9 IIN IQP 1f
Cw10 VSS VSS 3f
Cw11 VDD VSS 0.5p
Cw12 IIP IIP 5f
.ends cs1
