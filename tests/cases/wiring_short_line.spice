.subckt cell vss dip din
Cw0 dip vss 10f
Cw1 din 9.9f
.ends
