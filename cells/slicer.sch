v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p2 lab=vss}
C {ipin.sym} -280 20 0 0 {name=p3 lab=out}
C {opin.sym} -300 60 0 0 {name=p4 lab=win}

C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mp W=0.42 L=0.18 nf=1 model=pfet_01v8 spiceprefix=X}
T {Short, so its V_T falls at
the fast corners and the
threshold follows v* up there.
Small, because it loads out.} 150 -120 0 0 0.3 0.3 {}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=out}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=win}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=Mn W=0.42 L=3.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
T {Low V_T and long, so the
threshold stays under the
two-spot trough at ss, -40 C,
and win falls slowly enough at
preset for the sampling hold.} 150 80 0 0 0.3 0.3 {}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=out}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=win}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
