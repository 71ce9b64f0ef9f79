* wta_array: eight rows, cross-connected loads, common vc bus
.subckt wta_array vdd vss g0 g1 g2 g3 g4 g5 g6 g7 out0 out1 out2 out3 out4 out5 out6 out7 vc vb preset_b

* rows
Xrow0 vdd vss g0 out0 vc vb preset_b out1 out2 out3 out4 out5 out6 out7 wta_row
Xrow1 vdd vss g1 out1 vc vb preset_b out0 out2 out3 out4 out5 out6 out7 wta_row
Xrow2 vdd vss g2 out2 vc vb preset_b out0 out1 out3 out4 out5 out6 out7 wta_row
Xrow3 vdd vss g3 out3 vc vb preset_b out0 out1 out2 out4 out5 out6 out7 wta_row
Xrow4 vdd vss g4 out4 vc vb preset_b out0 out1 out2 out3 out5 out6 out7 wta_row
Xrow5 vdd vss g5 out5 vc vb preset_b out0 out1 out2 out3 out4 out6 out7 wta_row
Xrow6 vdd vss g6 out6 vc vb preset_b out0 out1 out2 out3 out4 out5 out7 wta_row
Xrow7 vdd vss g7 out7 vc vb preset_b out0 out1 out2 out3 out4 out5 out6 wta_row

.ends wta_array
