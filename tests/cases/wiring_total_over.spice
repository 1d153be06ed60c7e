* 60.01 fF in all, pair equal
.subckt cell vss dip din
Cw0 dip vss 30.005f
Cw1 din vss 30.005f
.ends
