* written for this test in the form of the extracted 1:4 mirror, with two dummies on s
.subckt lib_mirror_typical g d1 s b
X0 s s s b sg13_lv_nmos ad=0.1005p pd=1.34u as=6.1842p ps=52.58u w=0.15u l=1u pre_layout=0
X1 d1 g s b sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=1u pre_layout=0
X2 d1 g s b sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=1u pre_layout=0
X3 d1 g s b sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=1u pre_layout=0
X4 g g s b sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=1u pre_layout=0
X5 s s s b sg13_lv_nmos ad=0.1005p pd=1.34u as=0 ps=0 w=0.15u l=1u pre_layout=0
X6 d1 g s b sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=1u pre_layout=0
Cw0 b d1 1.6453e-15
.ends lib_mirror_typical
