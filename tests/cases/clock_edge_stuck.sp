* clkb held at vdd by 10k on 20f, so it never crosses vdd/2
.subckt sar8_comparator vdd vss clk inp inn outp outn
rup vdd clkb 10k
cclkb clkb vss 20f
rinp inp vss 1meg
rinn inn vss 1meg
routp outp vss 1meg
routn outn vss 1meg
.ends
