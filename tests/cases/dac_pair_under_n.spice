* topn carries 0.399 fF more parasitic than topp
.subckt dac vss vdd topp topn bpp1 bpp2 bpn1 bpn2
X0 topp bpp1 cap_cmim l=2u w=2u
X1 topn bpn1 cap_cmim l=2u w=2u
X2 topp bpp1 cap_cmim l=2u w=2u
X3 topn bpn1 cap_cmim l=2u w=2u
X4 topp bpp2 cap_cmim l=2u w=2u
X5 topn bpn2 cap_cmim l=2u w=2u
Cw0 topp bpp1 0.1e-15
Cw1 topn bpn1 0.1e-15
Cw2 topn vss 0.6e-15
Cw3 topn vdd 0.4e-15
Cw4 topp vss 0.5e-15
Cw5 topp vdd 0.3e-15
Cw6 topp topn 0.2e-15
Cw7 topn bpp1 0.199e-15
.ends
