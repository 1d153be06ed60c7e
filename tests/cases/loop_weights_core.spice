* sar8_core reduced to one unit on each top plate
.subckt sar8_core vdd vss vinp vinn clk pd ck cp1_vss cp1_vdd cp2_vss cp2_vdd cp3_vss cp3_vdd cp4_vss cp4_vdd cp5_vss cp5_vdd cp6_vss cp6_vdd cp7_vss cn1_vss cn1_vdd cn2_vss cn2_vdd cn3_vss cn3_vdd cn4_vss cn4_vdd cn5_vss cn5_vdd cn6_vss cn6_vdd cn7_vss outp outn
X0 topp xdac_bpp1_vss cap_cmim l=1.145u w=1.145u
X1 topn xdac_bpn1_vss cap_cmim l=1.145u w=1.145u
Cw0 topp topn 1.2e-16
.ends sar8_core
