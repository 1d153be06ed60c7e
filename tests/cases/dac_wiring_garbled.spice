* a wiring capacitance whose value is not a number
.subckt dac topp bpa bpb vss
X0 topp bpa cap_cmim l=2u w=2u
X1 topp bpb cap_cmim l=2u w=2u
Cw0 topp vss 1.0e-15x
.ends
