* noise bench test: a linear stage two whose input-referred noise has a closed form
.subckt sar8_comparator vdd vss clk inp inn outp outn
* stage one, whose noise the held drains short out
rfirstp inp dip 100k
rfirstn inn din 100k
* stage two: signal transconductance, noisy loads and a cross-coupled negative conductance
gsignalp outp vss dip vss 100u
gsignaln outn vss din vss 100u
rloadp outp vss 20k
rloadn outn vss 20k
gcrossp outp vss outn vss 100u
gcrossn outn vss outp vss 100u
coutp outp vss 20f
coutn outn vss 20f
.ends
