* I path Z+ heavier by 1.01 % and same-side couplings 5.33 fF above the crossed ones
.subckt cs1 IIP IIN IQP IQN OIP OIN OQP OQN IBA IBB IREF VDD VSS
X1 VSS IIP cap_cmim l=12.9u w=12.9u
X2 VSS IIP cap_cmim l=12.9u w=12.9u
X3 VSS IIP cap_cmim l=12.9u w=12.9u
X4 VSS IIP cap_cmim l=12.9u w=12.9u
X5 VSS IIN cap_cmim l=12.9u w=12.9u
X6 VSS IIN cap_cmim l=12.9u w=12.9u
X7 VSS IIN cap_cmim l=12.9u w=12.9u
X8 VSS IIN cap_cmim l=12.9u w=12.9u
X9 VSS IQP cap_cmim l=12.9u w=12.9u
X10 VSS IQP cap_cmim l=12.9u w=12.9u
X11 VSS IQP cap_cmim l=12.9u w=12.9u
X12 VSS IQP cap_cmim l=12.9u w=12.9u
X13 VSS IQN cap_cmim l=12.9u w=12.9u
X14 VSS IQN cap_cmim l=12.9u w=12.9u
X15 VSS IQN cap_cmim l=12.9u w=12.9u
X16 VSS IQN cap_cmim l=12.9u w=12.9u
X17 VSS VSS cap_cmim l=39.7u w=4u
X18 VDD pgi IIP VDD sg13_hv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=2u
Rfloat0 net_7 0 1e15
Cw0 IIP VSS 15.284f
Cw1 IIN VSS 15.284f
Cw2 IQP VSS 15.284f
Cw3 IQN VSS 15.284f
Cw4 IIP IIN 26f
Cw5 IQP IQN 26f
Cw6 IIP IQP 6.33f
Cw7 IIN IQN 6.33f
Cw8 IIP IQN 1f
Cw9 IIN IQP 1f
Cw10 IIP VSS 10.66f
.ends cs1
