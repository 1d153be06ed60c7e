v {xschem version=3.4.7 file_version=1.2
* written by hearthlay/xschem.py, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {written by hearthlay/xschem.py, do not edit} -200 -120 0 0 0.4 0.4 {}
T {cap_array_2_1_1} -200 -80 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=top sim_pinnumber=1}
C {iopin.sym} -200 30 0 0 {name=p2 lab=g0 sim_pinnumber=2}
C {iopin.sym} -200 60 0 0 {name=p3 lab=g1 sim_pinnumber=3}
C {iopin.sym} -200 90 0 0 {name=p4 lab=g2 sim_pinnumber=4}
N 100 -30 100 -60 {lab=top}
C {lab_pin.sym} 100 -60 0 1 {name=l1 sig_type=std_logic lab=top}
N 100 30 100 60 {lab=g0}
C {lab_pin.sym} 100 60 0 1 {name=l2 sig_type=std_logic lab=g0}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C0
w=1.145e-06
l=1.145e-06
m=2
model=cap_cmim
spiceprefix=X
}
N 460 -30 460 -60 {lab=top}
C {lab_pin.sym} 460 -60 0 1 {name=l3 sig_type=std_logic lab=top}
N 460 30 460 60 {lab=g1}
C {lab_pin.sym} 460 60 0 1 {name=l4 sig_type=std_logic lab=g1}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=C1
w=1.145e-06
l=1.145e-06
m=1
model=cap_cmim
spiceprefix=X
}
N 100 190 100 160 {lab=top}
C {lab_pin.sym} 100 160 0 1 {name=l5 sig_type=std_logic lab=top}
N 100 250 100 280 {lab=g2}
C {lab_pin.sym} 100 280 0 1 {name=l6 sig_type=std_logic lab=g2}
C {sg13g2_pr/cap_cmim.sym} 100 220 0 0 {name=C2
w=1.145e-06
l=1.145e-06
m=1
model=cap_cmim
spiceprefix=X
}
