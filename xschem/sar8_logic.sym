v {xschem version=3.4.7 file_version=1.2
* written by python3 -m sar8.logic, do not edit
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -370 80 -370 {}
L 4 80 -370 80 370 {}
L 4 80 370 -80 370 {}
L 4 -80 370 -80 -370 {}
L 4 -80 -350 -100 -350 {}
B 5 -102.5 -352.5 -97.5 -347.5 {name=vdd dir=inout}
T {vdd} -75 -356 0 0 0.2 0.2 {}
L 4 -80 -330 -100 -330 {}
B 5 -102.5 -332.5 -97.5 -327.5 {name=vss dir=inout}
T {vss} -75 -336 0 0 0.2 0.2 {}
L 4 -80 -310 -100 -310 {}
B 5 -102.5 -312.5 -97.5 -307.5 {name=clk dir=in}
T {clk} -75 -316 0 0 0.2 0.2 {}
L 4 -80 -290 -100 -290 {}
B 5 -102.5 -292.5 -97.5 -287.5 {name=pd dir=in}
T {pd} -75 -296 0 0 0.2 0.2 {}
L 4 -80 -270 -100 -270 {}
B 5 -102.5 -272.5 -97.5 -267.5 {name=outp dir=in}
T {outp} -75 -276 0 0 0.2 0.2 {}
L 4 -80 -250 -100 -250 {}
B 5 -102.5 -252.5 -97.5 -247.5 {name=outn dir=in}
T {outn} -75 -256 0 0 0.2 0.2 {}
L 4 80 -350 100 -350 {}
B 5 97.5 -352.5 102.5 -347.5 {name=ck dir=out}
T {ck} 75 -356 0 1 0.2 0.2 {}
L 4 80 -330 100 -330 {}
B 5 97.5 -332.5 102.5 -327.5 {name=cp1_vss dir=out}
T {cp1_vss} 75 -336 0 1 0.2 0.2 {}
L 4 80 -310 100 -310 {}
B 5 97.5 -312.5 102.5 -307.5 {name=cp1_vdd dir=out}
T {cp1_vdd} 75 -316 0 1 0.2 0.2 {}
L 4 80 -290 100 -290 {}
B 5 97.5 -292.5 102.5 -287.5 {name=cp2_vss dir=out}
T {cp2_vss} 75 -296 0 1 0.2 0.2 {}
L 4 80 -270 100 -270 {}
B 5 97.5 -272.5 102.5 -267.5 {name=cp2_vdd dir=out}
T {cp2_vdd} 75 -276 0 1 0.2 0.2 {}
L 4 80 -250 100 -250 {}
B 5 97.5 -252.5 102.5 -247.5 {name=cp3_vss dir=out}
T {cp3_vss} 75 -256 0 1 0.2 0.2 {}
L 4 80 -230 100 -230 {}
B 5 97.5 -232.5 102.5 -227.5 {name=cp3_vdd dir=out}
T {cp3_vdd} 75 -236 0 1 0.2 0.2 {}
L 4 80 -210 100 -210 {}
B 5 97.5 -212.5 102.5 -207.5 {name=cp4_vss dir=out}
T {cp4_vss} 75 -216 0 1 0.2 0.2 {}
L 4 80 -190 100 -190 {}
B 5 97.5 -192.5 102.5 -187.5 {name=cp4_vdd dir=out}
T {cp4_vdd} 75 -196 0 1 0.2 0.2 {}
L 4 80 -170 100 -170 {}
B 5 97.5 -172.5 102.5 -167.5 {name=cp5_vss dir=out}
T {cp5_vss} 75 -176 0 1 0.2 0.2 {}
L 4 80 -150 100 -150 {}
B 5 97.5 -152.5 102.5 -147.5 {name=cp5_vdd dir=out}
T {cp5_vdd} 75 -156 0 1 0.2 0.2 {}
L 4 80 -130 100 -130 {}
B 5 97.5 -132.5 102.5 -127.5 {name=cp6_vss dir=out}
T {cp6_vss} 75 -136 0 1 0.2 0.2 {}
L 4 80 -110 100 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=cp6_vdd dir=out}
T {cp6_vdd} 75 -116 0 1 0.2 0.2 {}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=cp7_vss dir=out}
T {cp7_vss} 75 -96 0 1 0.2 0.2 {}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=cn1_vss dir=out}
T {cn1_vss} 75 -76 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=cn1_vdd dir=out}
T {cn1_vdd} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=cn2_vss dir=out}
T {cn2_vss} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=cn2_vdd dir=out}
T {cn2_vdd} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=cn3_vss dir=out}
T {cn3_vss} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=cn3_vdd dir=out}
T {cn3_vdd} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=cn4_vss dir=out}
T {cn4_vss} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=cn4_vdd dir=out}
T {cn4_vdd} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=cn5_vss dir=out}
T {cn5_vss} 75 84 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=cn5_vdd dir=out}
T {cn5_vdd} 75 104 0 1 0.2 0.2 {}
L 4 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=cn6_vss dir=out}
T {cn6_vss} 75 124 0 1 0.2 0.2 {}
L 4 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=cn6_vdd dir=out}
T {cn6_vdd} 75 144 0 1 0.2 0.2 {}
L 4 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=cn7_vss dir=out}
T {cn7_vss} 75 164 0 1 0.2 0.2 {}
L 4 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=d7 dir=out}
T {d7} 75 184 0 1 0.2 0.2 {}
L 4 80 210 100 210 {}
B 5 97.5 207.5 102.5 212.5 {name=d6 dir=out}
T {d6} 75 204 0 1 0.2 0.2 {}
L 4 80 230 100 230 {}
B 5 97.5 227.5 102.5 232.5 {name=d5 dir=out}
T {d5} 75 224 0 1 0.2 0.2 {}
L 4 80 250 100 250 {}
B 5 97.5 247.5 102.5 252.5 {name=d4 dir=out}
T {d4} 75 244 0 1 0.2 0.2 {}
L 4 80 270 100 270 {}
B 5 97.5 267.5 102.5 272.5 {name=d3 dir=out}
T {d3} 75 264 0 1 0.2 0.2 {}
L 4 80 290 100 290 {}
B 5 97.5 287.5 102.5 292.5 {name=d2 dir=out}
T {d2} 75 284 0 1 0.2 0.2 {}
L 4 80 310 100 310 {}
B 5 97.5 307.5 102.5 312.5 {name=d1 dir=out}
T {d1} 75 304 0 1 0.2 0.2 {}
L 4 80 330 100 330 {}
B 5 97.5 327.5 102.5 332.5 {name=d0 dir=out}
T {d0} 75 324 0 1 0.2 0.2 {}
L 4 80 350 100 350 {}
B 5 97.5 347.5 102.5 352.5 {name=done dir=out}
T {done} 75 344 0 1 0.2 0.2 {}
T {@symname} -80 -410 0 0 0.3 0.3 {}
T {@name} -80 -390 0 0 0.2 0.2 {}
