v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 20 0 0 {name=p3 lab=vb}
C {opin.sym} -300 60 0 0 {name=p4 lab=vbdac}
C {iopin.sym} -300 100 0 0 {name=p5 lab=vc}

C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Md0 W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l1 lab=vb}
C {lab_pin.sym} 20 120 0 1 {name=l2 lab=vb}
C {lab_pin.sym} 20 180 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l4 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 250 150 0 0 {name=Md1 W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 150 0 0 {name=l5 lab=vb}
C {lab_pin.sym} 270 120 0 1 {name=l6 lab=vb}
C {lab_pin.sym} 270 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 270 150 0 1 {name=l8 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=Md2 W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l9 lab=vb}
C {lab_pin.sym} 520 120 0 1 {name=l10 lab=vb}
C {lab_pin.sym} 520 180 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=l12 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 750 150 0 0 {name=Md3 W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 150 0 0 {name=l13 lab=vb}
C {lab_pin.sym} 770 120 0 1 {name=l14 lab=vb}
C {lab_pin.sym} 770 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 770 150 0 1 {name=l16 lab=vss}
T {Diode, four tail units at 2.5 uA each,
12:4 to every row.} -20 230 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 1050 150 0 0 {name=Ms W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {One unit, 2.5 uA into
the PMOS diode.} 1030 230 0 0 0.3 0.3 {}
C {lab_pin.sym} 1030 150 0 0 {name=l17 lab=vb}
C {lab_pin.sym} 1070 120 0 1 {name=l18 lab=pb}
C {lab_pin.sym} 1070 180 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1070 150 0 1 {name=l20 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1050 -150 0 0 {name=Mpd W=2 L=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 -150 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 1070 -120 0 1 {name=l22 lab=pb}
C {lab_pin.sym} 1070 -180 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1070 -150 0 1 {name=l24 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1350 -150 0 0 {name=Mpm0 W=2 L=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 -150 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 1370 -120 0 1 {name=l26 lab=vbdac}
C {lab_pin.sym} 1370 -180 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1370 -150 0 1 {name=l28 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=Mpm1 W=2 L=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -150 0 0 {name=l29 lab=pb}
C {lab_pin.sym} 1620 -120 0 1 {name=l30 lab=vbdac}
C {lab_pin.sym} 1620 -180 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1620 -150 0 1 {name=l32 lab=vdd}
T {1:2 PMOS mirror, 5 uA into the DAC diode, long for matching.} 1030 -250 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=Mdac[13:0] W=1 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
T {Diode of 14 DAC units, 0.36 uA per
unit. The keeper's current raises the
input g_m, so the unit is 14 % above
the old 16-unit diode's to hold the
trim step near 0.85 to 0.95 mV.} 1580 230 0 0 0.3 0.3 {}
C {lab_pin.sym} 1580 150 0 0 {name=l33 lab=vbdac}
C {lab_pin.sym} 1620 120 0 1 {name=l34 lab=vbdac}
C {lab_pin.sym} 1620 180 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1620 150 0 1 {name=l36 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=Mcap[19:0] W=10 L=10 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -150 0 0 {name=l37 lab=vb}
C {lab_pin.sym} 520 -120 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 520 -180 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 520 -150 0 1 {name=l40 lab=vdd}
T {About 16 pF on vb. The tail switches move some
channel charge into vb at every release, and this
keeps the kick to a few mV.} 480 -250 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=Mkeep[4:0] W=0.5 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l41 lab=vb}
C {lab_pin.sym} 20 420 0 1 {name=l42 lab=vc}
C {lab_pin.sym} 20 480 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l44 lab=vss}
T {Keeper, five tail units (12.5 uA) on vc that never switch. With the
tails off during preset, vc would float up to about vin - V_T and take
the first ns after release to fall back. The keeper holds it near its
operating level, so the outputs start to fall at release.} 150 430 0 0 0.3 0.3 {}
