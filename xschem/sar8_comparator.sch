v {xschem version=3.4.7 file_version=1.2
* written by hearthlay/xschem.py, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {written by hearthlay/xschem.py, do not edit} -200 -120 0 0 0.4 0.4 {}
T {sar8_comparator} -200 -80 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -200 60 0 0 {name=p3 lab=clk sim_pinnumber=3}
C {ipin.sym} -200 90 0 0 {name=p4 lab=inp sim_pinnumber=4}
C {ipin.sym} -200 120 0 0 {name=p5 lab=inn sim_pinnumber=5}
C {opin.sym} -160 150 0 0 {name=p6 lab=outp sim_pinnumber=6}
C {opin.sym} -160 180 0 0 {name=p7 lab=outn sim_pinnumber=7}
N 120 -30 120 -60 {lab=dip}
C {lab_pin.sym} 120 -60 0 1 {name=l1 sig_type=std_logic lab=dip}
N 80 0 50 0 {lab=inp}
C {lab_pin.sym} 50 0 0 0 {name=l2 sig_type=std_logic lab=inp}
N 120 30 120 60 {lab=tail}
C {lab_pin.sym} 120 60 0 1 {name=l3 sig_type=std_logic lab=tail}
N 120 0 230 0 {lab=vss}
C {lab_pin.sym} 230 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MINP
w=4u
l=0.15u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 -30 480 -60 {lab=din}
C {lab_pin.sym} 480 -60 0 1 {name=l5 sig_type=std_logic lab=din}
N 440 0 410 0 {lab=inn}
C {lab_pin.sym} 410 0 0 0 {name=l6 sig_type=std_logic lab=inn}
N 480 30 480 60 {lab=tail}
C {lab_pin.sym} 480 60 0 1 {name=l7 sig_type=std_logic lab=tail}
N 480 0 590 0 {lab=vss}
C {lab_pin.sym} 590 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MINN
w=4u
l=0.15u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 -30 840 -60 {lab=tail}
C {lab_pin.sym} 840 -60 0 1 {name=l9 sig_type=std_logic lab=tail}
N 800 0 770 0 {lab=clk}
C {lab_pin.sym} 770 0 0 0 {name=l10 sig_type=std_logic lab=clk}
N 840 30 840 60 {lab=vss}
C {lab_pin.sym} 840 60 0 1 {name=l11 sig_type=std_logic lab=vss}
N 840 0 950 0 {lab=vss}
C {lab_pin.sym} 950 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=MTAIL
w=1.8u
l=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1200 30 1200 60 {lab=dip}
C {lab_pin.sym} 1200 60 0 1 {name=l13 sig_type=std_logic lab=dip}
N 1160 0 1130 0 {lab=clk}
C {lab_pin.sym} 1130 0 0 0 {name=l14 sig_type=std_logic lab=clk}
N 1200 -30 1200 -60 {lab=vdd}
C {lab_pin.sym} 1200 -60 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1200 0 1310 0 {lab=vdd}
C {lab_pin.sym} 1310 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 0 0 0 {name=MRP
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 250 120 280 {lab=din}
C {lab_pin.sym} 120 280 0 1 {name=l17 sig_type=std_logic lab=din}
N 80 220 50 220 {lab=clk}
C {lab_pin.sym} 50 220 0 0 {name=l18 sig_type=std_logic lab=clk}
N 120 190 120 160 {lab=vdd}
C {lab_pin.sym} 120 160 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 120 220 230 220 {lab=vdd}
C {lab_pin.sym} 230 220 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MRN
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 480 190 480 160 {lab=outp}
C {lab_pin.sym} 480 160 0 1 {name=l21 sig_type=std_logic lab=outp}
N 440 220 410 220 {lab=dip}
C {lab_pin.sym} 410 220 0 0 {name=l22 sig_type=std_logic lab=dip}
N 480 250 480 280 {lab=vss}
C {lab_pin.sym} 480 280 0 1 {name=l23 sig_type=std_logic lab=vss}
N 480 220 590 220 {lab=vss}
C {lab_pin.sym} 590 220 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 220 0 0 {name=MSP
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 190 840 160 {lab=outn}
C {lab_pin.sym} 840 160 0 1 {name=l25 sig_type=std_logic lab=outn}
N 800 220 770 220 {lab=din}
C {lab_pin.sym} 770 220 0 0 {name=l26 sig_type=std_logic lab=din}
N 840 250 840 280 {lab=vss}
C {lab_pin.sym} 840 280 0 1 {name=l27 sig_type=std_logic lab=vss}
N 840 220 950 220 {lab=vss}
C {lab_pin.sym} 950 220 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 220 0 0 {name=MSN
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1200 190 1200 160 {lab=outp}
C {lab_pin.sym} 1200 160 0 1 {name=l29 sig_type=std_logic lab=outp}
N 1160 220 1130 220 {lab=outn}
C {lab_pin.sym} 1130 220 0 0 {name=l30 sig_type=std_logic lab=outn}
N 1200 250 1200 280 {lab=vss}
C {lab_pin.sym} 1200 280 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1200 220 1310 220 {lab=vss}
C {lab_pin.sym} 1310 220 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 220 0 0 {name=MLNP
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 410 120 380 {lab=outn}
C {lab_pin.sym} 120 380 0 1 {name=l33 sig_type=std_logic lab=outn}
N 80 440 50 440 {lab=outp}
C {lab_pin.sym} 50 440 0 0 {name=l34 sig_type=std_logic lab=outp}
N 120 470 120 500 {lab=vss}
C {lab_pin.sym} 120 500 0 1 {name=l35 sig_type=std_logic lab=vss}
N 120 440 230 440 {lab=vss}
C {lab_pin.sym} 230 440 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MLNN
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 470 480 500 {lab=outp}
C {lab_pin.sym} 480 500 0 1 {name=l37 sig_type=std_logic lab=outp}
N 440 440 410 440 {lab=outn}
C {lab_pin.sym} 410 440 0 0 {name=l38 sig_type=std_logic lab=outn}
N 480 410 480 380 {lab=lt}
C {lab_pin.sym} 480 380 0 1 {name=l39 sig_type=std_logic lab=lt}
N 480 440 590 440 {lab=vdd}
C {lab_pin.sym} 590 440 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 440 0 0 {name=MLPP
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 840 470 840 500 {lab=outn}
C {lab_pin.sym} 840 500 0 1 {name=l41 sig_type=std_logic lab=outn}
N 800 440 770 440 {lab=outp}
C {lab_pin.sym} 770 440 0 0 {name=l42 sig_type=std_logic lab=outp}
N 840 410 840 380 {lab=lt}
C {lab_pin.sym} 840 380 0 1 {name=l43 sig_type=std_logic lab=lt}
N 840 440 950 440 {lab=vdd}
C {lab_pin.sym} 950 440 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 440 0 0 {name=MLPN
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1200 470 1200 500 {lab=lt}
C {lab_pin.sym} 1200 500 0 1 {name=l45 sig_type=std_logic lab=lt}
N 1160 440 1130 440 {lab=clkb}
C {lab_pin.sym} 1130 440 0 0 {name=l46 sig_type=std_logic lab=clkb}
N 1200 410 1200 380 {lab=vdd}
C {lab_pin.sym} 1200 380 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 1200 440 1310 440 {lab=vdd}
C {lab_pin.sym} 1310 440 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 440 0 0 {name=MLT
w=0.6u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 630 120 600 {lab=clkb}
C {lab_pin.sym} 120 600 0 1 {name=l49 sig_type=std_logic lab=clkb}
N 80 660 50 660 {lab=clk}
C {lab_pin.sym} 50 660 0 0 {name=l50 sig_type=std_logic lab=clk}
N 120 690 120 720 {lab=vss}
C {lab_pin.sym} 120 720 0 1 {name=l51 sig_type=std_logic lab=vss}
N 120 660 230 660 {lab=vss}
C {lab_pin.sym} 230 660 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 660 0 0 {name=MCN
w=1.8u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 690 480 720 {lab=clkb}
C {lab_pin.sym} 480 720 0 1 {name=l53 sig_type=std_logic lab=clkb}
N 440 660 410 660 {lab=clk}
C {lab_pin.sym} 410 660 0 0 {name=l54 sig_type=std_logic lab=clk}
N 480 630 480 600 {lab=vdd}
C {lab_pin.sym} 480 600 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 480 660 590 660 {lab=vdd}
C {lab_pin.sym} 590 660 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 660 0 0 {name=MCP
w=3.6u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
