* loop offsets test: a behavioural sar8_core whose switching point is base plus slope times the common mode above
* 0.6 V, that decides only while ck is high after clk has fallen, and whose outputs stay at vdd/2 within band of
* the point
.subckt sar8_core vdd vss vinp vinn clk pd ck cp1_vss cp1_vdd cp2_vss cp2_vdd cp3_vss cp3_vdd cp4_vss cp4_vdd cp5_vss cp5_vdd cp6_vss cp6_vdd cp7_vss cn1_vss cn1_vdd cn2_vss cn2_vdd cn3_vss cn3_vdd cn4_vss cn4_vdd cn5_vss cn5_vdd cn6_vss cn6_vdd cn7_vss outp outn
.param base = 3m slope = 10m band = 0
btopp topp vss v = v(vinp)
btopn topn vss v = v(vinn)
bmiss miss vss v = v(topp) - v(topn) - base - slope * ((v(topp) + v(topn)) / 2 - 0.6)
benable enable vss v = v(ck) > v(vdd) / 2 && v(clk) < v(vdd) / 2 ? 1 : 0
boutp outp vss v = v(enable) * (v(miss) > band ? v(vdd) : (v(miss) < -band ? 0 : v(vdd) / 2))
boutn outn vss v = v(enable) * (v(miss) > band ? 0 : (v(miss) < -band ? v(vdd) : v(vdd) / 2))
Cw0 topp topn 1.2e-16
.ends sar8_core
