* trim_dac as a flat extraction would give it, with capacitors of known sum on out and the bit nodes
.subckt trim_dac vss out vbdac b0 b1 b2 b3 b4
X0 out b0 n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n0 vbdac vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
Cw0 out vss 10f
Cw1 n0 vss 1f
Cw2 n1 vss 2f
Cw3 vss n2 4e-15
Cw4 n3 vss 0.008p
Cw5 n4
+ vss 16f
Cw6 n4 out 3f
Cw7 n0 n1 0.5f
Cw8 b0 vbdac 7f
.ends trim_dac
