v {xschem version=3.4.7 file_version=1.2
* written by hearthlay/xschem.py, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -340 80 -340 {}
L 4 80 -340 80 340 {}
L 4 80 340 -80 340 {}
L 4 -80 340 -80 -340 {}
L 4 -80 -320 -100 -320 {}
B 5 -102.5 -322.5 -97.5 -317.5 {name=vdd dir=inout}
T {vdd} -75 -326 0 0 0.2 0.2 {}
L 4 -80 -300 -100 -300 {}
B 5 -102.5 -302.5 -97.5 -297.5 {name=vss dir=inout}
T {vss} -75 -306 0 0 0.2 0.2 {}
L 4 -80 -280 -100 -280 {}
B 5 -102.5 -282.5 -97.5 -277.5 {name=vinp dir=inout}
T {vinp} -75 -286 0 0 0.2 0.2 {}
L 4 -80 -260 -100 -260 {}
B 5 -102.5 -262.5 -97.5 -257.5 {name=vinn dir=inout}
T {vinn} -75 -266 0 0 0.2 0.2 {}
L 4 -80 -240 -100 -240 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=clk dir=in}
T {clk} -75 -246 0 0 0.2 0.2 {}
L 4 -80 -220 -100 -220 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=pd dir=in}
T {pd} -75 -226 0 0 0.2 0.2 {}
L 4 -80 -200 -100 -200 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=ck dir=in}
T {ck} -75 -206 0 0 0.2 0.2 {}
L 4 -80 -180 -100 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=cp1_vss dir=in}
T {cp1_vss} -75 -186 0 0 0.2 0.2 {}
L 4 -80 -160 -100 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=cp1_vdd dir=in}
T {cp1_vdd} -75 -166 0 0 0.2 0.2 {}
L 4 -80 -140 -100 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=cp2_vss dir=in}
T {cp2_vss} -75 -146 0 0 0.2 0.2 {}
L 4 -80 -120 -100 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=cp2_vdd dir=in}
T {cp2_vdd} -75 -126 0 0 0.2 0.2 {}
L 4 -80 -100 -100 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=cp3_vss dir=in}
T {cp3_vss} -75 -106 0 0 0.2 0.2 {}
L 4 -80 -80 -100 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=cp3_vdd dir=in}
T {cp3_vdd} -75 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=cp4_vss dir=in}
T {cp4_vss} -75 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=cp4_vdd dir=in}
T {cp4_vdd} -75 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=cp5_vss dir=in}
T {cp5_vss} -75 -26 0 0 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=cp5_vdd dir=in}
T {cp5_vdd} -75 -6 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=cp6_vss dir=in}
T {cp6_vss} -75 14 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=cp6_vdd dir=in}
T {cp6_vdd} -75 34 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=cp7_vss dir=in}
T {cp7_vss} -75 54 0 0 0.2 0.2 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=cn1_vss dir=in}
T {cn1_vss} -75 74 0 0 0.2 0.2 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=cn1_vdd dir=in}
T {cn1_vdd} -75 94 0 0 0.2 0.2 {}
L 4 -80 120 -100 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=cn2_vss dir=in}
T {cn2_vss} -75 114 0 0 0.2 0.2 {}
L 4 -80 140 -100 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=cn2_vdd dir=in}
T {cn2_vdd} -75 134 0 0 0.2 0.2 {}
L 4 -80 160 -100 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=cn3_vss dir=in}
T {cn3_vss} -75 154 0 0 0.2 0.2 {}
L 4 -80 180 -100 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=cn3_vdd dir=in}
T {cn3_vdd} -75 174 0 0 0.2 0.2 {}
L 4 -80 200 -100 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=cn4_vss dir=in}
T {cn4_vss} -75 194 0 0 0.2 0.2 {}
L 4 -80 220 -100 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=cn4_vdd dir=in}
T {cn4_vdd} -75 214 0 0 0.2 0.2 {}
L 4 -80 240 -100 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=cn5_vss dir=in}
T {cn5_vss} -75 234 0 0 0.2 0.2 {}
L 4 -80 260 -100 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=cn5_vdd dir=in}
T {cn5_vdd} -75 254 0 0 0.2 0.2 {}
L 4 -80 280 -100 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=cn6_vss dir=in}
T {cn6_vss} -75 274 0 0 0.2 0.2 {}
L 4 -80 300 -100 300 {}
B 5 -102.5 297.5 -97.5 302.5 {name=cn6_vdd dir=in}
T {cn6_vdd} -75 294 0 0 0.2 0.2 {}
L 4 -80 320 -100 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=cn7_vss dir=in}
T {cn7_vss} -75 314 0 0 0.2 0.2 {}
L 4 80 -320 100 -320 {}
B 5 97.5 -322.5 102.5 -317.5 {name=outp dir=out}
T {outp} 75 -326 0 1 0.2 0.2 {}
L 4 80 -300 100 -300 {}
B 5 97.5 -302.5 102.5 -297.5 {name=outn dir=out}
T {outn} 75 -306 0 1 0.2 0.2 {}
T {@symname} -80 -380 0 0 0.3 0.3 {}
T {@name} -80 -360 0 0 0.2 0.2 {}
