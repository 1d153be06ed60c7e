* sar8_logic stand-in: known wiring on the comparator's outputs and a known leak
.subckt sar8_logic vdd vss clk pd outp outn ck cp1_vss cp1_vdd cp2_vss cp2_vdd cp3_vss cp3_vdd cp4_vss cp4_vdd cp5_vss cp5_vdd cp6_vss cp6_vdd cp7_vss cn1_vss cn1_vdd cn2_vss cn2_vdd cn3_vss cn3_vdd cn4_vss cn4_vdd cn5_vss cn5_vdd cn6_vss cn6_vdd cn7_vss d7 d6 d5 d4 d3 d2 d1 d0 done
Cw0 outp vss 12f
Cw1 outn vss 7f
Cw2 outp outn 2f
Cw3 ck vss 1f
Rleak vdd vss 26.4meg
Rhold0 clk vss 1meg
Rhold1 pd vss 1meg
Rhold2 ck vss 1meg
Rhold3 cp1_vss vss 1meg
Rhold4 cp1_vdd vss 1meg
Rhold5 cp2_vss vss 1meg
Rhold6 cp2_vdd vss 1meg
Rhold7 cp3_vss vss 1meg
Rhold8 cp3_vdd vss 1meg
Rhold9 cp4_vss vss 1meg
Rhold10 cp4_vdd vss 1meg
Rhold11 cp5_vss vss 1meg
Rhold12 cp5_vdd vss 1meg
Rhold13 cp6_vss vss 1meg
Rhold14 cp6_vdd vss 1meg
Rhold15 cp7_vss vss 1meg
Rhold16 cn1_vss vss 1meg
Rhold17 cn1_vdd vss 1meg
Rhold18 cn2_vss vss 1meg
Rhold19 cn2_vdd vss 1meg
Rhold20 cn3_vss vss 1meg
Rhold21 cn3_vdd vss 1meg
Rhold22 cn4_vss vss 1meg
Rhold23 cn4_vdd vss 1meg
Rhold24 cn5_vss vss 1meg
Rhold25 cn5_vdd vss 1meg
Rhold26 cn6_vss vss 1meg
Rhold27 cn6_vdd vss 1meg
Rhold28 cn7_vss vss 1meg
Rhold29 d7 vss 1meg
Rhold30 d6 vss 1meg
Rhold31 d5 vss 1meg
Rhold32 d4 vss 1meg
Rhold33 d3 vss 1meg
Rhold34 d2 vss 1meg
Rhold35 d1 vss 1meg
Rhold36 d0 vss 1meg
Rhold37 done vss 1meg
.ends sar8_logic
