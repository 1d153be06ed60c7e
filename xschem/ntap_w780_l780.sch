v {xschem version=3.4.7 file_version=1.2
* written by hearthlay/xschem.py, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {written by hearthlay/xschem.py, do not edit} -200 -120 0 0 0.4 0.4 {}
T {ntap_w780_l780} -200 -80 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=t sim_pinnumber=1}
C {iopin.sym} -200 30 0 0 {name=p2 lab=b sim_pinnumber=2}
N 100 -30 100 -60 {lab=t}
C {lab_pin.sym} 100 -60 0 1 {name=l1 sig_type=std_logic lab=t}
N 100 30 100 60 {lab=b}
C {lab_pin.sym} 100 60 0 1 {name=l2 sig_type=std_logic lab=b}
C {sg13g2_pr/ntap1.sym} 100 0 0 0 {name=R1
w=7.8e-07
l=7.8e-07
model=ntap1
spiceprefix=X
}
