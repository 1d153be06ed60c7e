v {xschem version=3.4.7 file_version=1.2
* written by hearthlay/xschem.py, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {written by hearthlay/xschem.py, do not edit} -200 -120 0 0 0.4 0.4 {}
T {sar8_core} -200 -80 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vinp sim_pinnumber=3}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vinn sim_pinnumber=4}
C {ipin.sym} -200 120 0 0 {name=p5 lab=clk sim_pinnumber=5}
C {ipin.sym} -200 150 0 0 {name=p6 lab=pd sim_pinnumber=6}
C {ipin.sym} -200 180 0 0 {name=p7 lab=ck sim_pinnumber=7}
C {ipin.sym} -200 210 0 0 {name=p8 lab=cp1_vss sim_pinnumber=8}
C {ipin.sym} -200 240 0 0 {name=p9 lab=cp1_vdd sim_pinnumber=9}
C {ipin.sym} -200 270 0 0 {name=p10 lab=cp2_vss sim_pinnumber=10}
C {ipin.sym} -200 300 0 0 {name=p11 lab=cp2_vdd sim_pinnumber=11}
C {ipin.sym} -200 330 0 0 {name=p12 lab=cp3_vss sim_pinnumber=12}
C {ipin.sym} -200 360 0 0 {name=p13 lab=cp3_vdd sim_pinnumber=13}
C {ipin.sym} -200 390 0 0 {name=p14 lab=cp4_vss sim_pinnumber=14}
C {ipin.sym} -200 420 0 0 {name=p15 lab=cp4_vdd sim_pinnumber=15}
C {ipin.sym} -200 450 0 0 {name=p16 lab=cp5_vss sim_pinnumber=16}
C {ipin.sym} -200 480 0 0 {name=p17 lab=cp5_vdd sim_pinnumber=17}
C {ipin.sym} -200 510 0 0 {name=p18 lab=cp6_vss sim_pinnumber=18}
C {ipin.sym} -200 540 0 0 {name=p19 lab=cp6_vdd sim_pinnumber=19}
C {ipin.sym} -200 570 0 0 {name=p20 lab=cp7_vss sim_pinnumber=20}
C {ipin.sym} -200 600 0 0 {name=p21 lab=cn1_vss sim_pinnumber=21}
C {ipin.sym} -200 630 0 0 {name=p22 lab=cn1_vdd sim_pinnumber=22}
C {ipin.sym} -200 660 0 0 {name=p23 lab=cn2_vss sim_pinnumber=23}
C {ipin.sym} -200 690 0 0 {name=p24 lab=cn2_vdd sim_pinnumber=24}
C {ipin.sym} -200 720 0 0 {name=p25 lab=cn3_vss sim_pinnumber=25}
C {ipin.sym} -200 750 0 0 {name=p26 lab=cn3_vdd sim_pinnumber=26}
C {ipin.sym} -200 780 0 0 {name=p27 lab=cn4_vss sim_pinnumber=27}
C {ipin.sym} -200 810 0 0 {name=p28 lab=cn4_vdd sim_pinnumber=28}
C {ipin.sym} -200 840 0 0 {name=p29 lab=cn5_vss sim_pinnumber=29}
C {ipin.sym} -200 870 0 0 {name=p30 lab=cn5_vdd sim_pinnumber=30}
C {ipin.sym} -200 900 0 0 {name=p31 lab=cn6_vss sim_pinnumber=31}
C {ipin.sym} -200 930 0 0 {name=p32 lab=cn6_vdd sim_pinnumber=32}
C {ipin.sym} -200 960 0 0 {name=p33 lab=cn7_vss sim_pinnumber=33}
C {opin.sym} -160 990 0 0 {name=p34 lab=outp sim_pinnumber=34}
C {opin.sym} -160 1020 0 0 {name=p35 lab=outn sim_pinnumber=35}
N 100 20 70 20 {lab=vdd}
C {lab_pin.sym} 70 20 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 100 40 70 40 {lab=vss}
C {lab_pin.sym} 70 40 0 0 {name=l2 sig_type=std_logic lab=vss}
N 100 60 70 60 {lab=topp}
C {lab_pin.sym} 70 60 0 0 {name=l3 sig_type=std_logic lab=topp}
N 100 80 70 80 {lab=topn}
C {lab_pin.sym} 70 80 0 0 {name=l4 sig_type=std_logic lab=topn}
N 100 100 70 100 {lab=cp1_vss}
C {lab_pin.sym} 70 100 0 0 {name=l5 sig_type=std_logic lab=cp1_vss}
N 100 120 70 120 {lab=cp1_vdd}
C {lab_pin.sym} 70 120 0 0 {name=l6 sig_type=std_logic lab=cp1_vdd}
N 100 140 70 140 {lab=cp2_vss}
C {lab_pin.sym} 70 140 0 0 {name=l7 sig_type=std_logic lab=cp2_vss}
N 100 160 70 160 {lab=cp2_vdd}
C {lab_pin.sym} 70 160 0 0 {name=l8 sig_type=std_logic lab=cp2_vdd}
N 100 180 70 180 {lab=cp3_vss}
C {lab_pin.sym} 70 180 0 0 {name=l9 sig_type=std_logic lab=cp3_vss}
N 100 200 70 200 {lab=cp3_vdd}
C {lab_pin.sym} 70 200 0 0 {name=l10 sig_type=std_logic lab=cp3_vdd}
N 100 220 70 220 {lab=cp4_vss}
C {lab_pin.sym} 70 220 0 0 {name=l11 sig_type=std_logic lab=cp4_vss}
N 100 240 70 240 {lab=cp4_vdd}
C {lab_pin.sym} 70 240 0 0 {name=l12 sig_type=std_logic lab=cp4_vdd}
N 100 260 70 260 {lab=cp5_vss}
C {lab_pin.sym} 70 260 0 0 {name=l13 sig_type=std_logic lab=cp5_vss}
N 100 280 70 280 {lab=cp5_vdd}
C {lab_pin.sym} 70 280 0 0 {name=l14 sig_type=std_logic lab=cp5_vdd}
N 100 300 70 300 {lab=cp6_vss}
C {lab_pin.sym} 70 300 0 0 {name=l15 sig_type=std_logic lab=cp6_vss}
N 100 320 70 320 {lab=cp6_vdd}
C {lab_pin.sym} 70 320 0 0 {name=l16 sig_type=std_logic lab=cp6_vdd}
N 100 340 70 340 {lab=cp7_vss}
C {lab_pin.sym} 70 340 0 0 {name=l17 sig_type=std_logic lab=cp7_vss}
N 100 360 70 360 {lab=cn1_vss}
C {lab_pin.sym} 70 360 0 0 {name=l18 sig_type=std_logic lab=cn1_vss}
N 100 380 70 380 {lab=cn1_vdd}
C {lab_pin.sym} 70 380 0 0 {name=l19 sig_type=std_logic lab=cn1_vdd}
N 100 400 70 400 {lab=cn2_vss}
C {lab_pin.sym} 70 400 0 0 {name=l20 sig_type=std_logic lab=cn2_vss}
N 100 420 70 420 {lab=cn2_vdd}
C {lab_pin.sym} 70 420 0 0 {name=l21 sig_type=std_logic lab=cn2_vdd}
N 100 440 70 440 {lab=cn3_vss}
C {lab_pin.sym} 70 440 0 0 {name=l22 sig_type=std_logic lab=cn3_vss}
N 100 460 70 460 {lab=cn3_vdd}
C {lab_pin.sym} 70 460 0 0 {name=l23 sig_type=std_logic lab=cn3_vdd}
N 100 480 70 480 {lab=cn4_vss}
C {lab_pin.sym} 70 480 0 0 {name=l24 sig_type=std_logic lab=cn4_vss}
N 100 500 70 500 {lab=cn4_vdd}
C {lab_pin.sym} 70 500 0 0 {name=l25 sig_type=std_logic lab=cn4_vdd}
N 100 520 70 520 {lab=cn5_vss}
C {lab_pin.sym} 70 520 0 0 {name=l26 sig_type=std_logic lab=cn5_vss}
N 100 540 70 540 {lab=cn5_vdd}
C {lab_pin.sym} 70 540 0 0 {name=l27 sig_type=std_logic lab=cn5_vdd}
N 100 560 70 560 {lab=cn6_vss}
C {lab_pin.sym} 70 560 0 0 {name=l28 sig_type=std_logic lab=cn6_vss}
N 100 580 70 580 {lab=cn6_vdd}
C {lab_pin.sym} 70 580 0 0 {name=l29 sig_type=std_logic lab=cn6_vdd}
N 100 600 70 600 {lab=cn7_vss}
C {lab_pin.sym} 70 600 0 0 {name=l30 sig_type=std_logic lab=cn7_vss}
C {sar8_cdac.sym} 200 310 0 0 {name=XDAC}
N 460 20 430 20 {lab=vdd}
C {lab_pin.sym} 430 20 0 0 {name=l31 sig_type=std_logic lab=vdd}
N 460 40 430 40 {lab=vss}
C {lab_pin.sym} 430 40 0 0 {name=l32 sig_type=std_logic lab=vss}
N 460 60 430 60 {lab=clk}
C {lab_pin.sym} 430 60 0 0 {name=l33 sig_type=std_logic lab=clk}
N 460 80 430 80 {lab=pd}
C {lab_pin.sym} 430 80 0 0 {name=l34 sig_type=std_logic lab=pd}
N 460 100 430 100 {lab=vinp}
C {lab_pin.sym} 430 100 0 0 {name=l35 sig_type=std_logic lab=vinp}
N 460 120 430 120 {lab=vinn}
C {lab_pin.sym} 430 120 0 0 {name=l36 sig_type=std_logic lab=vinn}
N 660 20 690 20 {lab=topp}
C {lab_pin.sym} 690 20 0 1 {name=l37 sig_type=std_logic lab=topp}
N 660 40 690 40 {lab=topn}
C {lab_pin.sym} 690 40 0 1 {name=l38 sig_type=std_logic lab=topn}
C {sar8_sample.sym} 560 70 0 0 {name=XSAMPLE}
N 860 20 830 20 {lab=vdd}
C {lab_pin.sym} 830 20 0 0 {name=l39 sig_type=std_logic lab=vdd}
N 860 40 830 40 {lab=vss}
C {lab_pin.sym} 830 40 0 0 {name=l40 sig_type=std_logic lab=vss}
N 860 60 830 60 {lab=ck}
C {lab_pin.sym} 830 60 0 0 {name=l41 sig_type=std_logic lab=ck}
N 860 80 830 80 {lab=topp}
C {lab_pin.sym} 830 80 0 0 {name=l42 sig_type=std_logic lab=topp}
N 860 100 830 100 {lab=topn}
C {lab_pin.sym} 830 100 0 0 {name=l43 sig_type=std_logic lab=topn}
N 1060 20 1090 20 {lab=outp}
C {lab_pin.sym} 1090 20 0 1 {name=l44 sig_type=std_logic lab=outp}
N 1060 40 1090 40 {lab=outn}
C {lab_pin.sym} 1090 40 0 1 {name=l45 sig_type=std_logic lab=outn}
C {sar8_comparator.sym} 960 60 0 0 {name=XCOMPARATOR}
