v {xschem version=3.4.7 file_version=1.2
* written by hearthlay/xschem.py, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {written by hearthlay/xschem.py, do not edit} -200 -120 0 0 0.4 0.4 {}
T {pair_nmos_w4000_l150} -200 -80 0 0 0.5 0.5 {}
C {opin.sym} -160 0 0 0 {name=p1 lab=da sim_pinnumber=1}
C {opin.sym} -160 30 0 0 {name=p2 lab=db sim_pinnumber=2}
C {ipin.sym} -200 60 0 0 {name=p3 lab=ga sim_pinnumber=3}
C {ipin.sym} -200 90 0 0 {name=p4 lab=gb sim_pinnumber=4}
C {iopin.sym} -200 120 0 0 {name=p5 lab=s sim_pinnumber=5}
C {iopin.sym} -200 150 0 0 {name=p6 lab=b sim_pinnumber=6}
N 120 -30 120 -60 {lab=da}
C {lab_pin.sym} 120 -60 0 1 {name=l1 sig_type=std_logic lab=da}
N 80 0 50 0 {lab=ga}
C {lab_pin.sym} 50 0 0 0 {name=l2 sig_type=std_logic lab=ga}
N 120 30 120 60 {lab=s}
C {lab_pin.sym} 120 60 0 1 {name=l3 sig_type=std_logic lab=s}
N 120 0 230 0 {lab=b}
C {lab_pin.sym} 230 0 0 1 {name=l4 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MA
w=4u
l=0.15u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 -30 480 -60 {lab=db}
C {lab_pin.sym} 480 -60 0 1 {name=l5 sig_type=std_logic lab=db}
N 440 0 410 0 {lab=gb}
C {lab_pin.sym} 410 0 0 0 {name=l6 sig_type=std_logic lab=gb}
N 480 30 480 60 {lab=s}
C {lab_pin.sym} 480 60 0 1 {name=l7 sig_type=std_logic lab=s}
N 480 0 590 0 {lab=b}
C {lab_pin.sym} 590 0 0 1 {name=l8 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MB
w=4u
l=0.15u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
