* dapsel_core: input switches, array, bias, trim and slicers
.subckt dapsel_core vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vcal iref preset_b cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 win0 win1 win2 win3 win4 win5 win6 win7

* input switches
Xcal0 vdd vss in0 vcal cal g0 cal_switch
Xcal1 vdd vss in1 vcal cal g1 cal_switch
Xcal2 vdd vss in2 vcal cal g2 cal_switch
Xcal3 vdd vss in3 vcal cal g3 cal_switch
Xcal4 vdd vss in4 vcal cal g4 cal_switch
Xcal5 vdd vss in5 vcal cal g5 cal_switch
Xcal6 vdd vss in6 vcal cal g6 cal_switch
Xcal7 vdd vss in7 vcal cal g7 cal_switch

* array
Xarray vdd vss g0 g1 g2 g3 g4 g5 g6 g7 out0 out1 out2 out3 out4 out5 out6 out7 vc iref preset_b wta_array

* bias
Xbias vdd vss iref vbdac vc bias_mirror

* trim sinks, code of row i on trim[5i+4:5i]
Xdac0 vss out0 vbdac trim0 trim1 trim2 trim3 trim4 trim_dac
Xdac1 vss out1 vbdac trim5 trim6 trim7 trim8 trim9 trim_dac
Xdac2 vss out2 vbdac trim10 trim11 trim12 trim13 trim14 trim_dac
Xdac3 vss out3 vbdac trim15 trim16 trim17 trim18 trim19 trim_dac
Xdac4 vss out4 vbdac trim20 trim21 trim22 trim23 trim24 trim_dac
Xdac5 vss out5 vbdac trim25 trim26 trim27 trim28 trim29 trim_dac
Xdac6 vss out6 vbdac trim30 trim31 trim32 trim33 trim34 trim_dac
Xdac7 vss out7 vbdac trim35 trim36 trim37 trim38 trim39 trim_dac

* slicers
Xslicer0 vdd vss out0 win0 slicer
Xslicer1 vdd vss out1 win1 slicer
Xslicer2 vdd vss out2 win2 slicer
Xslicer3 vdd vss out3 win3 slicer
Xslicer4 vdd vss out4 win4 slicer
Xslicer5 vdd vss out5 win5 slicer
Xslicer6 vdd vss out6 win6 slicer
Xslicer7 vdd vss out7 win7 slicer

* estimated wiring; on out only the wire between the drawn cells
Cwire_vbdac vbdac vss 40f
Cwire_cal cal vss 30f
Cwire_vcal vcal vss 30f
Cwire_out0 out0 vss 13f
Cwire_out1 out1 vss 13f
Cwire_out2 out2 vss 13f
Cwire_out3 out3 vss 13f
Cwire_out4 out4 vss 13f
Cwire_out5 out5 vss 13f
Cwire_out6 out6 vss 13f
Cwire_out7 out7 vss 13f
.ends dapsel_core
