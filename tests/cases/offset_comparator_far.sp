* offset bench test: a behavioural comparator whose switching point, 700 mV, lies past the bisection's span
.subckt sar8_comparator vdd vss clk inp inn outp outn
boutp outp vss v = v(clk) > v(vdd) / 2 ? (v(inp) - v(inn) > 0.7 ? v(vdd) : 0) : 0
boutn outn vss v = v(clk) > v(vdd) / 2 ? (v(inp) - v(inn) > 0.7 ? 0 : v(vdd)) : 0
.ends
