* dapsel_tb: the whole circuit between bench sources standing for its neighbours
.subckt dapsel_tb vdd vss src0 src1 src2 src3 src4 src5 src6 src7 clk_src win0 win1 win2 win3 win4 win5 win6 win7
+ code0=16 code1=16 code2=16 code3=16 code4=16 code5=16 code6=16 code7=16 calset=0 vcal_level=1.15

* clock buffer and the sequencer's preset gate
Xclkbuf clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Xpresetgate clk vss vss vdd vdd preset_b sky130_fd_sc_hd__inv_2

* calibration select
Vcalset calset_src vss {calset*vdd}
Xcalbuf calset_src vss vss vdd vdd cal sky130_fd_sc_hd__buf_1

* trim codes through the sequencer's output drivers
Vtrim0 trimset0 vss {vdd*(floor(code0/1)-2*floor(code0/2))}
Xtrimbuf0 trimset0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1
Vtrim1 trimset1 vss {vdd*(floor(code0/2)-2*floor(code0/4))}
Xtrimbuf1 trimset1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
Vtrim2 trimset2 vss {vdd*(floor(code0/4)-2*floor(code0/8))}
Xtrimbuf2 trimset2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
Vtrim3 trimset3 vss {vdd*(floor(code0/8)-2*floor(code0/16))}
Xtrimbuf3 trimset3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
Vtrim4 trimset4 vss {vdd*(floor(code0/16)-2*floor(code0/32))}
Xtrimbuf4 trimset4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_1
Vtrim5 trimset5 vss {vdd*(floor(code1/1)-2*floor(code1/2))}
Xtrimbuf5 trimset5 vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_1
Vtrim6 trimset6 vss {vdd*(floor(code1/2)-2*floor(code1/4))}
Xtrimbuf6 trimset6 vss vss vdd vdd trim6 sky130_fd_sc_hd__buf_1
Vtrim7 trimset7 vss {vdd*(floor(code1/4)-2*floor(code1/8))}
Xtrimbuf7 trimset7 vss vss vdd vdd trim7 sky130_fd_sc_hd__buf_1
Vtrim8 trimset8 vss {vdd*(floor(code1/8)-2*floor(code1/16))}
Xtrimbuf8 trimset8 vss vss vdd vdd trim8 sky130_fd_sc_hd__buf_1
Vtrim9 trimset9 vss {vdd*(floor(code1/16)-2*floor(code1/32))}
Xtrimbuf9 trimset9 vss vss vdd vdd trim9 sky130_fd_sc_hd__buf_1
Vtrim10 trimset10 vss {vdd*(floor(code2/1)-2*floor(code2/2))}
Xtrimbuf10 trimset10 vss vss vdd vdd trim10 sky130_fd_sc_hd__buf_1
Vtrim11 trimset11 vss {vdd*(floor(code2/2)-2*floor(code2/4))}
Xtrimbuf11 trimset11 vss vss vdd vdd trim11 sky130_fd_sc_hd__buf_1
Vtrim12 trimset12 vss {vdd*(floor(code2/4)-2*floor(code2/8))}
Xtrimbuf12 trimset12 vss vss vdd vdd trim12 sky130_fd_sc_hd__buf_1
Vtrim13 trimset13 vss {vdd*(floor(code2/8)-2*floor(code2/16))}
Xtrimbuf13 trimset13 vss vss vdd vdd trim13 sky130_fd_sc_hd__buf_1
Vtrim14 trimset14 vss {vdd*(floor(code2/16)-2*floor(code2/32))}
Xtrimbuf14 trimset14 vss vss vdd vdd trim14 sky130_fd_sc_hd__buf_1
Vtrim15 trimset15 vss {vdd*(floor(code3/1)-2*floor(code3/2))}
Xtrimbuf15 trimset15 vss vss vdd vdd trim15 sky130_fd_sc_hd__buf_1
Vtrim16 trimset16 vss {vdd*(floor(code3/2)-2*floor(code3/4))}
Xtrimbuf16 trimset16 vss vss vdd vdd trim16 sky130_fd_sc_hd__buf_1
Vtrim17 trimset17 vss {vdd*(floor(code3/4)-2*floor(code3/8))}
Xtrimbuf17 trimset17 vss vss vdd vdd trim17 sky130_fd_sc_hd__buf_1
Vtrim18 trimset18 vss {vdd*(floor(code3/8)-2*floor(code3/16))}
Xtrimbuf18 trimset18 vss vss vdd vdd trim18 sky130_fd_sc_hd__buf_1
Vtrim19 trimset19 vss {vdd*(floor(code3/16)-2*floor(code3/32))}
Xtrimbuf19 trimset19 vss vss vdd vdd trim19 sky130_fd_sc_hd__buf_1
Vtrim20 trimset20 vss {vdd*(floor(code4/1)-2*floor(code4/2))}
Xtrimbuf20 trimset20 vss vss vdd vdd trim20 sky130_fd_sc_hd__buf_1
Vtrim21 trimset21 vss {vdd*(floor(code4/2)-2*floor(code4/4))}
Xtrimbuf21 trimset21 vss vss vdd vdd trim21 sky130_fd_sc_hd__buf_1
Vtrim22 trimset22 vss {vdd*(floor(code4/4)-2*floor(code4/8))}
Xtrimbuf22 trimset22 vss vss vdd vdd trim22 sky130_fd_sc_hd__buf_1
Vtrim23 trimset23 vss {vdd*(floor(code4/8)-2*floor(code4/16))}
Xtrimbuf23 trimset23 vss vss vdd vdd trim23 sky130_fd_sc_hd__buf_1
Vtrim24 trimset24 vss {vdd*(floor(code4/16)-2*floor(code4/32))}
Xtrimbuf24 trimset24 vss vss vdd vdd trim24 sky130_fd_sc_hd__buf_1
Vtrim25 trimset25 vss {vdd*(floor(code5/1)-2*floor(code5/2))}
Xtrimbuf25 trimset25 vss vss vdd vdd trim25 sky130_fd_sc_hd__buf_1
Vtrim26 trimset26 vss {vdd*(floor(code5/2)-2*floor(code5/4))}
Xtrimbuf26 trimset26 vss vss vdd vdd trim26 sky130_fd_sc_hd__buf_1
Vtrim27 trimset27 vss {vdd*(floor(code5/4)-2*floor(code5/8))}
Xtrimbuf27 trimset27 vss vss vdd vdd trim27 sky130_fd_sc_hd__buf_1
Vtrim28 trimset28 vss {vdd*(floor(code5/8)-2*floor(code5/16))}
Xtrimbuf28 trimset28 vss vss vdd vdd trim28 sky130_fd_sc_hd__buf_1
Vtrim29 trimset29 vss {vdd*(floor(code5/16)-2*floor(code5/32))}
Xtrimbuf29 trimset29 vss vss vdd vdd trim29 sky130_fd_sc_hd__buf_1
Vtrim30 trimset30 vss {vdd*(floor(code6/1)-2*floor(code6/2))}
Xtrimbuf30 trimset30 vss vss vdd vdd trim30 sky130_fd_sc_hd__buf_1
Vtrim31 trimset31 vss {vdd*(floor(code6/2)-2*floor(code6/4))}
Xtrimbuf31 trimset31 vss vss vdd vdd trim31 sky130_fd_sc_hd__buf_1
Vtrim32 trimset32 vss {vdd*(floor(code6/4)-2*floor(code6/8))}
Xtrimbuf32 trimset32 vss vss vdd vdd trim32 sky130_fd_sc_hd__buf_1
Vtrim33 trimset33 vss {vdd*(floor(code6/8)-2*floor(code6/16))}
Xtrimbuf33 trimset33 vss vss vdd vdd trim33 sky130_fd_sc_hd__buf_1
Vtrim34 trimset34 vss {vdd*(floor(code6/16)-2*floor(code6/32))}
Xtrimbuf34 trimset34 vss vss vdd vdd trim34 sky130_fd_sc_hd__buf_1
Vtrim35 trimset35 vss {vdd*(floor(code7/1)-2*floor(code7/2))}
Xtrimbuf35 trimset35 vss vss vdd vdd trim35 sky130_fd_sc_hd__buf_1
Vtrim36 trimset36 vss {vdd*(floor(code7/2)-2*floor(code7/4))}
Xtrimbuf36 trimset36 vss vss vdd vdd trim36 sky130_fd_sc_hd__buf_1
Vtrim37 trimset37 vss {vdd*(floor(code7/4)-2*floor(code7/8))}
Xtrimbuf37 trimset37 vss vss vdd vdd trim37 sky130_fd_sc_hd__buf_1
Vtrim38 trimset38 vss {vdd*(floor(code7/8)-2*floor(code7/16))}
Xtrimbuf38 trimset38 vss vss vdd vdd trim38 sky130_fd_sc_hd__buf_1
Vtrim39 trimset39 vss {vdd*(floor(code7/16)-2*floor(code7/32))}
Xtrimbuf39 trimset39 vss vss vdd vdd trim39 sky130_fd_sc_hd__buf_1

Xfix vdd vss src0 src1 src2 src3 src4 src5 src6 src7 preset_b cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39
+ win0 win1 win2 win3 win4 win5 win6 win7 dapsel_fixture vcal_level={vcal_level}
.ends dapsel_tb

* dapsel_fixture: column buffers, references and win loads around dapsel_core
.subckt dapsel_fixture vdd vss src0 src1 src2 src3 src4 src5 src6 src7 preset_b cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39
+ win0 win1 win2 win3 win4 win5 win6 win7 vcal_level=1.15

* column buffer output impedance
Rsrc0 src0 in0 10k
Csrc0 in0 vss 50f
Rsrc1 src1 in1 10k
Csrc1 in1 vss 50f
Rsrc2 src2 in2 10k
Csrc2 in2 vss 50f
Rsrc3 src3 in3 10k
Csrc3 in3 vss 50f
Rsrc4 src4 in4 10k
Csrc4 in4 vss 50f
Rsrc5 src5 in5 10k
Csrc5 in5 vss 50f
Rsrc6 src6 in6 10k
Csrc6 in6 vss 50f
Rsrc7 src7 in7 10k
Csrc7 in7 vss 50f

* references from the bench
Vvcal vcal_src vss {vcal_level}
Rvcal vcal_src vcal 1k
Iref vss iref_meter 10u
Viref iref_meter iref 0

* whole circuit
Xdut vdd vss in0 in1 in2 in3 in4 in5 in6 in7 vcal iref preset_b cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39
+ win0 win1 win2 win3 win4 win5 win6 win7 dapsel_core

* next stage on every win
Xwinload0 win0 vss vss vdd vdd winload0 sky130_fd_sc_hd__inv_1
Xwinload1 win1 vss vss vdd vdd winload1 sky130_fd_sc_hd__inv_1
Xwinload2 win2 vss vss vdd vdd winload2 sky130_fd_sc_hd__inv_1
Xwinload3 win3 vss vss vdd vdd winload3 sky130_fd_sc_hd__inv_1
Xwinload4 win4 vss vss vdd vdd winload4 sky130_fd_sc_hd__inv_1
Xwinload5 win5 vss vss vdd vdd winload5 sky130_fd_sc_hd__inv_1
Xwinload6 win6 vss vss vdd vdd winload6 sky130_fd_sc_hd__inv_1
Xwinload7 win7 vss vss vdd vdd winload7 sky130_fd_sc_hd__inv_1
.ends dapsel_fixture
