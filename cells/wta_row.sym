v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -100 -80 -80 -80 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=g dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=out dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=vc dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vb dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=preset_b dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=l0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=l1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=l2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=l3 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=l4 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=l5 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=l6 dir=in}
T {@symname} -80 -144 0 0 0.3 0.3 {}
T {@name} 40 -144 0 0 0.25 0.25 {}
T {vdd} 4 -116 0 0 0.2 0.2 {}
T {vss} 4 104 0 0 0.2 0.2 {}
T {g} -75 -86 0 0 0.2 0.2 {}
T {out} 75 -86 0 1 0.2 0.2 {}
T {vc} 75 -66 0 1 0.2 0.2 {}
T {vb} -75 -66 0 0 0.2 0.2 {}
T {preset_b} -75 -46 0 0 0.2 0.2 {}
T {l0} -75 -26 0 0 0.2 0.2 {}
T {l1} -75 -6 0 0 0.2 0.2 {}
T {l2} -75 14 0 0 0.2 0.2 {}
T {l3} -75 34 0 0 0.2 0.2 {}
T {l4} -75 54 0 0 0.2 0.2 {}
T {l5} -75 74 0 0 0.2 0.2 {}
T {l6} -75 94 0 0 0.2 0.2 {}
