* one nmos, off and biased backwards; outp is its drain, held at vss, so the drain junction is at zero bias
.subckt sar8_comparator vdd vss clk inp inn outp outn
X0 outp clk vdd vss sg13_lv_nmos w=0.3u l=0.13u ad=5p as=0.1p pd=10u ps=1u pre_layout=0
R0 outp vss 1k
Cw0 outp vss 1f
.ends
