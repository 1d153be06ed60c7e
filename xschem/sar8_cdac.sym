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
L 4 -80 -310 80 -310 {}
L 4 80 -310 80 310 {}
L 4 80 310 -80 310 {}
L 4 -80 310 -80 -310 {}
L 4 -80 -290 -100 -290 {}
B 5 -102.5 -292.5 -97.5 -287.5 {name=vdd dir=inout}
T {vdd} -75 -296 0 0 0.2 0.2 {}
L 4 -80 -270 -100 -270 {}
B 5 -102.5 -272.5 -97.5 -267.5 {name=vss dir=inout}
T {vss} -75 -276 0 0 0.2 0.2 {}
L 4 -80 -250 -100 -250 {}
B 5 -102.5 -252.5 -97.5 -247.5 {name=topp dir=inout}
T {topp} -75 -256 0 0 0.2 0.2 {}
L 4 -80 -230 -100 -230 {}
B 5 -102.5 -232.5 -97.5 -227.5 {name=topn dir=inout}
T {topn} -75 -236 0 0 0.2 0.2 {}
L 4 -80 -210 -100 -210 {}
B 5 -102.5 -212.5 -97.5 -207.5 {name=cp1_vss dir=in}
T {cp1_vss} -75 -216 0 0 0.2 0.2 {}
L 4 -80 -190 -100 -190 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=cp1_vdd dir=in}
T {cp1_vdd} -75 -196 0 0 0.2 0.2 {}
L 4 -80 -170 -100 -170 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=cp2_vss dir=in}
T {cp2_vss} -75 -176 0 0 0.2 0.2 {}
L 4 -80 -150 -100 -150 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=cp2_vdd dir=in}
T {cp2_vdd} -75 -156 0 0 0.2 0.2 {}
L 4 -80 -130 -100 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=cp3_vss dir=in}
T {cp3_vss} -75 -136 0 0 0.2 0.2 {}
L 4 -80 -110 -100 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=cp3_vdd dir=in}
T {cp3_vdd} -75 -116 0 0 0.2 0.2 {}
L 4 -80 -90 -100 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=cp4_vss dir=in}
T {cp4_vss} -75 -96 0 0 0.2 0.2 {}
L 4 -80 -70 -100 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=cp4_vdd dir=in}
T {cp4_vdd} -75 -76 0 0 0.2 0.2 {}
L 4 -80 -50 -100 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=cp5_vss dir=in}
T {cp5_vss} -75 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=cp5_vdd dir=in}
T {cp5_vdd} -75 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=cp6_vss dir=in}
T {cp6_vss} -75 -16 0 0 0.2 0.2 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=cp6_vdd dir=in}
T {cp6_vdd} -75 4 0 0 0.2 0.2 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=cp7_vss dir=in}
T {cp7_vss} -75 24 0 0 0.2 0.2 {}
L 4 -80 50 -100 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=cn1_vss dir=in}
T {cn1_vss} -75 44 0 0 0.2 0.2 {}
L 4 -80 70 -100 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=cn1_vdd dir=in}
T {cn1_vdd} -75 64 0 0 0.2 0.2 {}
L 4 -80 90 -100 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=cn2_vss dir=in}
T {cn2_vss} -75 84 0 0 0.2 0.2 {}
L 4 -80 110 -100 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=cn2_vdd dir=in}
T {cn2_vdd} -75 104 0 0 0.2 0.2 {}
L 4 -80 130 -100 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=cn3_vss dir=in}
T {cn3_vss} -75 124 0 0 0.2 0.2 {}
L 4 -80 150 -100 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=cn3_vdd dir=in}
T {cn3_vdd} -75 144 0 0 0.2 0.2 {}
L 4 -80 170 -100 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=cn4_vss dir=in}
T {cn4_vss} -75 164 0 0 0.2 0.2 {}
L 4 -80 190 -100 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=cn4_vdd dir=in}
T {cn4_vdd} -75 184 0 0 0.2 0.2 {}
L 4 -80 210 -100 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=cn5_vss dir=in}
T {cn5_vss} -75 204 0 0 0.2 0.2 {}
L 4 -80 230 -100 230 {}
B 5 -102.5 227.5 -97.5 232.5 {name=cn5_vdd dir=in}
T {cn5_vdd} -75 224 0 0 0.2 0.2 {}
L 4 -80 250 -100 250 {}
B 5 -102.5 247.5 -97.5 252.5 {name=cn6_vss dir=in}
T {cn6_vss} -75 244 0 0 0.2 0.2 {}
L 4 -80 270 -100 270 {}
B 5 -102.5 267.5 -97.5 272.5 {name=cn6_vdd dir=in}
T {cn6_vdd} -75 264 0 0 0.2 0.2 {}
L 4 -80 290 -100 290 {}
B 5 -102.5 287.5 -97.5 292.5 {name=cn7_vss dir=in}
T {cn7_vss} -75 284 0 0 0.2 0.2 {}
T {@symname} -80 -350 0 0 0.3 0.3 {}
T {@name} -80 -330 0 0 0.2 0.2 {}
