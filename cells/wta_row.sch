v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -340 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -320 -180 0 0 {name=p3 lab=g}
C {opin.sym} -340 -140 0 0 {name=p4 lab=out}
C {iopin.sym} -340 -100 0 0 {name=p5 lab=vc}
C {ipin.sym} -320 -60 0 0 {name=p6 lab=vb}
C {ipin.sym} -320 -20 0 0 {name=p7 lab=preset_b}
C {ipin.sym} -320 20 0 0 {name=p8 lab=l0}
C {ipin.sym} -320 60 0 0 {name=p9 lab=l1}
C {ipin.sym} -320 100 0 0 {name=p10 lab=l2}
C {ipin.sym} -320 140 0 0 {name=p11 lab=l3}
C {ipin.sym} -320 180 0 0 {name=p12 lab=l4}
C {ipin.sym} -320 220 0 0 {name=p13 lab=l5}
C {ipin.sym} -320 260 0 0 {name=p14 lab=l6}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Min W=14 L=1 nf=2 model=nfet_01v8 spiceprefix=X}
T {14 um2 for about 1 mV of VT sigma. Regular
VT keeps V_L low. W/L = 14 leaves vc at 0.24
V with 1.0 V in at ss, -40 C.} 150 -20 0 0 0.3 0.3 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=g}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=out}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vc}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Mt[11:0] W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l5 lab=vb}
C {lab_pin.sym} 20 220 0 1 {name=l6 lab=vt}
C {lab_pin.sym} 20 280 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=vss}
T {Twelve mirror units of 2.5 uA, 30 uA a row.
Short and in moderate inversion, so the channel
charge that moves when the switch closes is
small against the decoupling on vb.} 150 230 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=Msw W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 250 0 0 {name=l9 lab=preset_b}
C {lab_pin.sym} 520 220 0 1 {name=l10 lab=vc}
C {lab_pin.sym} 520 280 0 1 {name=l11 lab=vt}
C {lab_pin.sym} 520 250 0 1 {name=l12 lab=vss}
T {Tail switch, open during preset. It sits on the
drains so vb and the sources never move. 15 to
20 mV of drop with 1.0 V inputs.} 650 230 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=Mpre W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
T {Holds out within 30 mV of vdd against the trim
sinks only, since the tail is off during preset.
Small drain on out and a slow rise at preset for
the hold loop.} 150 -270 0 0 0.3 0.3 {}
C {lab_pin.sym} -20 -250 0 0 {name=l33 lab=preset_b}
C {lab_pin.sym} 20 -220 0 1 {name=l34 lab=out}
C {lab_pin.sym} 20 -280 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 -250 0 1 {name=l36 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -250 0 0 {name=Ml0 W=7.5 L=0.4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -250 0 0 {name=l37 lab=l0}
C {lab_pin.sym} 520 -220 0 1 {name=l38 lab=out}
C {lab_pin.sym} 520 -280 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 520 -250 0 1 {name=l40 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -250 0 0 {name=Ml1 W=7.5 L=0.4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 730 -250 0 0 {name=l41 lab=l1}
C {lab_pin.sym} 770 -220 0 1 {name=l42 lab=out}
C {lab_pin.sym} 770 -280 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 770 -250 0 1 {name=l44 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -250 0 0 {name=Ml2 W=7.5 L=0.4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -250 0 0 {name=l45 lab=l2}
C {lab_pin.sym} 1020 -220 0 1 {name=l46 lab=out}
C {lab_pin.sym} 1020 -280 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 -250 0 1 {name=l48 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -250 0 0 {name=Ml3 W=7.5 L=0.4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1230 -250 0 0 {name=l49 lab=l3}
C {lab_pin.sym} 1270 -220 0 1 {name=l50 lab=out}
C {lab_pin.sym} 1270 -280 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1270 -250 0 1 {name=l52 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -250 0 0 {name=Ml4 W=7.5 L=0.4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -250 0 0 {name=l53 lab=l4}
C {lab_pin.sym} 1520 -220 0 1 {name=l54 lab=out}
C {lab_pin.sym} 1520 -280 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 -250 0 1 {name=l56 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -250 0 0 {name=Ml5 W=7.5 L=0.4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1730 -250 0 0 {name=l57 lab=l5}
C {lab_pin.sym} 1770 -220 0 1 {name=l58 lab=out}
C {lab_pin.sym} 1770 -280 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1770 -250 0 1 {name=l60 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -250 0 0 {name=Ml6 W=7.5 L=0.4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -250 0 0 {name=l61 lab=l6}
C {lab_pin.sym} 2020 -220 0 1 {name=l62 lab=out}
C {lab_pin.sym} 2020 -280 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2020 -250 0 1 {name=l64 lab=vdd}
T {Low VT keeps v* near 1.0 V at ss, -40 C, 1.62 V. W/L = 18.75 holds the two-spot
trough up, where one load carries half the tail. 3 um2 trades load mismatch
against gate load on the other rows' outputs. One finger, because the kit's
models bin by finger width, and fingers under 7 um regenerate slower at ff, 85 C.} 480 -180 0 0 0.3 0.3 {}
