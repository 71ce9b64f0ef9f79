v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vb dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vbdac dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vc dir=inout}
T {@symname} -80 -64 0 0 0.3 0.3 {}
T {@name} 40 -64 0 0 0.25 0.25 {}
T {vdd} 4 -36 0 0 0.2 0.2 {}
T {vss} 4 24 0 0 0.2 0.2 {}
T {vb} -75 -6 0 0 0.2 0.2 {}
T {vbdac} 75 -6 0 1 0.2 0.2 {}
T {vc} 75 14 0 1 0.2 0.2 {}
