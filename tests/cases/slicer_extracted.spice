* slicer, extracted by Magic
.subckt slicer vdd vss out win
X0 vss out win vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=3.5
X1 vdd out win vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
Cw0 out vdd 2.7882e-16
Cw1 out vss 6.4742e-16
Cw2 out win 7.617e-17
Cw3 vdd vss 1.93437e-15
Cw4 vdd win 3.2899e-16
Cw5 vss win 2.3329e-16
.ends slicer
