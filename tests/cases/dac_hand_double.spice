* bpa has 15 % of wiring on its units, bpb as much wiring as its unit
.subckt dac topp bpa bpb vss
X0 topp bpa cap_cmim l=2u w=2u
X1 topp bpa cap_cmim l=2u w=2u
X2 topp bpa cap_cmim l=2u w=2u
X3 topp bpb cap_cmim l=2u w=2u
Cw0 topp bpa 2.844e-15
Cw1 topp bpb 6.32e-15
Cw2 topp vss 1.0e-15
.ends
