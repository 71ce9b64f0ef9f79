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

* estimated wiring
* Each out track runs past all eight rows between grounded shields, 45 fF with its stubs.
Cwire_out0 out0 vss 45f
Cwire_out1 out1 vss 45f
Cwire_out2 out2 vss 45f
Cwire_out3 out3 vss 45f
Cwire_out4 out4 vss 45f
Cwire_out5 out5 vss 45f
Cwire_out6 out6 vss 45f
Cwire_out7 out7 vss 45f
* vc strap, 8 row taps
Cwire_vc vc vss 40f
Cwire_g0 g0 vss 5f
Cwire_g1 g1 vss 5f
Cwire_g2 g2 vss 5f
Cwire_g3 g3 vss 5f
Cwire_g4 g4 vss 5f
Cwire_g5 g5 vss 5f
Cwire_g6 g6 vss 5f
Cwire_g7 g7 vss 5f
Cwire_preset preset_b vss 30f
.ends wta_array
