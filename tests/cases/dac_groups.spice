* bpa three units, bpb one; a fixed unit and a dummy on vss
.subckt dac topp bpa bpb ca cb vss
X0 topp bpa cap_cmim l=2u w=2u
X1 topp bpa cap_cmim l=2u w=2u
X2 topp bpa cap_cmim l=2u w=2u
X3 topp bpb cap_cmim l=2u w=2u
X4 topp vss cap_cmim l=2u w=2u
X5 vss vss cap_cmim l=2u w=2u
X6 bpa ca vss vss sg13_lv_nmos w=0.3u l=0.13u
X7 bpb cb vss vss sg13_lv_nmos w=0.3u l=0.13u
Cw0 topp bpa 0.3e-15
Cw1 bpb topp 0.7e-15
Cw2 topp vss 1.0e-15
Cw3 bpa bpb 0.2e-15
Cw4 bpa vss 2.0e-15
.ends
