v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -140 0 0 {name=p1 lab=vss}
C {iopin.sym} -320 -100 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=vbdac}
C {ipin.sym} -300 -20 0 0 {name=p4 lab=b0}
C {ipin.sym} -300 20 0 0 {name=p5 lab=b1}
C {ipin.sym} -300 60 0 0 {name=p6 lab=b2}
C {ipin.sym} -300 100 0 0 {name=p7 lab=b3}
C {ipin.sym} -300 140 0 0 {name=p8 lab=b4}

C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Ms0 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=b0}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=out}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=n0}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mu0 W=1 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=vbdac}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=n0}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=Ms1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l9 lab=b1}
C {lab_pin.sym} 320 -130 0 1 {name=l10 lab=out}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=Mu1[1:0] W=1 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l13 lab=vbdac}
C {lab_pin.sym} 320 70 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=Ms2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l17 lab=b2}
C {lab_pin.sym} 620 -130 0 1 {name=l18 lab=out}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mu2[3:0] W=1 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l21 lab=vbdac}
C {lab_pin.sym} 620 70 0 1 {name=l22 lab=n2}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=Ms3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l25 lab=b3}
C {lab_pin.sym} 920 -130 0 1 {name=l26 lab=out}
C {lab_pin.sym} 920 -70 0 1 {name=l27 lab=n3}
C {lab_pin.sym} 920 -100 0 1 {name=l28 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=Mu3[7:0] W=1 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l29 lab=vbdac}
C {lab_pin.sym} 920 70 0 1 {name=l30 lab=n3}
C {lab_pin.sym} 920 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l32 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=Ms4 W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l33 lab=b4}
C {lab_pin.sym} 1220 -130 0 1 {name=l34 lab=out}
C {lab_pin.sym} 1220 -70 0 1 {name=l35 lab=n4}
C {lab_pin.sym} 1220 -100 0 1 {name=l36 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=Mu4[15:0] W=1 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l37 lab=vbdac}
C {lab_pin.sym} 1220 70 0 1 {name=l38 lab=n4}
C {lab_pin.sym} 1220 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l40 lab=vss}
T {Minimum switches (Ms0 to Ms3).} -20 -200 0 0 0.3 0.3 {}
T {Double width for 5 uA.} 1180 -200 0 0 0.3 0.3 {}
T {1, 2, 4, 8 and 16 repeated units of W = 1, L = 4 on vbdac, 0.36 uA each. Single
wide devices left the 16-to-15 step at 2.9 LSB from narrow-width effects, so
every bit is built of the same unit. 4 um2 a unit keeps that step within
0.2 LSB sigma.} -20 180 0 0 0.3 0.3 {}
