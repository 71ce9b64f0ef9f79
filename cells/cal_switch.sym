v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pin dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcal dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=cal dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=g dir=out}
T {@symname} -80 -84 0 0 0.3 0.3 {}
T {@name} 40 -84 0 0 0.25 0.25 {}
T {vdd} 4 -56 0 0 0.2 0.2 {}
T {vss} 4 44 0 0 0.2 0.2 {}
T {pin} -75 -26 0 0 0.2 0.2 {}
T {vcal} -75 -6 0 0 0.2 0.2 {}
T {cal} -75 14 0 0 0.2 0.2 {}
T {g} 75 -26 0 1 0.2 0.2 {}
