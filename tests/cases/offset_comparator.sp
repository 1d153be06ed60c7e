* offset bench test: a behavioural comparator whose switching point is 3 mV plus 10 mV a volt of common mode above 0.6 V
.subckt sar8_comparator vdd vss clk inp inn outp outn
bpoint point vss v = 3m + 10m * ((v(inp) + v(inn)) / 2 - 0.6)
boutp outp vss v = v(clk) > v(vdd) / 2 ? (v(inp) - v(inn) > v(point) ? v(vdd) : 0) : 0
boutn outn vss v = v(clk) > v(vdd) / 2 ? (v(inp) - v(inn) > v(point) ? 0 : v(vdd)) : 0
.ends
