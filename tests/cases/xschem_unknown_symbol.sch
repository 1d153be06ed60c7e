v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=d}
C {lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=d}
C {sg13g2_pr/nokit_nmos.sym} 100 0 0 0 {name=M1
w=1u
l=0.13u
ng=1
m=1
model=nokit_nmos
spiceprefix=X
}
