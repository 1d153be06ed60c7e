v {xschem version=3.4.7 file_version=1.2
* written by hearthlay/xschem.py, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {written by hearthlay/xschem.py, do not edit} -200 -120 0 0 0.4 0.4 {}
T {mirror_nmos_w150_l1000_1_4} -200 -80 0 0 0.5 0.5 {}
C {opin.sym} -160 0 0 0 {name=p1 lab=g sim_pinnumber=1}
C {opin.sym} -160 30 0 0 {name=p2 lab=d1 sim_pinnumber=2}
C {iopin.sym} -200 60 0 0 {name=p3 lab=s sim_pinnumber=3}
C {iopin.sym} -200 90 0 0 {name=p4 lab=b sim_pinnumber=4}
N 120 -30 120 -60 {lab=s}
C {lab_pin.sym} 120 -60 0 1 {name=l1 sig_type=std_logic lab=s}
N 80 0 50 0 {lab=s}
C {lab_pin.sym} 50 0 0 0 {name=l2 sig_type=std_logic lab=s}
N 120 30 120 60 {lab=s}
C {lab_pin.sym} 120 60 0 1 {name=l3 sig_type=std_logic lab=s}
N 120 0 230 0 {lab=b}
C {lab_pin.sym} 230 0 0 1 {name=l4 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MDUMMY1
w=0.15u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 -30 480 -60 {lab=d1}
C {lab_pin.sym} 480 -60 0 1 {name=l5 sig_type=std_logic lab=d1}
N 440 0 410 0 {lab=g}
C {lab_pin.sym} 410 0 0 0 {name=l6 sig_type=std_logic lab=g}
N 480 30 480 60 {lab=s}
C {lab_pin.sym} 480 60 0 1 {name=l7 sig_type=std_logic lab=s}
N 480 0 590 0 {lab=b}
C {lab_pin.sym} 590 0 0 1 {name=l8 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MOUT1_1
w=0.15u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 -30 840 -60 {lab=d1}
C {lab_pin.sym} 840 -60 0 1 {name=l9 sig_type=std_logic lab=d1}
N 800 0 770 0 {lab=g}
C {lab_pin.sym} 770 0 0 0 {name=l10 sig_type=std_logic lab=g}
N 840 30 840 60 {lab=s}
C {lab_pin.sym} 840 60 0 1 {name=l11 sig_type=std_logic lab=s}
N 840 0 950 0 {lab=b}
C {lab_pin.sym} 950 0 0 1 {name=l12 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=MOUT1_2
w=0.15u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 190 120 160 {lab=g}
C {lab_pin.sym} 120 160 0 1 {name=l13 sig_type=std_logic lab=g}
N 80 220 50 220 {lab=g}
C {lab_pin.sym} 50 220 0 0 {name=l14 sig_type=std_logic lab=g}
N 120 250 120 280 {lab=s}
C {lab_pin.sym} 120 280 0 1 {name=l15 sig_type=std_logic lab=s}
N 120 220 230 220 {lab=b}
C {lab_pin.sym} 230 220 0 1 {name=l16 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MDIODE1
w=0.15u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 190 480 160 {lab=d1}
C {lab_pin.sym} 480 160 0 1 {name=l17 sig_type=std_logic lab=d1}
N 440 220 410 220 {lab=g}
C {lab_pin.sym} 410 220 0 0 {name=l18 sig_type=std_logic lab=g}
N 480 250 480 280 {lab=s}
C {lab_pin.sym} 480 280 0 1 {name=l19 sig_type=std_logic lab=s}
N 480 220 590 220 {lab=b}
C {lab_pin.sym} 590 220 0 1 {name=l20 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 220 0 0 {name=MOUT1_3
w=0.15u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 190 840 160 {lab=d1}
C {lab_pin.sym} 840 160 0 1 {name=l21 sig_type=std_logic lab=d1}
N 800 220 770 220 {lab=g}
C {lab_pin.sym} 770 220 0 0 {name=l22 sig_type=std_logic lab=g}
N 840 250 840 280 {lab=s}
C {lab_pin.sym} 840 280 0 1 {name=l23 sig_type=std_logic lab=s}
N 840 220 950 220 {lab=b}
C {lab_pin.sym} 950 220 0 1 {name=l24 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 220 0 0 {name=MOUT1_4
w=0.15u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 410 120 380 {lab=s}
C {lab_pin.sym} 120 380 0 1 {name=l25 sig_type=std_logic lab=s}
N 80 440 50 440 {lab=s}
C {lab_pin.sym} 50 440 0 0 {name=l26 sig_type=std_logic lab=s}
N 120 470 120 500 {lab=s}
C {lab_pin.sym} 120 500 0 1 {name=l27 sig_type=std_logic lab=s}
N 120 440 230 440 {lab=b}
C {lab_pin.sym} 230 440 0 1 {name=l28 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MDUMMY2
w=0.15u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
