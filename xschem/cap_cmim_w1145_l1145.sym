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
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=top dir=inout}
T {top} -75 -16 0 0 0.2 0.2 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=bottom dir=inout}
T {bottom} -75 4 0 0 0.2 0.2 {}
T {@symname} -80 -70 0 0 0.3 0.3 {}
T {@name} -80 -50 0 0 0.2 0.2 {}
