v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -320 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=pin}
C {ipin.sym} -300 20 0 0 {name=p4 lab=vcal}
C {ipin.sym} -300 60 0 0 {name=p5 lab=cal}
C {opin.sym} -320 100 0 0 {name=p6 lab=g}

C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=Mip W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=cal}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=cal_b}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=Min W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=cal}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=cal_b}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {Small inverter for
cal_b.} -20 200 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 120 0 0 {name=Msn W=8 L=0.15 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 330 120 0 0 {name=l9 lab=cal_b}
C {lab_pin.sym} 370 90 0 1 {name=l10 lab=pin}
C {lab_pin.sym} 370 150 0 1 {name=l11 lab=g}
C {lab_pin.sym} 370 120 0 1 {name=l12 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -120 0 0 {name=Msp W=8 L=0.35 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 330 -120 0 0 {name=l13 lab=cal}
C {lab_pin.sym} 370 -90 0 1 {name=l14 lab=pin}
C {lab_pin.sym} 370 -150 0 1 {name=l15 lab=g}
C {lab_pin.sym} 370 -120 0 1 {name=l16 lab=vdd}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 120 0 0 {name=Mhn W=8 L=0.15 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 630 120 0 0 {name=l17 lab=cal}
C {lab_pin.sym} 670 90 0 1 {name=l18 lab=vcal}
C {lab_pin.sym} 670 150 0 1 {name=l19 lab=g}
C {lab_pin.sym} 670 120 0 1 {name=l20 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -120 0 0 {name=Mhp W=8 L=0.35 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 630 -120 0 0 {name=l21 lab=cal_b}
C {lab_pin.sym} 670 -90 0 1 {name=l22 lab=vcal}
C {lab_pin.sym} 670 -150 0 1 {name=l23 lab=g}
C {lab_pin.sym} 670 -120 0 1 {name=l24 lab=vdd}
T {Low-VT transmission gates. At 1.62 V and -40 C a
regular-VT gate barely turns on at 1.15 V.} 330 200 0 0 0.3 0.3 {}
