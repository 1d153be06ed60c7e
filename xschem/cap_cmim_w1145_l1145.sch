v {xschem version=3.4.7 file_version=1.2
* written by hearthlay/xschem.py, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {written by hearthlay/xschem.py, do not edit} -200 -120 0 0 0.4 0.4 {}
T {cap_cmim_w1145_l1145} -200 -80 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=top sim_pinnumber=1}
C {iopin.sym} -200 30 0 0 {name=p2 lab=bottom sim_pinnumber=2}
N 100 -30 100 -60 {lab=top}
C {lab_pin.sym} 100 -60 0 1 {name=l1 sig_type=std_logic lab=top}
N 100 30 100 60 {lab=bottom}
C {lab_pin.sym} 100 60 0 1 {name=l2 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1
w=1.145e-06
l=1.145e-06
m=1
model=cap_cmim
spiceprefix=X
}
