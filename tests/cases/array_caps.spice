* wta_array as a flat extraction would give it, with capacitors of known sum on every out and g
* A kit cell ahead of it carries capacitors on nets of the same names, which must not count.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
Cw0 A VGND 2e-16
C1 out0 g7 1p
.ends sky130_fd_sc_hd__inv_1

.subckt wta_array vdd vss g0 g1 g2 g3 g4 g5 g6 g7 out0 out1 out2 out3 out4 out5 out6 out7 vc vb preset_b
X0 out0 g0 vc vss sky130_fd_pr__nfet_01v8 w=7 l=1
X1 vdd out1 out0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
C0 out0 vss 1.2f
C1 out0 out1 0.3fF
C2 out1 vss 0.9f
C3 out2 vss 1.2e-15
C4 vss out3 0.0012p
C5 out4 vss 0.6f
C6 out4 x1_n 0.6f
C7 out5
+ vss 1.2f
C8 out6 0 1.2f
C9 OUT7 vss 1.2F
C10 g0 vss 0.5f
C11 g1 vss 0.5f
C12 g2 vss 0.5f
C13 g3 vss 0.5f
C14 g4 vss 0.5f
C15 g5 vss 0.5f
C16 g6 vss 0.5f
C17 g7 vss 0.5f
C18 x1_n g7 0.25f
.ends wta_array
