v {xschem version=3.4.7 file_version=1.2
* written by hearthlay/xschem.py, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {written by hearthlay/xschem.py, do not edit} -200 -120 0 0 0.4 0.4 {}
T {sar8_sample} -200 -80 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -200 60 0 0 {name=p3 lab=clk sim_pinnumber=3}
C {ipin.sym} -200 90 0 0 {name=p4 lab=pd sim_pinnumber=4}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vinp sim_pinnumber=5}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vinn sim_pinnumber=6}
C {opin.sym} -160 180 0 0 {name=p7 lab=topp sim_pinnumber=7}
C {opin.sym} -160 210 0 0 {name=p8 lab=topn sim_pinnumber=8}
N 120 -30 120 -60 {lab=clkbp}
C {lab_pin.sym} 120 -60 0 1 {name=l1 sig_type=std_logic lab=clkbp}
N 80 0 50 0 {lab=clk}
C {lab_pin.sym} 50 0 0 0 {name=l2 sig_type=std_logic lab=clk}
N 120 30 120 60 {lab=vss}
C {lab_pin.sym} 120 60 0 1 {name=l3 sig_type=std_logic lab=vss}
N 120 0 230 0 {lab=vss}
C {lab_pin.sym} 230 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNCP
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 -30 480 -60 {lab=gatep}
C {lab_pin.sym} 480 -60 0 1 {name=l5 sig_type=std_logic lab=gatep}
N 440 0 410 0 {lab=clkbp}
C {lab_pin.sym} 410 0 0 0 {name=l6 sig_type=std_logic lab=clkbp}
N 480 30 480 60 {lab=vss}
C {lab_pin.sym} 480 60 0 1 {name=l7 sig_type=std_logic lab=vss}
N 480 0 590 0 {lab=vss}
C {lab_pin.sym} 590 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MNAP
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 -30 840 -60 {lab=gatep}
C {lab_pin.sym} 840 -60 0 1 {name=l9 sig_type=std_logic lab=gatep}
N 800 0 770 0 {lab=pd}
C {lab_pin.sym} 770 0 0 0 {name=l10 sig_type=std_logic lab=pd}
N 840 30 840 60 {lab=vss}
C {lab_pin.sym} 840 60 0 1 {name=l11 sig_type=std_logic lab=vss}
N 840 0 950 0 {lab=vss}
C {lab_pin.sym} 950 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=MNBP
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1200 -30 1200 -60 {lab=gatebp}
C {lab_pin.sym} 1200 -60 0 1 {name=l13 sig_type=std_logic lab=gatebp}
N 1160 0 1130 0 {lab=gatep}
C {lab_pin.sym} 1130 0 0 0 {name=l14 sig_type=std_logic lab=gatep}
N 1200 30 1200 60 {lab=vss}
C {lab_pin.sym} 1200 60 0 1 {name=l15 sig_type=std_logic lab=vss}
N 1200 0 1310 0 {lab=vss}
C {lab_pin.sym} 1310 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=MNDP
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1560 -30 1560 -60 {lab=topp}
C {lab_pin.sym} 1560 -60 0 1 {name=l17 sig_type=std_logic lab=topp}
N 1520 0 1490 0 {lab=gatep}
C {lab_pin.sym} 1490 0 0 0 {name=l18 sig_type=std_logic lab=gatep}
N 1560 30 1560 60 {lab=vinp}
C {lab_pin.sym} 1560 60 0 1 {name=l19 sig_type=std_logic lab=vinp}
N 1560 0 1670 0 {lab=vss}
C {lab_pin.sym} 1670 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=MNSP
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 250 120 280 {lab=clkbp}
C {lab_pin.sym} 120 280 0 1 {name=l21 sig_type=std_logic lab=clkbp}
N 80 220 50 220 {lab=clk}
C {lab_pin.sym} 50 220 0 0 {name=l22 sig_type=std_logic lab=clk}
N 120 190 120 160 {lab=vdd}
C {lab_pin.sym} 120 160 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 120 220 230 220 {lab=vdd}
C {lab_pin.sym} 230 220 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MPCP
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 480 250 480 280 {lab=stackp}
C {lab_pin.sym} 480 280 0 1 {name=l25 sig_type=std_logic lab=stackp}
N 440 220 410 220 {lab=clkbp}
C {lab_pin.sym} 410 220 0 0 {name=l26 sig_type=std_logic lab=clkbp}
N 480 190 480 160 {lab=vdd}
C {lab_pin.sym} 480 160 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 480 220 590 220 {lab=vdd}
C {lab_pin.sym} 590 220 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 220 0 0 {name=MPAP
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 840 250 840 280 {lab=gatep}
C {lab_pin.sym} 840 280 0 1 {name=l29 sig_type=std_logic lab=gatep}
N 800 220 770 220 {lab=pd}
C {lab_pin.sym} 770 220 0 0 {name=l30 sig_type=std_logic lab=pd}
N 840 190 840 160 {lab=stackp}
C {lab_pin.sym} 840 160 0 1 {name=l31 sig_type=std_logic lab=stackp}
N 840 220 950 220 {lab=vdd}
C {lab_pin.sym} 950 220 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 220 0 0 {name=MPBP
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1200 250 1200 280 {lab=gatebp}
C {lab_pin.sym} 1200 280 0 1 {name=l33 sig_type=std_logic lab=gatebp}
N 1160 220 1130 220 {lab=gatep}
C {lab_pin.sym} 1130 220 0 0 {name=l34 sig_type=std_logic lab=gatep}
N 1200 190 1200 160 {lab=vdd}
C {lab_pin.sym} 1200 160 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 1200 220 1310 220 {lab=vdd}
C {lab_pin.sym} 1310 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 220 0 0 {name=MPDP
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1560 250 1560 280 {lab=topp}
C {lab_pin.sym} 1560 280 0 1 {name=l37 sig_type=std_logic lab=topp}
N 1520 220 1490 220 {lab=gatebp}
C {lab_pin.sym} 1490 220 0 0 {name=l38 sig_type=std_logic lab=gatebp}
N 1560 190 1560 160 {lab=vinp}
C {lab_pin.sym} 1560 160 0 1 {name=l39 sig_type=std_logic lab=vinp}
N 1560 220 1670 220 {lab=vdd}
C {lab_pin.sym} 1670 220 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 220 0 0 {name=MPSP
w=2.4u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 410 120 380 {lab=clkbn}
C {lab_pin.sym} 120 380 0 1 {name=l41 sig_type=std_logic lab=clkbn}
N 80 440 50 440 {lab=clk}
C {lab_pin.sym} 50 440 0 0 {name=l42 sig_type=std_logic lab=clk}
N 120 470 120 500 {lab=vss}
C {lab_pin.sym} 120 500 0 1 {name=l43 sig_type=std_logic lab=vss}
N 120 440 230 440 {lab=vss}
C {lab_pin.sym} 230 440 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MNCN
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 410 480 380 {lab=gaten}
C {lab_pin.sym} 480 380 0 1 {name=l45 sig_type=std_logic lab=gaten}
N 440 440 410 440 {lab=clkbn}
C {lab_pin.sym} 410 440 0 0 {name=l46 sig_type=std_logic lab=clkbn}
N 480 470 480 500 {lab=vss}
C {lab_pin.sym} 480 500 0 1 {name=l47 sig_type=std_logic lab=vss}
N 480 440 590 440 {lab=vss}
C {lab_pin.sym} 590 440 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 440 0 0 {name=MNAN
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 410 840 380 {lab=gaten}
C {lab_pin.sym} 840 380 0 1 {name=l49 sig_type=std_logic lab=gaten}
N 800 440 770 440 {lab=pd}
C {lab_pin.sym} 770 440 0 0 {name=l50 sig_type=std_logic lab=pd}
N 840 470 840 500 {lab=vss}
C {lab_pin.sym} 840 500 0 1 {name=l51 sig_type=std_logic lab=vss}
N 840 440 950 440 {lab=vss}
C {lab_pin.sym} 950 440 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 440 0 0 {name=MNBN
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1200 410 1200 380 {lab=gatebn}
C {lab_pin.sym} 1200 380 0 1 {name=l53 sig_type=std_logic lab=gatebn}
N 1160 440 1130 440 {lab=gaten}
C {lab_pin.sym} 1130 440 0 0 {name=l54 sig_type=std_logic lab=gaten}
N 1200 470 1200 500 {lab=vss}
C {lab_pin.sym} 1200 500 0 1 {name=l55 sig_type=std_logic lab=vss}
N 1200 440 1310 440 {lab=vss}
C {lab_pin.sym} 1310 440 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 440 0 0 {name=MNDN
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1560 410 1560 380 {lab=topn}
C {lab_pin.sym} 1560 380 0 1 {name=l57 sig_type=std_logic lab=topn}
N 1520 440 1490 440 {lab=gaten}
C {lab_pin.sym} 1490 440 0 0 {name=l58 sig_type=std_logic lab=gaten}
N 1560 470 1560 500 {lab=vinn}
C {lab_pin.sym} 1560 500 0 1 {name=l59 sig_type=std_logic lab=vinn}
N 1560 440 1670 440 {lab=vss}
C {lab_pin.sym} 1670 440 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 440 0 0 {name=MNSN
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 690 120 720 {lab=clkbn}
C {lab_pin.sym} 120 720 0 1 {name=l61 sig_type=std_logic lab=clkbn}
N 80 660 50 660 {lab=clk}
C {lab_pin.sym} 50 660 0 0 {name=l62 sig_type=std_logic lab=clk}
N 120 630 120 600 {lab=vdd}
C {lab_pin.sym} 120 600 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 120 660 230 660 {lab=vdd}
C {lab_pin.sym} 230 660 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 660 0 0 {name=MPCN
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 480 690 480 720 {lab=stackn}
C {lab_pin.sym} 480 720 0 1 {name=l65 sig_type=std_logic lab=stackn}
N 440 660 410 660 {lab=clkbn}
C {lab_pin.sym} 410 660 0 0 {name=l66 sig_type=std_logic lab=clkbn}
N 480 630 480 600 {lab=vdd}
C {lab_pin.sym} 480 600 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 480 660 590 660 {lab=vdd}
C {lab_pin.sym} 590 660 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 660 0 0 {name=MPAN
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 840 690 840 720 {lab=gaten}
C {lab_pin.sym} 840 720 0 1 {name=l69 sig_type=std_logic lab=gaten}
N 800 660 770 660 {lab=pd}
C {lab_pin.sym} 770 660 0 0 {name=l70 sig_type=std_logic lab=pd}
N 840 630 840 600 {lab=stackn}
C {lab_pin.sym} 840 600 0 1 {name=l71 sig_type=std_logic lab=stackn}
N 840 660 950 660 {lab=vdd}
C {lab_pin.sym} 950 660 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 660 0 0 {name=MPBN
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1200 690 1200 720 {lab=gatebn}
C {lab_pin.sym} 1200 720 0 1 {name=l73 sig_type=std_logic lab=gatebn}
N 1160 660 1130 660 {lab=gaten}
C {lab_pin.sym} 1130 660 0 0 {name=l74 sig_type=std_logic lab=gaten}
N 1200 630 1200 600 {lab=vdd}
C {lab_pin.sym} 1200 600 0 1 {name=l75 sig_type=std_logic lab=vdd}
N 1200 660 1310 660 {lab=vdd}
C {lab_pin.sym} 1310 660 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 660 0 0 {name=MPDN
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1560 690 1560 720 {lab=topn}
C {lab_pin.sym} 1560 720 0 1 {name=l77 sig_type=std_logic lab=topn}
N 1520 660 1490 660 {lab=gatebn}
C {lab_pin.sym} 1490 660 0 0 {name=l78 sig_type=std_logic lab=gatebn}
N 1560 630 1560 600 {lab=vinn}
C {lab_pin.sym} 1560 600 0 1 {name=l79 sig_type=std_logic lab=vinn}
N 1560 660 1670 660 {lab=vdd}
C {lab_pin.sym} 1670 660 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 660 0 0 {name=MPSN
w=2.4u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
