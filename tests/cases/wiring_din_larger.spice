.subckt cell vss dip din
Cw0 dip vss 8f
Cw1 din vss 10f
.ends
