* offset bench test: a behavioural comparator whose outputs rise together to vdd/2 and never part
.subckt sar8_comparator vdd vss clk inp inn outp outn
boutp outp vss v = v(clk) > v(vdd) / 2 ? v(vdd) / 2 : 0
boutn outn vss v = v(clk) > v(vdd) / 2 ? v(vdd) / 2 : 0
.ends
