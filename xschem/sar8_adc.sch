v {xschem version=3.4.7 file_version=1.2
* written by hearthlay/xschem.py, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {written by hearthlay/xschem.py, do not edit} -200 -120 0 0 0.4 0.4 {}
T {sar8_adc} -200 -80 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vinp sim_pinnumber=3}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vinn sim_pinnumber=4}
C {ipin.sym} -200 120 0 0 {name=p5 lab=clk sim_pinnumber=5}
C {ipin.sym} -200 150 0 0 {name=p6 lab=pd sim_pinnumber=6}
C {opin.sym} -160 180 0 0 {name=p7 lab=d7 sim_pinnumber=7}
C {opin.sym} -160 210 0 0 {name=p8 lab=d6 sim_pinnumber=8}
C {opin.sym} -160 240 0 0 {name=p9 lab=d5 sim_pinnumber=9}
C {opin.sym} -160 270 0 0 {name=p10 lab=d4 sim_pinnumber=10}
C {opin.sym} -160 300 0 0 {name=p11 lab=d3 sim_pinnumber=11}
C {opin.sym} -160 330 0 0 {name=p12 lab=d2 sim_pinnumber=12}
C {opin.sym} -160 360 0 0 {name=p13 lab=d1 sim_pinnumber=13}
C {opin.sym} -160 390 0 0 {name=p14 lab=d0 sim_pinnumber=14}
C {opin.sym} -160 420 0 0 {name=p15 lab=done sim_pinnumber=15}
N 100 20 70 20 {lab=vdd}
C {lab_pin.sym} 70 20 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 100 40 70 40 {lab=vss}
C {lab_pin.sym} 70 40 0 0 {name=l2 sig_type=std_logic lab=vss}
N 100 60 70 60 {lab=vinp}
C {lab_pin.sym} 70 60 0 0 {name=l3 sig_type=std_logic lab=vinp}
N 100 80 70 80 {lab=vinn}
C {lab_pin.sym} 70 80 0 0 {name=l4 sig_type=std_logic lab=vinn}
N 100 100 70 100 {lab=clk}
C {lab_pin.sym} 70 100 0 0 {name=l5 sig_type=std_logic lab=clk}
N 100 120 70 120 {lab=pd}
C {lab_pin.sym} 70 120 0 0 {name=l6 sig_type=std_logic lab=pd}
N 100 140 70 140 {lab=ck}
C {lab_pin.sym} 70 140 0 0 {name=l7 sig_type=std_logic lab=ck}
N 100 160 70 160 {lab=cp1_vss}
C {lab_pin.sym} 70 160 0 0 {name=l8 sig_type=std_logic lab=cp1_vss}
N 100 180 70 180 {lab=cp1_vdd}
C {lab_pin.sym} 70 180 0 0 {name=l9 sig_type=std_logic lab=cp1_vdd}
N 100 200 70 200 {lab=cp2_vss}
C {lab_pin.sym} 70 200 0 0 {name=l10 sig_type=std_logic lab=cp2_vss}
N 100 220 70 220 {lab=cp2_vdd}
C {lab_pin.sym} 70 220 0 0 {name=l11 sig_type=std_logic lab=cp2_vdd}
N 100 240 70 240 {lab=cp3_vss}
C {lab_pin.sym} 70 240 0 0 {name=l12 sig_type=std_logic lab=cp3_vss}
N 100 260 70 260 {lab=cp3_vdd}
C {lab_pin.sym} 70 260 0 0 {name=l13 sig_type=std_logic lab=cp3_vdd}
N 100 280 70 280 {lab=cp4_vss}
C {lab_pin.sym} 70 280 0 0 {name=l14 sig_type=std_logic lab=cp4_vss}
N 100 300 70 300 {lab=cp4_vdd}
C {lab_pin.sym} 70 300 0 0 {name=l15 sig_type=std_logic lab=cp4_vdd}
N 100 320 70 320 {lab=cp5_vss}
C {lab_pin.sym} 70 320 0 0 {name=l16 sig_type=std_logic lab=cp5_vss}
N 100 340 70 340 {lab=cp5_vdd}
C {lab_pin.sym} 70 340 0 0 {name=l17 sig_type=std_logic lab=cp5_vdd}
N 100 360 70 360 {lab=cp6_vss}
C {lab_pin.sym} 70 360 0 0 {name=l18 sig_type=std_logic lab=cp6_vss}
N 100 380 70 380 {lab=cp6_vdd}
C {lab_pin.sym} 70 380 0 0 {name=l19 sig_type=std_logic lab=cp6_vdd}
N 100 400 70 400 {lab=cp7_vss}
C {lab_pin.sym} 70 400 0 0 {name=l20 sig_type=std_logic lab=cp7_vss}
N 100 420 70 420 {lab=cn1_vss}
C {lab_pin.sym} 70 420 0 0 {name=l21 sig_type=std_logic lab=cn1_vss}
N 100 440 70 440 {lab=cn1_vdd}
C {lab_pin.sym} 70 440 0 0 {name=l22 sig_type=std_logic lab=cn1_vdd}
N 100 460 70 460 {lab=cn2_vss}
C {lab_pin.sym} 70 460 0 0 {name=l23 sig_type=std_logic lab=cn2_vss}
N 100 480 70 480 {lab=cn2_vdd}
C {lab_pin.sym} 70 480 0 0 {name=l24 sig_type=std_logic lab=cn2_vdd}
N 100 500 70 500 {lab=cn3_vss}
C {lab_pin.sym} 70 500 0 0 {name=l25 sig_type=std_logic lab=cn3_vss}
N 100 520 70 520 {lab=cn3_vdd}
C {lab_pin.sym} 70 520 0 0 {name=l26 sig_type=std_logic lab=cn3_vdd}
N 100 540 70 540 {lab=cn4_vss}
C {lab_pin.sym} 70 540 0 0 {name=l27 sig_type=std_logic lab=cn4_vss}
N 100 560 70 560 {lab=cn4_vdd}
C {lab_pin.sym} 70 560 0 0 {name=l28 sig_type=std_logic lab=cn4_vdd}
N 100 580 70 580 {lab=cn5_vss}
C {lab_pin.sym} 70 580 0 0 {name=l29 sig_type=std_logic lab=cn5_vss}
N 100 600 70 600 {lab=cn5_vdd}
C {lab_pin.sym} 70 600 0 0 {name=l30 sig_type=std_logic lab=cn5_vdd}
N 100 620 70 620 {lab=cn6_vss}
C {lab_pin.sym} 70 620 0 0 {name=l31 sig_type=std_logic lab=cn6_vss}
N 100 640 70 640 {lab=cn6_vdd}
C {lab_pin.sym} 70 640 0 0 {name=l32 sig_type=std_logic lab=cn6_vdd}
N 100 660 70 660 {lab=cn7_vss}
C {lab_pin.sym} 70 660 0 0 {name=l33 sig_type=std_logic lab=cn7_vss}
N 300 20 330 20 {lab=outp}
C {lab_pin.sym} 330 20 0 1 {name=l34 sig_type=std_logic lab=outp}
N 300 40 330 40 {lab=outn}
C {lab_pin.sym} 330 40 0 1 {name=l35 sig_type=std_logic lab=outn}
C {sar8_core.sym} 200 340 0 0 {name=XCORE}
N 500 20 470 20 {lab=vdd}
C {lab_pin.sym} 470 20 0 0 {name=l36 sig_type=std_logic lab=vdd}
N 500 40 470 40 {lab=vss}
C {lab_pin.sym} 470 40 0 0 {name=l37 sig_type=std_logic lab=vss}
N 500 60 470 60 {lab=clk}
C {lab_pin.sym} 470 60 0 0 {name=l38 sig_type=std_logic lab=clk}
N 500 80 470 80 {lab=pd}
C {lab_pin.sym} 470 80 0 0 {name=l39 sig_type=std_logic lab=pd}
N 500 100 470 100 {lab=outp}
C {lab_pin.sym} 470 100 0 0 {name=l40 sig_type=std_logic lab=outp}
N 500 120 470 120 {lab=outn}
C {lab_pin.sym} 470 120 0 0 {name=l41 sig_type=std_logic lab=outn}
N 700 20 730 20 {lab=ck}
C {lab_pin.sym} 730 20 0 1 {name=l42 sig_type=std_logic lab=ck}
N 700 40 730 40 {lab=cp1_vss}
C {lab_pin.sym} 730 40 0 1 {name=l43 sig_type=std_logic lab=cp1_vss}
N 700 60 730 60 {lab=cp1_vdd}
C {lab_pin.sym} 730 60 0 1 {name=l44 sig_type=std_logic lab=cp1_vdd}
N 700 80 730 80 {lab=cp2_vss}
C {lab_pin.sym} 730 80 0 1 {name=l45 sig_type=std_logic lab=cp2_vss}
N 700 100 730 100 {lab=cp2_vdd}
C {lab_pin.sym} 730 100 0 1 {name=l46 sig_type=std_logic lab=cp2_vdd}
N 700 120 730 120 {lab=cp3_vss}
C {lab_pin.sym} 730 120 0 1 {name=l47 sig_type=std_logic lab=cp3_vss}
N 700 140 730 140 {lab=cp3_vdd}
C {lab_pin.sym} 730 140 0 1 {name=l48 sig_type=std_logic lab=cp3_vdd}
N 700 160 730 160 {lab=cp4_vss}
C {lab_pin.sym} 730 160 0 1 {name=l49 sig_type=std_logic lab=cp4_vss}
N 700 180 730 180 {lab=cp4_vdd}
C {lab_pin.sym} 730 180 0 1 {name=l50 sig_type=std_logic lab=cp4_vdd}
N 700 200 730 200 {lab=cp5_vss}
C {lab_pin.sym} 730 200 0 1 {name=l51 sig_type=std_logic lab=cp5_vss}
N 700 220 730 220 {lab=cp5_vdd}
C {lab_pin.sym} 730 220 0 1 {name=l52 sig_type=std_logic lab=cp5_vdd}
N 700 240 730 240 {lab=cp6_vss}
C {lab_pin.sym} 730 240 0 1 {name=l53 sig_type=std_logic lab=cp6_vss}
N 700 260 730 260 {lab=cp6_vdd}
C {lab_pin.sym} 730 260 0 1 {name=l54 sig_type=std_logic lab=cp6_vdd}
N 700 280 730 280 {lab=cp7_vss}
C {lab_pin.sym} 730 280 0 1 {name=l55 sig_type=std_logic lab=cp7_vss}
N 700 300 730 300 {lab=cn1_vss}
C {lab_pin.sym} 730 300 0 1 {name=l56 sig_type=std_logic lab=cn1_vss}
N 700 320 730 320 {lab=cn1_vdd}
C {lab_pin.sym} 730 320 0 1 {name=l57 sig_type=std_logic lab=cn1_vdd}
N 700 340 730 340 {lab=cn2_vss}
C {lab_pin.sym} 730 340 0 1 {name=l58 sig_type=std_logic lab=cn2_vss}
N 700 360 730 360 {lab=cn2_vdd}
C {lab_pin.sym} 730 360 0 1 {name=l59 sig_type=std_logic lab=cn2_vdd}
N 700 380 730 380 {lab=cn3_vss}
C {lab_pin.sym} 730 380 0 1 {name=l60 sig_type=std_logic lab=cn3_vss}
N 700 400 730 400 {lab=cn3_vdd}
C {lab_pin.sym} 730 400 0 1 {name=l61 sig_type=std_logic lab=cn3_vdd}
N 700 420 730 420 {lab=cn4_vss}
C {lab_pin.sym} 730 420 0 1 {name=l62 sig_type=std_logic lab=cn4_vss}
N 700 440 730 440 {lab=cn4_vdd}
C {lab_pin.sym} 730 440 0 1 {name=l63 sig_type=std_logic lab=cn4_vdd}
N 700 460 730 460 {lab=cn5_vss}
C {lab_pin.sym} 730 460 0 1 {name=l64 sig_type=std_logic lab=cn5_vss}
N 700 480 730 480 {lab=cn5_vdd}
C {lab_pin.sym} 730 480 0 1 {name=l65 sig_type=std_logic lab=cn5_vdd}
N 700 500 730 500 {lab=cn6_vss}
C {lab_pin.sym} 730 500 0 1 {name=l66 sig_type=std_logic lab=cn6_vss}
N 700 520 730 520 {lab=cn6_vdd}
C {lab_pin.sym} 730 520 0 1 {name=l67 sig_type=std_logic lab=cn6_vdd}
N 700 540 730 540 {lab=cn7_vss}
C {lab_pin.sym} 730 540 0 1 {name=l68 sig_type=std_logic lab=cn7_vss}
N 700 560 730 560 {lab=d7}
C {lab_pin.sym} 730 560 0 1 {name=l69 sig_type=std_logic lab=d7}
N 700 580 730 580 {lab=d6}
C {lab_pin.sym} 730 580 0 1 {name=l70 sig_type=std_logic lab=d6}
N 700 600 730 600 {lab=d5}
C {lab_pin.sym} 730 600 0 1 {name=l71 sig_type=std_logic lab=d5}
N 700 620 730 620 {lab=d4}
C {lab_pin.sym} 730 620 0 1 {name=l72 sig_type=std_logic lab=d4}
N 700 640 730 640 {lab=d3}
C {lab_pin.sym} 730 640 0 1 {name=l73 sig_type=std_logic lab=d3}
N 700 660 730 660 {lab=d2}
C {lab_pin.sym} 730 660 0 1 {name=l74 sig_type=std_logic lab=d2}
N 700 680 730 680 {lab=d1}
C {lab_pin.sym} 730 680 0 1 {name=l75 sig_type=std_logic lab=d1}
N 700 700 730 700 {lab=d0}
C {lab_pin.sym} 730 700 0 1 {name=l76 sig_type=std_logic lab=d0}
N 700 720 730 720 {lab=done}
C {lab_pin.sym} 730 720 0 1 {name=l77 sig_type=std_logic lab=done}
C {sar8_logic.sym} 600 370 0 0 {name=XLOGIC}
