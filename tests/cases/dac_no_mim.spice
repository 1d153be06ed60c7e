* drivers and wiring, no capacitor array
.subckt dac topp bpa bpb ca cb vss
X0 bpa ca vss vss sg13_lv_nmos w=0.3u l=0.13u
X1 bpb cb vss vss sg13_lv_nmos w=0.3u l=0.13u
Cw0 topp bpa 1e-15
Cw1 topp bpb 1e-15
.ends
