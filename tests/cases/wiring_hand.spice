* two nets cross-coupled, sums worked out in test_per_net_sums_by_hand
.subckt cell vdd vss dip din
X0 dip din vss vss sg13_lv_nmos w=1u l=0.13u
X1 din dip vss vss sg13_lv_nmos
+ w=1u l=0.13u
Cw0 dip din 2f
Cw1 dip vss 3e-15
Cw2 din vss 1.5f
Cw3 din vdd 0.5F
Cw4 vdd vss 0.004p
.ends
