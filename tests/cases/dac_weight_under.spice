* bpb carries 0.8627e-15 F of wiring to topp besides its unit
.subckt dac topp bpa bpb vss
X0 topp bpa cap_cmim l=2u w=2u
X1 topp bpa cap_cmim l=2u w=2u
X2 topp bpa cap_cmim l=2u w=2u
X3 topp bpb cap_cmim l=2u w=2u
Cw0 topp bpb 0.8627e-15
Cw1 topp vss 1.0e-15
.ends
