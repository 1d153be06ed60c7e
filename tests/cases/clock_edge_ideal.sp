* an inverter of two switched resistors, 5k down and 10k up, on 20f
.subckt sar8_comparator vdd vss clk inp inn outp outn
bdown clkb vss i=v(clkb,vss)/5k*0.5*(1+tanh(2000*(v(clk,vss)-v(vdd,vss)/2)))
bup vdd clkb i=v(vdd,clkb)/10k*0.5*(1-tanh(2000*(v(clk,vss)-v(vdd,vss)/2)))
cclkb clkb vss 20f
rinp inp vss 1meg
rinn inn vss 1meg
routp outp vss 1meg
routn outn vss 1meg
.ends
