v {xschem version=3.4.7 file_version=1.2
* written by hearthlay/xschem.py, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {written by hearthlay/xschem.py, do not edit} -200 -120 0 0 0.4 0.4 {}
T {nmos_w1000_l130_f2} -200 -80 0 0 0.5 0.5 {}
C {opin.sym} -160 0 0 0 {name=p1 lab=d sim_pinnumber=1}
C {ipin.sym} -200 30 0 0 {name=p2 lab=g sim_pinnumber=2}
C {iopin.sym} -200 60 0 0 {name=p3 lab=s sim_pinnumber=3}
C {iopin.sym} -200 90 0 0 {name=p4 lab=b sim_pinnumber=4}
N 120 -30 120 -60 {lab=d}
C {lab_pin.sym} 120 -60 0 1 {name=l1 sig_type=std_logic lab=d}
N 80 0 50 0 {lab=g}
C {lab_pin.sym} 50 0 0 0 {name=l2 sig_type=std_logic lab=g}
N 120 30 120 60 {lab=s}
C {lab_pin.sym} 120 60 0 1 {name=l3 sig_type=std_logic lab=s}
N 120 0 230 0 {lab=b}
C {lab_pin.sym} 230 0 0 1 {name=l4 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1
w=1u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
