* dac_groups.spice with its lines and plates in the other order
.subckt dac vss cb ca bpb bpa topp
Cw4 vss bpa 2.0e-15
Cw3 bpb bpa 0.2e-15
Cw2 vss topp 1.0e-15
Cw1 topp bpb 0.7e-15
Cw0 bpa topp 0.3e-15
X7 bpb cb vss vss sg13_lv_nmos w=0.3u l=0.13u
X6 bpa ca vss vss sg13_lv_nmos w=0.3u l=0.13u
X5 vss vss cap_cmim w=2u l=2u
X4 topp vss cap_cmim w=2u l=2u
X3 topp bpb cap_cmim w=2u l=2u
X2 topp bpa cap_cmim w=2u l=2u
X1 topp bpa cap_cmim w=2u l=2u
X0 topp bpa cap_cmim w=2u l=2u
.ends
