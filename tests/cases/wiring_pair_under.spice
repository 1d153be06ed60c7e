* din 0.99 % under dip
.subckt cell vss dip din
Cw0 dip vss 10f
Cw1 din vss 9.901f
.ends
