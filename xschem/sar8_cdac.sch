v {xschem version=3.4.7 file_version=1.2
* written by hearthlay/xschem.py, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {written by hearthlay/xschem.py, do not edit} -200 -120 0 0 0.4 0.4 {}
T {sar8_cdac} -200 -80 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -200 60 0 0 {name=p3 lab=topp sim_pinnumber=3}
C {iopin.sym} -200 90 0 0 {name=p4 lab=topn sim_pinnumber=4}
C {ipin.sym} -200 120 0 0 {name=p5 lab=cp1_vss sim_pinnumber=5}
C {ipin.sym} -200 150 0 0 {name=p6 lab=cp1_vdd sim_pinnumber=6}
C {ipin.sym} -200 180 0 0 {name=p7 lab=cp2_vss sim_pinnumber=7}
C {ipin.sym} -200 210 0 0 {name=p8 lab=cp2_vdd sim_pinnumber=8}
C {ipin.sym} -200 240 0 0 {name=p9 lab=cp3_vss sim_pinnumber=9}
C {ipin.sym} -200 270 0 0 {name=p10 lab=cp3_vdd sim_pinnumber=10}
C {ipin.sym} -200 300 0 0 {name=p11 lab=cp4_vss sim_pinnumber=11}
C {ipin.sym} -200 330 0 0 {name=p12 lab=cp4_vdd sim_pinnumber=12}
C {ipin.sym} -200 360 0 0 {name=p13 lab=cp5_vss sim_pinnumber=13}
C {ipin.sym} -200 390 0 0 {name=p14 lab=cp5_vdd sim_pinnumber=14}
C {ipin.sym} -200 420 0 0 {name=p15 lab=cp6_vss sim_pinnumber=15}
C {ipin.sym} -200 450 0 0 {name=p16 lab=cp6_vdd sim_pinnumber=16}
C {ipin.sym} -200 480 0 0 {name=p17 lab=cp7_vss sim_pinnumber=17}
C {ipin.sym} -200 510 0 0 {name=p18 lab=cn1_vss sim_pinnumber=18}
C {ipin.sym} -200 540 0 0 {name=p19 lab=cn1_vdd sim_pinnumber=19}
C {ipin.sym} -200 570 0 0 {name=p20 lab=cn2_vss sim_pinnumber=20}
C {ipin.sym} -200 600 0 0 {name=p21 lab=cn2_vdd sim_pinnumber=21}
C {ipin.sym} -200 630 0 0 {name=p22 lab=cn3_vss sim_pinnumber=22}
C {ipin.sym} -200 660 0 0 {name=p23 lab=cn3_vdd sim_pinnumber=23}
C {ipin.sym} -200 690 0 0 {name=p24 lab=cn4_vss sim_pinnumber=24}
C {ipin.sym} -200 720 0 0 {name=p25 lab=cn4_vdd sim_pinnumber=25}
C {ipin.sym} -200 750 0 0 {name=p26 lab=cn5_vss sim_pinnumber=26}
C {ipin.sym} -200 780 0 0 {name=p27 lab=cn5_vdd sim_pinnumber=27}
C {ipin.sym} -200 810 0 0 {name=p28 lab=cn6_vss sim_pinnumber=28}
C {ipin.sym} -200 840 0 0 {name=p29 lab=cn6_vdd sim_pinnumber=29}
C {ipin.sym} -200 870 0 0 {name=p30 lab=cn7_vss sim_pinnumber=30}
N 100 -30 100 -60 {lab=topp}
C {lab_pin.sym} 100 -60 0 1 {name=l1 sig_type=std_logic lab=topp}
N 100 30 100 60 {lab=bpp1_vss}
C {lab_pin.sym} 100 60 0 1 {name=l2 sig_type=std_logic lab=bpp1_vss}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CPB1VSS
w=1.145e-06
l=1.145e-06
m=32
model=cap_cmim
spiceprefix=X
}
N 460 -30 460 -60 {lab=topp}
C {lab_pin.sym} 460 -60 0 1 {name=l3 sig_type=std_logic lab=topp}
N 460 30 460 60 {lab=bpp1_vdd}
C {lab_pin.sym} 460 60 0 1 {name=l4 sig_type=std_logic lab=bpp1_vdd}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=CPB1VDD
w=1.145e-06
l=1.145e-06
m=32
model=cap_cmim
spiceprefix=X
}
N 820 -30 820 -60 {lab=topp}
C {lab_pin.sym} 820 -60 0 1 {name=l5 sig_type=std_logic lab=topp}
N 820 30 820 60 {lab=bpp2_vss}
C {lab_pin.sym} 820 60 0 1 {name=l6 sig_type=std_logic lab=bpp2_vss}
C {sg13g2_pr/cap_cmim.sym} 820 0 0 0 {name=CPB2VSS
w=1.145e-06
l=1.145e-06
m=16
model=cap_cmim
spiceprefix=X
}
N 1180 -30 1180 -60 {lab=topp}
C {lab_pin.sym} 1180 -60 0 1 {name=l7 sig_type=std_logic lab=topp}
N 1180 30 1180 60 {lab=bpp2_vdd}
C {lab_pin.sym} 1180 60 0 1 {name=l8 sig_type=std_logic lab=bpp2_vdd}
C {sg13g2_pr/cap_cmim.sym} 1180 0 0 0 {name=CPB2VDD
w=1.145e-06
l=1.145e-06
m=16
model=cap_cmim
spiceprefix=X
}
N 1540 -30 1540 -60 {lab=topp}
C {lab_pin.sym} 1540 -60 0 1 {name=l9 sig_type=std_logic lab=topp}
N 1540 30 1540 60 {lab=bpp3_vss}
C {lab_pin.sym} 1540 60 0 1 {name=l10 sig_type=std_logic lab=bpp3_vss}
C {sg13g2_pr/cap_cmim.sym} 1540 0 0 0 {name=CPB3VSS
w=1.145e-06
l=1.145e-06
m=8
model=cap_cmim
spiceprefix=X
}
N 1900 -30 1900 -60 {lab=topp}
C {lab_pin.sym} 1900 -60 0 1 {name=l11 sig_type=std_logic lab=topp}
N 1900 30 1900 60 {lab=bpp3_vdd}
C {lab_pin.sym} 1900 60 0 1 {name=l12 sig_type=std_logic lab=bpp3_vdd}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=CPB3VDD
w=1.145e-06
l=1.145e-06
m=8
model=cap_cmim
spiceprefix=X
}
N 2260 -30 2260 -60 {lab=topp}
C {lab_pin.sym} 2260 -60 0 1 {name=l13 sig_type=std_logic lab=topp}
N 2260 30 2260 60 {lab=bpp4_vss}
C {lab_pin.sym} 2260 60 0 1 {name=l14 sig_type=std_logic lab=bpp4_vss}
C {sg13g2_pr/cap_cmim.sym} 2260 0 0 0 {name=CPB4VSS
w=1.145e-06
l=1.145e-06
m=4
model=cap_cmim
spiceprefix=X
}
N 2620 -30 2620 -60 {lab=topp}
C {lab_pin.sym} 2620 -60 0 1 {name=l15 sig_type=std_logic lab=topp}
N 2620 30 2620 60 {lab=bpp4_vdd}
C {lab_pin.sym} 2620 60 0 1 {name=l16 sig_type=std_logic lab=bpp4_vdd}
C {sg13g2_pr/cap_cmim.sym} 2620 0 0 0 {name=CPB4VDD
w=1.145e-06
l=1.145e-06
m=4
model=cap_cmim
spiceprefix=X
}
N 2980 -30 2980 -60 {lab=topp}
C {lab_pin.sym} 2980 -60 0 1 {name=l17 sig_type=std_logic lab=topp}
N 2980 30 2980 60 {lab=bpp5_vss}
C {lab_pin.sym} 2980 60 0 1 {name=l18 sig_type=std_logic lab=bpp5_vss}
C {sg13g2_pr/cap_cmim.sym} 2980 0 0 0 {name=CPB5VSS
w=1.145e-06
l=1.145e-06
m=2
model=cap_cmim
spiceprefix=X
}
N 100 190 100 160 {lab=topp}
C {lab_pin.sym} 100 160 0 1 {name=l19 sig_type=std_logic lab=topp}
N 100 250 100 280 {lab=bpp5_vdd}
C {lab_pin.sym} 100 280 0 1 {name=l20 sig_type=std_logic lab=bpp5_vdd}
C {sg13g2_pr/cap_cmim.sym} 100 220 0 0 {name=CPB5VDD
w=1.145e-06
l=1.145e-06
m=2
model=cap_cmim
spiceprefix=X
}
N 460 190 460 160 {lab=topp}
C {lab_pin.sym} 460 160 0 1 {name=l21 sig_type=std_logic lab=topp}
N 460 250 460 280 {lab=bpp6_vss}
C {lab_pin.sym} 460 280 0 1 {name=l22 sig_type=std_logic lab=bpp6_vss}
C {sg13g2_pr/cap_cmim.sym} 460 220 0 0 {name=CPB6VSS
w=1.145e-06
l=1.145e-06
m=1
model=cap_cmim
spiceprefix=X
}
N 820 190 820 160 {lab=topp}
C {lab_pin.sym} 820 160 0 1 {name=l23 sig_type=std_logic lab=topp}
N 820 250 820 280 {lab=bpp6_vdd}
C {lab_pin.sym} 820 280 0 1 {name=l24 sig_type=std_logic lab=bpp6_vdd}
C {sg13g2_pr/cap_cmim.sym} 820 220 0 0 {name=CPB6VDD
w=1.145e-06
l=1.145e-06
m=1
model=cap_cmim
spiceprefix=X
}
N 1180 190 1180 160 {lab=topp}
C {lab_pin.sym} 1180 160 0 1 {name=l25 sig_type=std_logic lab=topp}
N 1180 250 1180 280 {lab=bpp7_vss}
C {lab_pin.sym} 1180 280 0 1 {name=l26 sig_type=std_logic lab=bpp7_vss}
C {sg13g2_pr/cap_cmim.sym} 1180 220 0 0 {name=CPB7VSS
w=1.145e-06
l=1.145e-06
m=1
model=cap_cmim
spiceprefix=X
}
N 1540 190 1540 160 {lab=topp}
C {lab_pin.sym} 1540 160 0 1 {name=l27 sig_type=std_logic lab=topp}
N 1540 250 1540 280 {lab=vss}
C {lab_pin.sym} 1540 280 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1540 220 0 0 {name=CPFIXED
w=1.145e-06
l=1.145e-06
m=1
model=cap_cmim
spiceprefix=X
}
N 1920 190 1920 160 {lab=bpp1_vss}
C {lab_pin.sym} 1920 160 0 1 {name=l29 sig_type=std_logic lab=bpp1_vss}
N 1880 220 1850 220 {lab=cp1_vss}
C {lab_pin.sym} 1850 220 0 0 {name=l30 sig_type=std_logic lab=cp1_vss}
N 1920 250 1920 280 {lab=vss}
C {lab_pin.sym} 1920 280 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1920 220 2030 220 {lab=vss}
C {lab_pin.sym} 2030 220 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 220 0 0 {name=MNPB1VSS
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2280 250 2280 280 {lab=bpp1_vss}
C {lab_pin.sym} 2280 280 0 1 {name=l33 sig_type=std_logic lab=bpp1_vss}
N 2240 220 2210 220 {lab=cp1_vss}
C {lab_pin.sym} 2210 220 0 0 {name=l34 sig_type=std_logic lab=cp1_vss}
N 2280 190 2280 160 {lab=vdd}
C {lab_pin.sym} 2280 160 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 2280 220 2390 220 {lab=vdd}
C {lab_pin.sym} 2390 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 220 0 0 {name=MPPB1VSS
w=2.4u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2640 190 2640 160 {lab=bpp1_vdd}
C {lab_pin.sym} 2640 160 0 1 {name=l37 sig_type=std_logic lab=bpp1_vdd}
N 2600 220 2570 220 {lab=cp1_vdd}
C {lab_pin.sym} 2570 220 0 0 {name=l38 sig_type=std_logic lab=cp1_vdd}
N 2640 250 2640 280 {lab=vss}
C {lab_pin.sym} 2640 280 0 1 {name=l39 sig_type=std_logic lab=vss}
N 2640 220 2750 220 {lab=vss}
C {lab_pin.sym} 2750 220 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 220 0 0 {name=MNPB1VDD
w=1u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3000 250 3000 280 {lab=bpp1_vdd}
C {lab_pin.sym} 3000 280 0 1 {name=l41 sig_type=std_logic lab=bpp1_vdd}
N 2960 220 2930 220 {lab=cp1_vdd}
C {lab_pin.sym} 2930 220 0 0 {name=l42 sig_type=std_logic lab=cp1_vdd}
N 3000 190 3000 160 {lab=vdd}
C {lab_pin.sym} 3000 160 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 3000 220 3110 220 {lab=vdd}
C {lab_pin.sym} 3110 220 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 220 0 0 {name=MPPB1VDD
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 410 120 380 {lab=bpp2_vss}
C {lab_pin.sym} 120 380 0 1 {name=l45 sig_type=std_logic lab=bpp2_vss}
N 80 440 50 440 {lab=cp2_vss}
C {lab_pin.sym} 50 440 0 0 {name=l46 sig_type=std_logic lab=cp2_vss}
N 120 470 120 500 {lab=vss}
C {lab_pin.sym} 120 500 0 1 {name=l47 sig_type=std_logic lab=vss}
N 120 440 230 440 {lab=vss}
C {lab_pin.sym} 230 440 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MNPB2VSS
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 470 480 500 {lab=bpp2_vss}
C {lab_pin.sym} 480 500 0 1 {name=l49 sig_type=std_logic lab=bpp2_vss}
N 440 440 410 440 {lab=cp2_vss}
C {lab_pin.sym} 410 440 0 0 {name=l50 sig_type=std_logic lab=cp2_vss}
N 480 410 480 380 {lab=vdd}
C {lab_pin.sym} 480 380 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 480 440 590 440 {lab=vdd}
C {lab_pin.sym} 590 440 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 440 0 0 {name=MPPB2VSS
w=1.4u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 840 410 840 380 {lab=bpp2_vdd}
C {lab_pin.sym} 840 380 0 1 {name=l53 sig_type=std_logic lab=bpp2_vdd}
N 800 440 770 440 {lab=cp2_vdd}
C {lab_pin.sym} 770 440 0 0 {name=l54 sig_type=std_logic lab=cp2_vdd}
N 840 470 840 500 {lab=vss}
C {lab_pin.sym} 840 500 0 1 {name=l55 sig_type=std_logic lab=vss}
N 840 440 950 440 {lab=vss}
C {lab_pin.sym} 950 440 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 440 0 0 {name=MNPB2VDD
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1200 470 1200 500 {lab=bpp2_vdd}
C {lab_pin.sym} 1200 500 0 1 {name=l57 sig_type=std_logic lab=bpp2_vdd}
N 1160 440 1130 440 {lab=cp2_vdd}
C {lab_pin.sym} 1130 440 0 0 {name=l58 sig_type=std_logic lab=cp2_vdd}
N 1200 410 1200 380 {lab=vdd}
C {lab_pin.sym} 1200 380 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 1200 440 1310 440 {lab=vdd}
C {lab_pin.sym} 1310 440 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 440 0 0 {name=MPPB2VDD
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1560 410 1560 380 {lab=bpp3_vss}
C {lab_pin.sym} 1560 380 0 1 {name=l61 sig_type=std_logic lab=bpp3_vss}
N 1520 440 1490 440 {lab=cp3_vss}
C {lab_pin.sym} 1490 440 0 0 {name=l62 sig_type=std_logic lab=cp3_vss}
N 1560 470 1560 500 {lab=vss}
C {lab_pin.sym} 1560 500 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1560 440 1670 440 {lab=vss}
C {lab_pin.sym} 1670 440 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 440 0 0 {name=MNPB3VSS
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1920 470 1920 500 {lab=bpp3_vss}
C {lab_pin.sym} 1920 500 0 1 {name=l65 sig_type=std_logic lab=bpp3_vss}
N 1880 440 1850 440 {lab=cp3_vss}
C {lab_pin.sym} 1850 440 0 0 {name=l66 sig_type=std_logic lab=cp3_vss}
N 1920 410 1920 380 {lab=vdd}
C {lab_pin.sym} 1920 380 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 1920 440 2030 440 {lab=vdd}
C {lab_pin.sym} 2030 440 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 440 0 0 {name=MPPB3VSS
w=0.7u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2280 410 2280 380 {lab=bpp3_vdd}
C {lab_pin.sym} 2280 380 0 1 {name=l69 sig_type=std_logic lab=bpp3_vdd}
N 2240 440 2210 440 {lab=cp3_vdd}
C {lab_pin.sym} 2210 440 0 0 {name=l70 sig_type=std_logic lab=cp3_vdd}
N 2280 470 2280 500 {lab=vss}
C {lab_pin.sym} 2280 500 0 1 {name=l71 sig_type=std_logic lab=vss}
N 2280 440 2390 440 {lab=vss}
C {lab_pin.sym} 2390 440 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 440 0 0 {name=MNPB3VDD
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2640 470 2640 500 {lab=bpp3_vdd}
C {lab_pin.sym} 2640 500 0 1 {name=l73 sig_type=std_logic lab=bpp3_vdd}
N 2600 440 2570 440 {lab=cp3_vdd}
C {lab_pin.sym} 2570 440 0 0 {name=l74 sig_type=std_logic lab=cp3_vdd}
N 2640 410 2640 380 {lab=vdd}
C {lab_pin.sym} 2640 380 0 1 {name=l75 sig_type=std_logic lab=vdd}
N 2640 440 2750 440 {lab=vdd}
C {lab_pin.sym} 2750 440 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 440 0 0 {name=MPPB3VDD
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3000 410 3000 380 {lab=bpp4_vss}
C {lab_pin.sym} 3000 380 0 1 {name=l77 sig_type=std_logic lab=bpp4_vss}
N 2960 440 2930 440 {lab=cp4_vss}
C {lab_pin.sym} 2930 440 0 0 {name=l78 sig_type=std_logic lab=cp4_vss}
N 3000 470 3000 500 {lab=vss}
C {lab_pin.sym} 3000 500 0 1 {name=l79 sig_type=std_logic lab=vss}
N 3000 440 3110 440 {lab=vss}
C {lab_pin.sym} 3110 440 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 440 0 0 {name=MNPB4VSS
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 690 120 720 {lab=bpp4_vss}
C {lab_pin.sym} 120 720 0 1 {name=l81 sig_type=std_logic lab=bpp4_vss}
N 80 660 50 660 {lab=cp4_vss}
C {lab_pin.sym} 50 660 0 0 {name=l82 sig_type=std_logic lab=cp4_vss}
N 120 630 120 600 {lab=vdd}
C {lab_pin.sym} 120 600 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 120 660 230 660 {lab=vdd}
C {lab_pin.sym} 230 660 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 660 0 0 {name=MPPB4VSS
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 480 630 480 600 {lab=bpp4_vdd}
C {lab_pin.sym} 480 600 0 1 {name=l85 sig_type=std_logic lab=bpp4_vdd}
N 440 660 410 660 {lab=cp4_vdd}
C {lab_pin.sym} 410 660 0 0 {name=l86 sig_type=std_logic lab=cp4_vdd}
N 480 690 480 720 {lab=vss}
C {lab_pin.sym} 480 720 0 1 {name=l87 sig_type=std_logic lab=vss}
N 480 660 590 660 {lab=vss}
C {lab_pin.sym} 590 660 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 660 0 0 {name=MNPB4VDD
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 690 840 720 {lab=bpp4_vdd}
C {lab_pin.sym} 840 720 0 1 {name=l89 sig_type=std_logic lab=bpp4_vdd}
N 800 660 770 660 {lab=cp4_vdd}
C {lab_pin.sym} 770 660 0 0 {name=l90 sig_type=std_logic lab=cp4_vdd}
N 840 630 840 600 {lab=vdd}
C {lab_pin.sym} 840 600 0 1 {name=l91 sig_type=std_logic lab=vdd}
N 840 660 950 660 {lab=vdd}
C {lab_pin.sym} 950 660 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 660 0 0 {name=MPPB4VDD
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1200 630 1200 600 {lab=bpp5_vss}
C {lab_pin.sym} 1200 600 0 1 {name=l93 sig_type=std_logic lab=bpp5_vss}
N 1160 660 1130 660 {lab=cp5_vss}
C {lab_pin.sym} 1130 660 0 0 {name=l94 sig_type=std_logic lab=cp5_vss}
N 1200 690 1200 720 {lab=vss}
C {lab_pin.sym} 1200 720 0 1 {name=l95 sig_type=std_logic lab=vss}
N 1200 660 1310 660 {lab=vss}
C {lab_pin.sym} 1310 660 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 660 0 0 {name=MNPB5VSS
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1560 690 1560 720 {lab=bpp5_vss}
C {lab_pin.sym} 1560 720 0 1 {name=l97 sig_type=std_logic lab=bpp5_vss}
N 1520 660 1490 660 {lab=cp5_vss}
C {lab_pin.sym} 1490 660 0 0 {name=l98 sig_type=std_logic lab=cp5_vss}
N 1560 630 1560 600 {lab=vdd}
C {lab_pin.sym} 1560 600 0 1 {name=l99 sig_type=std_logic lab=vdd}
N 1560 660 1670 660 {lab=vdd}
C {lab_pin.sym} 1670 660 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 660 0 0 {name=MPPB5VSS
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1920 630 1920 600 {lab=bpp5_vdd}
C {lab_pin.sym} 1920 600 0 1 {name=l101 sig_type=std_logic lab=bpp5_vdd}
N 1880 660 1850 660 {lab=cp5_vdd}
C {lab_pin.sym} 1850 660 0 0 {name=l102 sig_type=std_logic lab=cp5_vdd}
N 1920 690 1920 720 {lab=vss}
C {lab_pin.sym} 1920 720 0 1 {name=l103 sig_type=std_logic lab=vss}
N 1920 660 2030 660 {lab=vss}
C {lab_pin.sym} 2030 660 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 660 0 0 {name=MNPB5VDD
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2280 690 2280 720 {lab=bpp5_vdd}
C {lab_pin.sym} 2280 720 0 1 {name=l105 sig_type=std_logic lab=bpp5_vdd}
N 2240 660 2210 660 {lab=cp5_vdd}
C {lab_pin.sym} 2210 660 0 0 {name=l106 sig_type=std_logic lab=cp5_vdd}
N 2280 630 2280 600 {lab=vdd}
C {lab_pin.sym} 2280 600 0 1 {name=l107 sig_type=std_logic lab=vdd}
N 2280 660 2390 660 {lab=vdd}
C {lab_pin.sym} 2390 660 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 660 0 0 {name=MPPB5VDD
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2640 630 2640 600 {lab=bpp6_vss}
C {lab_pin.sym} 2640 600 0 1 {name=l109 sig_type=std_logic lab=bpp6_vss}
N 2600 660 2570 660 {lab=cp6_vss}
C {lab_pin.sym} 2570 660 0 0 {name=l110 sig_type=std_logic lab=cp6_vss}
N 2640 690 2640 720 {lab=vss}
C {lab_pin.sym} 2640 720 0 1 {name=l111 sig_type=std_logic lab=vss}
N 2640 660 2750 660 {lab=vss}
C {lab_pin.sym} 2750 660 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 660 0 0 {name=MNPB6VSS
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3000 690 3000 720 {lab=bpp6_vss}
C {lab_pin.sym} 3000 720 0 1 {name=l113 sig_type=std_logic lab=bpp6_vss}
N 2960 660 2930 660 {lab=cp6_vss}
C {lab_pin.sym} 2930 660 0 0 {name=l114 sig_type=std_logic lab=cp6_vss}
N 3000 630 3000 600 {lab=vdd}
C {lab_pin.sym} 3000 600 0 1 {name=l115 sig_type=std_logic lab=vdd}
N 3000 660 3110 660 {lab=vdd}
C {lab_pin.sym} 3110 660 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 660 0 0 {name=MPPB6VSS
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 850 120 820 {lab=bpp6_vdd}
C {lab_pin.sym} 120 820 0 1 {name=l117 sig_type=std_logic lab=bpp6_vdd}
N 80 880 50 880 {lab=cp6_vdd}
C {lab_pin.sym} 50 880 0 0 {name=l118 sig_type=std_logic lab=cp6_vdd}
N 120 910 120 940 {lab=vss}
C {lab_pin.sym} 120 940 0 1 {name=l119 sig_type=std_logic lab=vss}
N 120 880 230 880 {lab=vss}
C {lab_pin.sym} 230 880 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=MNPB6VDD
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 910 480 940 {lab=bpp6_vdd}
C {lab_pin.sym} 480 940 0 1 {name=l121 sig_type=std_logic lab=bpp6_vdd}
N 440 880 410 880 {lab=cp6_vdd}
C {lab_pin.sym} 410 880 0 0 {name=l122 sig_type=std_logic lab=cp6_vdd}
N 480 850 480 820 {lab=vdd}
C {lab_pin.sym} 480 820 0 1 {name=l123 sig_type=std_logic lab=vdd}
N 480 880 590 880 {lab=vdd}
C {lab_pin.sym} 590 880 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 880 0 0 {name=MPPB6VDD
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 840 850 840 820 {lab=bpp7_vss}
C {lab_pin.sym} 840 820 0 1 {name=l125 sig_type=std_logic lab=bpp7_vss}
N 800 880 770 880 {lab=cp7_vss}
C {lab_pin.sym} 770 880 0 0 {name=l126 sig_type=std_logic lab=cp7_vss}
N 840 910 840 940 {lab=vss}
C {lab_pin.sym} 840 940 0 1 {name=l127 sig_type=std_logic lab=vss}
N 840 880 950 880 {lab=vss}
C {lab_pin.sym} 950 880 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 880 0 0 {name=MNPB7VSS
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1200 910 1200 940 {lab=bpp7_vss}
C {lab_pin.sym} 1200 940 0 1 {name=l129 sig_type=std_logic lab=bpp7_vss}
N 1160 880 1130 880 {lab=cp7_vss}
C {lab_pin.sym} 1130 880 0 0 {name=l130 sig_type=std_logic lab=cp7_vss}
N 1200 850 1200 820 {lab=vdd}
C {lab_pin.sym} 1200 820 0 1 {name=l131 sig_type=std_logic lab=vdd}
N 1200 880 1310 880 {lab=vdd}
C {lab_pin.sym} 1310 880 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 880 0 0 {name=MPPB7VSS
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1540 850 1540 820 {lab=topn}
C {lab_pin.sym} 1540 820 0 1 {name=l133 sig_type=std_logic lab=topn}
N 1540 910 1540 940 {lab=bpn1_vss}
C {lab_pin.sym} 1540 940 0 1 {name=l134 sig_type=std_logic lab=bpn1_vss}
C {sg13g2_pr/cap_cmim.sym} 1540 880 0 0 {name=CNB1VSS
w=1.145e-06
l=1.145e-06
m=32
model=cap_cmim
spiceprefix=X
}
N 1900 850 1900 820 {lab=topn}
C {lab_pin.sym} 1900 820 0 1 {name=l135 sig_type=std_logic lab=topn}
N 1900 910 1900 940 {lab=bpn1_vdd}
C {lab_pin.sym} 1900 940 0 1 {name=l136 sig_type=std_logic lab=bpn1_vdd}
C {sg13g2_pr/cap_cmim.sym} 1900 880 0 0 {name=CNB1VDD
w=1.145e-06
l=1.145e-06
m=32
model=cap_cmim
spiceprefix=X
}
N 2260 850 2260 820 {lab=topn}
C {lab_pin.sym} 2260 820 0 1 {name=l137 sig_type=std_logic lab=topn}
N 2260 910 2260 940 {lab=bpn2_vss}
C {lab_pin.sym} 2260 940 0 1 {name=l138 sig_type=std_logic lab=bpn2_vss}
C {sg13g2_pr/cap_cmim.sym} 2260 880 0 0 {name=CNB2VSS
w=1.145e-06
l=1.145e-06
m=16
model=cap_cmim
spiceprefix=X
}
N 2620 850 2620 820 {lab=topn}
C {lab_pin.sym} 2620 820 0 1 {name=l139 sig_type=std_logic lab=topn}
N 2620 910 2620 940 {lab=bpn2_vdd}
C {lab_pin.sym} 2620 940 0 1 {name=l140 sig_type=std_logic lab=bpn2_vdd}
C {sg13g2_pr/cap_cmim.sym} 2620 880 0 0 {name=CNB2VDD
w=1.145e-06
l=1.145e-06
m=16
model=cap_cmim
spiceprefix=X
}
N 2980 850 2980 820 {lab=topn}
C {lab_pin.sym} 2980 820 0 1 {name=l141 sig_type=std_logic lab=topn}
N 2980 910 2980 940 {lab=bpn3_vss}
C {lab_pin.sym} 2980 940 0 1 {name=l142 sig_type=std_logic lab=bpn3_vss}
C {sg13g2_pr/cap_cmim.sym} 2980 880 0 0 {name=CNB3VSS
w=1.145e-06
l=1.145e-06
m=8
model=cap_cmim
spiceprefix=X
}
N 100 1070 100 1040 {lab=topn}
C {lab_pin.sym} 100 1040 0 1 {name=l143 sig_type=std_logic lab=topn}
N 100 1130 100 1160 {lab=bpn3_vdd}
C {lab_pin.sym} 100 1160 0 1 {name=l144 sig_type=std_logic lab=bpn3_vdd}
C {sg13g2_pr/cap_cmim.sym} 100 1100 0 0 {name=CNB3VDD
w=1.145e-06
l=1.145e-06
m=8
model=cap_cmim
spiceprefix=X
}
N 460 1070 460 1040 {lab=topn}
C {lab_pin.sym} 460 1040 0 1 {name=l145 sig_type=std_logic lab=topn}
N 460 1130 460 1160 {lab=bpn4_vss}
C {lab_pin.sym} 460 1160 0 1 {name=l146 sig_type=std_logic lab=bpn4_vss}
C {sg13g2_pr/cap_cmim.sym} 460 1100 0 0 {name=CNB4VSS
w=1.145e-06
l=1.145e-06
m=4
model=cap_cmim
spiceprefix=X
}
N 820 1070 820 1040 {lab=topn}
C {lab_pin.sym} 820 1040 0 1 {name=l147 sig_type=std_logic lab=topn}
N 820 1130 820 1160 {lab=bpn4_vdd}
C {lab_pin.sym} 820 1160 0 1 {name=l148 sig_type=std_logic lab=bpn4_vdd}
C {sg13g2_pr/cap_cmim.sym} 820 1100 0 0 {name=CNB4VDD
w=1.145e-06
l=1.145e-06
m=4
model=cap_cmim
spiceprefix=X
}
N 1180 1070 1180 1040 {lab=topn}
C {lab_pin.sym} 1180 1040 0 1 {name=l149 sig_type=std_logic lab=topn}
N 1180 1130 1180 1160 {lab=bpn5_vss}
C {lab_pin.sym} 1180 1160 0 1 {name=l150 sig_type=std_logic lab=bpn5_vss}
C {sg13g2_pr/cap_cmim.sym} 1180 1100 0 0 {name=CNB5VSS
w=1.145e-06
l=1.145e-06
m=2
model=cap_cmim
spiceprefix=X
}
N 1540 1070 1540 1040 {lab=topn}
C {lab_pin.sym} 1540 1040 0 1 {name=l151 sig_type=std_logic lab=topn}
N 1540 1130 1540 1160 {lab=bpn5_vdd}
C {lab_pin.sym} 1540 1160 0 1 {name=l152 sig_type=std_logic lab=bpn5_vdd}
C {sg13g2_pr/cap_cmim.sym} 1540 1100 0 0 {name=CNB5VDD
w=1.145e-06
l=1.145e-06
m=2
model=cap_cmim
spiceprefix=X
}
N 1900 1070 1900 1040 {lab=topn}
C {lab_pin.sym} 1900 1040 0 1 {name=l153 sig_type=std_logic lab=topn}
N 1900 1130 1900 1160 {lab=bpn6_vss}
C {lab_pin.sym} 1900 1160 0 1 {name=l154 sig_type=std_logic lab=bpn6_vss}
C {sg13g2_pr/cap_cmim.sym} 1900 1100 0 0 {name=CNB6VSS
w=1.145e-06
l=1.145e-06
m=1
model=cap_cmim
spiceprefix=X
}
N 2260 1070 2260 1040 {lab=topn}
C {lab_pin.sym} 2260 1040 0 1 {name=l155 sig_type=std_logic lab=topn}
N 2260 1130 2260 1160 {lab=bpn6_vdd}
C {lab_pin.sym} 2260 1160 0 1 {name=l156 sig_type=std_logic lab=bpn6_vdd}
C {sg13g2_pr/cap_cmim.sym} 2260 1100 0 0 {name=CNB6VDD
w=1.145e-06
l=1.145e-06
m=1
model=cap_cmim
spiceprefix=X
}
N 2620 1070 2620 1040 {lab=topn}
C {lab_pin.sym} 2620 1040 0 1 {name=l157 sig_type=std_logic lab=topn}
N 2620 1130 2620 1160 {lab=bpn7_vss}
C {lab_pin.sym} 2620 1160 0 1 {name=l158 sig_type=std_logic lab=bpn7_vss}
C {sg13g2_pr/cap_cmim.sym} 2620 1100 0 0 {name=CNB7VSS
w=1.145e-06
l=1.145e-06
m=1
model=cap_cmim
spiceprefix=X
}
N 2980 1070 2980 1040 {lab=topn}
C {lab_pin.sym} 2980 1040 0 1 {name=l159 sig_type=std_logic lab=topn}
N 2980 1130 2980 1160 {lab=vss}
C {lab_pin.sym} 2980 1160 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2980 1100 0 0 {name=CNFIXED
w=1.145e-06
l=1.145e-06
m=1
model=cap_cmim
spiceprefix=X
}
N 120 1290 120 1260 {lab=bpn1_vss}
C {lab_pin.sym} 120 1260 0 1 {name=l161 sig_type=std_logic lab=bpn1_vss}
N 80 1320 50 1320 {lab=cn1_vss}
C {lab_pin.sym} 50 1320 0 0 {name=l162 sig_type=std_logic lab=cn1_vss}
N 120 1350 120 1380 {lab=vss}
C {lab_pin.sym} 120 1380 0 1 {name=l163 sig_type=std_logic lab=vss}
N 120 1320 230 1320 {lab=vss}
C {lab_pin.sym} 230 1320 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1320 0 0 {name=MNNB1VSS
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 1350 480 1380 {lab=bpn1_vss}
C {lab_pin.sym} 480 1380 0 1 {name=l165 sig_type=std_logic lab=bpn1_vss}
N 440 1320 410 1320 {lab=cn1_vss}
C {lab_pin.sym} 410 1320 0 0 {name=l166 sig_type=std_logic lab=cn1_vss}
N 480 1290 480 1260 {lab=vdd}
C {lab_pin.sym} 480 1260 0 1 {name=l167 sig_type=std_logic lab=vdd}
N 480 1320 590 1320 {lab=vdd}
C {lab_pin.sym} 590 1320 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1320 0 0 {name=MPNB1VSS
w=2.4u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 840 1290 840 1260 {lab=bpn1_vdd}
C {lab_pin.sym} 840 1260 0 1 {name=l169 sig_type=std_logic lab=bpn1_vdd}
N 800 1320 770 1320 {lab=cn1_vdd}
C {lab_pin.sym} 770 1320 0 0 {name=l170 sig_type=std_logic lab=cn1_vdd}
N 840 1350 840 1380 {lab=vss}
C {lab_pin.sym} 840 1380 0 1 {name=l171 sig_type=std_logic lab=vss}
N 840 1320 950 1320 {lab=vss}
C {lab_pin.sym} 950 1320 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1320 0 0 {name=MNNB1VDD
w=1u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1200 1350 1200 1380 {lab=bpn1_vdd}
C {lab_pin.sym} 1200 1380 0 1 {name=l173 sig_type=std_logic lab=bpn1_vdd}
N 1160 1320 1130 1320 {lab=cn1_vdd}
C {lab_pin.sym} 1130 1320 0 0 {name=l174 sig_type=std_logic lab=cn1_vdd}
N 1200 1290 1200 1260 {lab=vdd}
C {lab_pin.sym} 1200 1260 0 1 {name=l175 sig_type=std_logic lab=vdd}
N 1200 1320 1310 1320 {lab=vdd}
C {lab_pin.sym} 1310 1320 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1320 0 0 {name=MPNB1VDD
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1560 1290 1560 1260 {lab=bpn2_vss}
C {lab_pin.sym} 1560 1260 0 1 {name=l177 sig_type=std_logic lab=bpn2_vss}
N 1520 1320 1490 1320 {lab=cn2_vss}
C {lab_pin.sym} 1490 1320 0 0 {name=l178 sig_type=std_logic lab=cn2_vss}
N 1560 1350 1560 1380 {lab=vss}
C {lab_pin.sym} 1560 1380 0 1 {name=l179 sig_type=std_logic lab=vss}
N 1560 1320 1670 1320 {lab=vss}
C {lab_pin.sym} 1670 1320 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1320 0 0 {name=MNNB2VSS
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1920 1350 1920 1380 {lab=bpn2_vss}
C {lab_pin.sym} 1920 1380 0 1 {name=l181 sig_type=std_logic lab=bpn2_vss}
N 1880 1320 1850 1320 {lab=cn2_vss}
C {lab_pin.sym} 1850 1320 0 0 {name=l182 sig_type=std_logic lab=cn2_vss}
N 1920 1290 1920 1260 {lab=vdd}
C {lab_pin.sym} 1920 1260 0 1 {name=l183 sig_type=std_logic lab=vdd}
N 1920 1320 2030 1320 {lab=vdd}
C {lab_pin.sym} 2030 1320 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1320 0 0 {name=MPNB2VSS
w=1.4u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2280 1290 2280 1260 {lab=bpn2_vdd}
C {lab_pin.sym} 2280 1260 0 1 {name=l185 sig_type=std_logic lab=bpn2_vdd}
N 2240 1320 2210 1320 {lab=cn2_vdd}
C {lab_pin.sym} 2210 1320 0 0 {name=l186 sig_type=std_logic lab=cn2_vdd}
N 2280 1350 2280 1380 {lab=vss}
C {lab_pin.sym} 2280 1380 0 1 {name=l187 sig_type=std_logic lab=vss}
N 2280 1320 2390 1320 {lab=vss}
C {lab_pin.sym} 2390 1320 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1320 0 0 {name=MNNB2VDD
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2640 1350 2640 1380 {lab=bpn2_vdd}
C {lab_pin.sym} 2640 1380 0 1 {name=l189 sig_type=std_logic lab=bpn2_vdd}
N 2600 1320 2570 1320 {lab=cn2_vdd}
C {lab_pin.sym} 2570 1320 0 0 {name=l190 sig_type=std_logic lab=cn2_vdd}
N 2640 1290 2640 1260 {lab=vdd}
C {lab_pin.sym} 2640 1260 0 1 {name=l191 sig_type=std_logic lab=vdd}
N 2640 1320 2750 1320 {lab=vdd}
C {lab_pin.sym} 2750 1320 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 1320 0 0 {name=MPNB2VDD
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3000 1290 3000 1260 {lab=bpn3_vss}
C {lab_pin.sym} 3000 1260 0 1 {name=l193 sig_type=std_logic lab=bpn3_vss}
N 2960 1320 2930 1320 {lab=cn3_vss}
C {lab_pin.sym} 2930 1320 0 0 {name=l194 sig_type=std_logic lab=cn3_vss}
N 3000 1350 3000 1380 {lab=vss}
C {lab_pin.sym} 3000 1380 0 1 {name=l195 sig_type=std_logic lab=vss}
N 3000 1320 3110 1320 {lab=vss}
C {lab_pin.sym} 3110 1320 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1320 0 0 {name=MNNB3VSS
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 1570 120 1600 {lab=bpn3_vss}
C {lab_pin.sym} 120 1600 0 1 {name=l197 sig_type=std_logic lab=bpn3_vss}
N 80 1540 50 1540 {lab=cn3_vss}
C {lab_pin.sym} 50 1540 0 0 {name=l198 sig_type=std_logic lab=cn3_vss}
N 120 1510 120 1480 {lab=vdd}
C {lab_pin.sym} 120 1480 0 1 {name=l199 sig_type=std_logic lab=vdd}
N 120 1540 230 1540 {lab=vdd}
C {lab_pin.sym} 230 1540 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1540 0 0 {name=MPNB3VSS
w=0.7u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 480 1510 480 1480 {lab=bpn3_vdd}
C {lab_pin.sym} 480 1480 0 1 {name=l201 sig_type=std_logic lab=bpn3_vdd}
N 440 1540 410 1540 {lab=cn3_vdd}
C {lab_pin.sym} 410 1540 0 0 {name=l202 sig_type=std_logic lab=cn3_vdd}
N 480 1570 480 1600 {lab=vss}
C {lab_pin.sym} 480 1600 0 1 {name=l203 sig_type=std_logic lab=vss}
N 480 1540 590 1540 {lab=vss}
C {lab_pin.sym} 590 1540 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1540 0 0 {name=MNNB3VDD
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 1570 840 1600 {lab=bpn3_vdd}
C {lab_pin.sym} 840 1600 0 1 {name=l205 sig_type=std_logic lab=bpn3_vdd}
N 800 1540 770 1540 {lab=cn3_vdd}
C {lab_pin.sym} 770 1540 0 0 {name=l206 sig_type=std_logic lab=cn3_vdd}
N 840 1510 840 1480 {lab=vdd}
C {lab_pin.sym} 840 1480 0 1 {name=l207 sig_type=std_logic lab=vdd}
N 840 1540 950 1540 {lab=vdd}
C {lab_pin.sym} 950 1540 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1540 0 0 {name=MPNB3VDD
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1200 1510 1200 1480 {lab=bpn4_vss}
C {lab_pin.sym} 1200 1480 0 1 {name=l209 sig_type=std_logic lab=bpn4_vss}
N 1160 1540 1130 1540 {lab=cn4_vss}
C {lab_pin.sym} 1130 1540 0 0 {name=l210 sig_type=std_logic lab=cn4_vss}
N 1200 1570 1200 1600 {lab=vss}
C {lab_pin.sym} 1200 1600 0 1 {name=l211 sig_type=std_logic lab=vss}
N 1200 1540 1310 1540 {lab=vss}
C {lab_pin.sym} 1310 1540 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1540 0 0 {name=MNNB4VSS
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1560 1570 1560 1600 {lab=bpn4_vss}
C {lab_pin.sym} 1560 1600 0 1 {name=l213 sig_type=std_logic lab=bpn4_vss}
N 1520 1540 1490 1540 {lab=cn4_vss}
C {lab_pin.sym} 1490 1540 0 0 {name=l214 sig_type=std_logic lab=cn4_vss}
N 1560 1510 1560 1480 {lab=vdd}
C {lab_pin.sym} 1560 1480 0 1 {name=l215 sig_type=std_logic lab=vdd}
N 1560 1540 1670 1540 {lab=vdd}
C {lab_pin.sym} 1670 1540 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1540 0 0 {name=MPNB4VSS
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1920 1510 1920 1480 {lab=bpn4_vdd}
C {lab_pin.sym} 1920 1480 0 1 {name=l217 sig_type=std_logic lab=bpn4_vdd}
N 1880 1540 1850 1540 {lab=cn4_vdd}
C {lab_pin.sym} 1850 1540 0 0 {name=l218 sig_type=std_logic lab=cn4_vdd}
N 1920 1570 1920 1600 {lab=vss}
C {lab_pin.sym} 1920 1600 0 1 {name=l219 sig_type=std_logic lab=vss}
N 1920 1540 2030 1540 {lab=vss}
C {lab_pin.sym} 2030 1540 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1540 0 0 {name=MNNB4VDD
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2280 1570 2280 1600 {lab=bpn4_vdd}
C {lab_pin.sym} 2280 1600 0 1 {name=l221 sig_type=std_logic lab=bpn4_vdd}
N 2240 1540 2210 1540 {lab=cn4_vdd}
C {lab_pin.sym} 2210 1540 0 0 {name=l222 sig_type=std_logic lab=cn4_vdd}
N 2280 1510 2280 1480 {lab=vdd}
C {lab_pin.sym} 2280 1480 0 1 {name=l223 sig_type=std_logic lab=vdd}
N 2280 1540 2390 1540 {lab=vdd}
C {lab_pin.sym} 2390 1540 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1540 0 0 {name=MPNB4VDD
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2640 1510 2640 1480 {lab=bpn5_vss}
C {lab_pin.sym} 2640 1480 0 1 {name=l225 sig_type=std_logic lab=bpn5_vss}
N 2600 1540 2570 1540 {lab=cn5_vss}
C {lab_pin.sym} 2570 1540 0 0 {name=l226 sig_type=std_logic lab=cn5_vss}
N 2640 1570 2640 1600 {lab=vss}
C {lab_pin.sym} 2640 1600 0 1 {name=l227 sig_type=std_logic lab=vss}
N 2640 1540 2750 1540 {lab=vss}
C {lab_pin.sym} 2750 1540 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 1540 0 0 {name=MNNB5VSS
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3000 1570 3000 1600 {lab=bpn5_vss}
C {lab_pin.sym} 3000 1600 0 1 {name=l229 sig_type=std_logic lab=bpn5_vss}
N 2960 1540 2930 1540 {lab=cn5_vss}
C {lab_pin.sym} 2930 1540 0 0 {name=l230 sig_type=std_logic lab=cn5_vss}
N 3000 1510 3000 1480 {lab=vdd}
C {lab_pin.sym} 3000 1480 0 1 {name=l231 sig_type=std_logic lab=vdd}
N 3000 1540 3110 1540 {lab=vdd}
C {lab_pin.sym} 3110 1540 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 1540 0 0 {name=MPNB5VSS
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 1730 120 1700 {lab=bpn5_vdd}
C {lab_pin.sym} 120 1700 0 1 {name=l233 sig_type=std_logic lab=bpn5_vdd}
N 80 1760 50 1760 {lab=cn5_vdd}
C {lab_pin.sym} 50 1760 0 0 {name=l234 sig_type=std_logic lab=cn5_vdd}
N 120 1790 120 1820 {lab=vss}
C {lab_pin.sym} 120 1820 0 1 {name=l235 sig_type=std_logic lab=vss}
N 120 1760 230 1760 {lab=vss}
C {lab_pin.sym} 230 1760 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1760 0 0 {name=MNNB5VDD
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 1790 480 1820 {lab=bpn5_vdd}
C {lab_pin.sym} 480 1820 0 1 {name=l237 sig_type=std_logic lab=bpn5_vdd}
N 440 1760 410 1760 {lab=cn5_vdd}
C {lab_pin.sym} 410 1760 0 0 {name=l238 sig_type=std_logic lab=cn5_vdd}
N 480 1730 480 1700 {lab=vdd}
C {lab_pin.sym} 480 1700 0 1 {name=l239 sig_type=std_logic lab=vdd}
N 480 1760 590 1760 {lab=vdd}
C {lab_pin.sym} 590 1760 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1760 0 0 {name=MPNB5VDD
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 840 1730 840 1700 {lab=bpn6_vss}
C {lab_pin.sym} 840 1700 0 1 {name=l241 sig_type=std_logic lab=bpn6_vss}
N 800 1760 770 1760 {lab=cn6_vss}
C {lab_pin.sym} 770 1760 0 0 {name=l242 sig_type=std_logic lab=cn6_vss}
N 840 1790 840 1820 {lab=vss}
C {lab_pin.sym} 840 1820 0 1 {name=l243 sig_type=std_logic lab=vss}
N 840 1760 950 1760 {lab=vss}
C {lab_pin.sym} 950 1760 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1760 0 0 {name=MNNB6VSS
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1200 1790 1200 1820 {lab=bpn6_vss}
C {lab_pin.sym} 1200 1820 0 1 {name=l245 sig_type=std_logic lab=bpn6_vss}
N 1160 1760 1130 1760 {lab=cn6_vss}
C {lab_pin.sym} 1130 1760 0 0 {name=l246 sig_type=std_logic lab=cn6_vss}
N 1200 1730 1200 1700 {lab=vdd}
C {lab_pin.sym} 1200 1700 0 1 {name=l247 sig_type=std_logic lab=vdd}
N 1200 1760 1310 1760 {lab=vdd}
C {lab_pin.sym} 1310 1760 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1760 0 0 {name=MPNB6VSS
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1560 1730 1560 1700 {lab=bpn6_vdd}
C {lab_pin.sym} 1560 1700 0 1 {name=l249 sig_type=std_logic lab=bpn6_vdd}
N 1520 1760 1490 1760 {lab=cn6_vdd}
C {lab_pin.sym} 1490 1760 0 0 {name=l250 sig_type=std_logic lab=cn6_vdd}
N 1560 1790 1560 1820 {lab=vss}
C {lab_pin.sym} 1560 1820 0 1 {name=l251 sig_type=std_logic lab=vss}
N 1560 1760 1670 1760 {lab=vss}
C {lab_pin.sym} 1670 1760 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1760 0 0 {name=MNNB6VDD
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1920 1790 1920 1820 {lab=bpn6_vdd}
C {lab_pin.sym} 1920 1820 0 1 {name=l253 sig_type=std_logic lab=bpn6_vdd}
N 1880 1760 1850 1760 {lab=cn6_vdd}
C {lab_pin.sym} 1850 1760 0 0 {name=l254 sig_type=std_logic lab=cn6_vdd}
N 1920 1730 1920 1700 {lab=vdd}
C {lab_pin.sym} 1920 1700 0 1 {name=l255 sig_type=std_logic lab=vdd}
N 1920 1760 2030 1760 {lab=vdd}
C {lab_pin.sym} 2030 1760 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1760 0 0 {name=MPNB6VDD
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2280 1730 2280 1700 {lab=bpn7_vss}
C {lab_pin.sym} 2280 1700 0 1 {name=l257 sig_type=std_logic lab=bpn7_vss}
N 2240 1760 2210 1760 {lab=cn7_vss}
C {lab_pin.sym} 2210 1760 0 0 {name=l258 sig_type=std_logic lab=cn7_vss}
N 2280 1790 2280 1820 {lab=vss}
C {lab_pin.sym} 2280 1820 0 1 {name=l259 sig_type=std_logic lab=vss}
N 2280 1760 2390 1760 {lab=vss}
C {lab_pin.sym} 2390 1760 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1760 0 0 {name=MNNB7VSS
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2640 1790 2640 1820 {lab=bpn7_vss}
C {lab_pin.sym} 2640 1820 0 1 {name=l261 sig_type=std_logic lab=bpn7_vss}
N 2600 1760 2570 1760 {lab=cn7_vss}
C {lab_pin.sym} 2570 1760 0 0 {name=l262 sig_type=std_logic lab=cn7_vss}
N 2640 1730 2640 1700 {lab=vdd}
C {lab_pin.sym} 2640 1700 0 1 {name=l263 sig_type=std_logic lab=vdd}
N 2640 1760 2750 1760 {lab=vdd}
C {lab_pin.sym} 2750 1760 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 1760 0 0 {name=MPNB7VSS
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
