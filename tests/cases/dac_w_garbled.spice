* a cap_cmim whose w is not a number
.subckt dac topp bpa bpb vss
X0 topp bpa cap_cmim l=2u w=2x
X1 topp bpb cap_cmim l=2u w=2u
Cw0 topp vss 1e-15
.ends
