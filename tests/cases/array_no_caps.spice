* wta_array with its wiring estimates taken out, so no capacitor at all
.subckt wta_array vdd vss g0 g1 g2 g3 g4 g5 g6 g7 out0 out1 out2 out3 out4 out5 out6 out7 vc vb preset_b
Xrow0 vdd vss g0 out0 vc vb preset_b out1 out2 out3 out4 out5 out6 out7 wta_row
Xrow1 vdd vss g1 out1 vc vb preset_b out0 out2 out3 out4 out5 out6 out7 wta_row
.ends wta_array
