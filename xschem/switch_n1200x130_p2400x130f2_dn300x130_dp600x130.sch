v {xschem version=3.4.7 file_version=1.2
* written by hearthlay/xschem.py, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {written by hearthlay/xschem.py, do not edit} -200 -120 0 0 0.4 0.4 {}
T {switch_n1200x130_p2400x130f2_dn300x130_dp600x130} -200 -80 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=a sim_pinnumber=1}
C {opin.sym} -160 30 0 0 {name=p2 lab=b sim_pinnumber=2}
C {ipin.sym} -200 60 0 0 {name=p3 lab=en sim_pinnumber=3}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vdd sim_pinnumber=4}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vss sim_pinnumber=5}
N 120 -30 120 -60 {lab=b}
C {lab_pin.sym} 120 -60 0 1 {name=l1 sig_type=std_logic lab=b}
N 80 0 50 0 {lab=en}
C {lab_pin.sym} 50 0 0 0 {name=l2 sig_type=std_logic lab=en}
N 120 30 120 60 {lab=a}
C {lab_pin.sym} 120 60 0 1 {name=l3 sig_type=std_logic lab=a}
N 120 0 230 0 {lab=vss}
C {lab_pin.sym} 230 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNS
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 -30 480 -60 {lab=enb}
C {lab_pin.sym} 480 -60 0 1 {name=l5 sig_type=std_logic lab=enb}
N 440 0 410 0 {lab=en}
C {lab_pin.sym} 410 0 0 0 {name=l6 sig_type=std_logic lab=en}
N 480 30 480 60 {lab=vss}
C {lab_pin.sym} 480 60 0 1 {name=l7 sig_type=std_logic lab=vss}
N 480 0 590 0 {lab=vss}
C {lab_pin.sym} 590 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MND
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 250 120 280 {lab=b}
C {lab_pin.sym} 120 280 0 1 {name=l9 sig_type=std_logic lab=b}
N 80 220 50 220 {lab=enb}
C {lab_pin.sym} 50 220 0 0 {name=l10 sig_type=std_logic lab=enb}
N 120 190 120 160 {lab=a}
C {lab_pin.sym} 120 160 0 1 {name=l11 sig_type=std_logic lab=a}
N 120 220 230 220 {lab=vdd}
C {lab_pin.sym} 230 220 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MPS
w=2.4u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 480 250 480 280 {lab=enb}
C {lab_pin.sym} 480 280 0 1 {name=l13 sig_type=std_logic lab=enb}
N 440 220 410 220 {lab=en}
C {lab_pin.sym} 410 220 0 0 {name=l14 sig_type=std_logic lab=en}
N 480 190 480 160 {lab=vdd}
C {lab_pin.sym} 480 160 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 480 220 590 220 {lab=vdd}
C {lab_pin.sym} 590 220 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 220 0 0 {name=MPD
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
