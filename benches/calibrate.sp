* calibrate: the sequencer's RTL in the loop on the whole circuit, inputs tied to vcal, until done
.include $ROOT/spice/dapsel_core.sp
.include $ROOT/benches/dapsel_tb.inc

* supply
Vdd vdd 0 {vdd}

* column buffers, all at the calibration level
Vsrc src 0 1.15

* frame clock, reset and start
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 499n 1u)
Xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Vrst rst_n 0 PWL(0 0 0.75u 0 0.751u {vdd})
Vstart start 0 PWL(0 0 0.8u 0 0.801u {vdd} 1.8u {vdd} 1.801u 0)

* sequencer
* Pin order follows the concatenations in dapsel_cosim, most significant bit first.
Abridge_in [win7 win6 win5 win4 win3 win2 win1 win0 start rst_n clk] [d_win7 d_win6 d_win5 d_win4 d_win3 d_win2 d_win1 d_win0 d_start d_rst_n d_clk] bridge_in
Asequencer [d_win7 d_win6 d_win5 d_win4 d_win3 d_win2 d_win1 d_win0 d_start d_rst_n d_clk]
+ [d_rounds6 d_rounds5 d_rounds4 d_rounds3 d_rounds2 d_rounds1 d_rounds0 d_all_won d_done d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_preset_b] sequencer
Abridge_out [d_rounds6 d_rounds5 d_rounds4 d_rounds3 d_rounds2 d_rounds1 d_rounds0 d_all_won d_done d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_preset_b]
+ [rounds6 rounds5 rounds4 rounds3 rounds2 rounds1 rounds0 all_won done trim39_drive trim38_drive trim37_drive trim36_drive trim35_drive trim34_drive trim33_drive trim32_drive trim31_drive trim30_drive trim29_drive trim28_drive trim27_drive trim26_drive trim25_drive trim24_drive trim23_drive trim22_drive trim21_drive trim20_drive trim19_drive trim18_drive trim17_drive trim16_drive trim15_drive trim14_drive trim13_drive trim12_drive trim11_drive trim10_drive trim9_drive trim8_drive trim7_drive trim6_drive trim5_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive cal_drive preset_b_drive] bridge_out
.model sequencer d_cosim simulation="$ROOT/build/cosim/dapsel_cosim.so" delay=200p
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* sequencer output drivers
Xpresetbuf preset_b_drive 0 0 vdd vdd preset_b sky130_fd_sc_hd__buf_2
Xcalbuf cal_drive 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
Xtrimbuf0 trim0_drive 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
Xtrimbuf1 trim1_drive 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
Xtrimbuf2 trim2_drive 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
Xtrimbuf3 trim3_drive 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
Xtrimbuf4 trim4_drive 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
Xtrimbuf5 trim5_drive 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1
Xtrimbuf6 trim6_drive 0 0 vdd vdd trim6 sky130_fd_sc_hd__buf_1
Xtrimbuf7 trim7_drive 0 0 vdd vdd trim7 sky130_fd_sc_hd__buf_1
Xtrimbuf8 trim8_drive 0 0 vdd vdd trim8 sky130_fd_sc_hd__buf_1
Xtrimbuf9 trim9_drive 0 0 vdd vdd trim9 sky130_fd_sc_hd__buf_1
Xtrimbuf10 trim10_drive 0 0 vdd vdd trim10 sky130_fd_sc_hd__buf_1
Xtrimbuf11 trim11_drive 0 0 vdd vdd trim11 sky130_fd_sc_hd__buf_1
Xtrimbuf12 trim12_drive 0 0 vdd vdd trim12 sky130_fd_sc_hd__buf_1
Xtrimbuf13 trim13_drive 0 0 vdd vdd trim13 sky130_fd_sc_hd__buf_1
Xtrimbuf14 trim14_drive 0 0 vdd vdd trim14 sky130_fd_sc_hd__buf_1
Xtrimbuf15 trim15_drive 0 0 vdd vdd trim15 sky130_fd_sc_hd__buf_1
Xtrimbuf16 trim16_drive 0 0 vdd vdd trim16 sky130_fd_sc_hd__buf_1
Xtrimbuf17 trim17_drive 0 0 vdd vdd trim17 sky130_fd_sc_hd__buf_1
Xtrimbuf18 trim18_drive 0 0 vdd vdd trim18 sky130_fd_sc_hd__buf_1
Xtrimbuf19 trim19_drive 0 0 vdd vdd trim19 sky130_fd_sc_hd__buf_1
Xtrimbuf20 trim20_drive 0 0 vdd vdd trim20 sky130_fd_sc_hd__buf_1
Xtrimbuf21 trim21_drive 0 0 vdd vdd trim21 sky130_fd_sc_hd__buf_1
Xtrimbuf22 trim22_drive 0 0 vdd vdd trim22 sky130_fd_sc_hd__buf_1
Xtrimbuf23 trim23_drive 0 0 vdd vdd trim23 sky130_fd_sc_hd__buf_1
Xtrimbuf24 trim24_drive 0 0 vdd vdd trim24 sky130_fd_sc_hd__buf_1
Xtrimbuf25 trim25_drive 0 0 vdd vdd trim25 sky130_fd_sc_hd__buf_1
Xtrimbuf26 trim26_drive 0 0 vdd vdd trim26 sky130_fd_sc_hd__buf_1
Xtrimbuf27 trim27_drive 0 0 vdd vdd trim27 sky130_fd_sc_hd__buf_1
Xtrimbuf28 trim28_drive 0 0 vdd vdd trim28 sky130_fd_sc_hd__buf_1
Xtrimbuf29 trim29_drive 0 0 vdd vdd trim29 sky130_fd_sc_hd__buf_1
Xtrimbuf30 trim30_drive 0 0 vdd vdd trim30 sky130_fd_sc_hd__buf_1
Xtrimbuf31 trim31_drive 0 0 vdd vdd trim31 sky130_fd_sc_hd__buf_1
Xtrimbuf32 trim32_drive 0 0 vdd vdd trim32 sky130_fd_sc_hd__buf_1
Xtrimbuf33 trim33_drive 0 0 vdd vdd trim33 sky130_fd_sc_hd__buf_1
Xtrimbuf34 trim34_drive 0 0 vdd vdd trim34 sky130_fd_sc_hd__buf_1
Xtrimbuf35 trim35_drive 0 0 vdd vdd trim35 sky130_fd_sc_hd__buf_1
Xtrimbuf36 trim36_drive 0 0 vdd vdd trim36 sky130_fd_sc_hd__buf_1
Xtrimbuf37 trim37_drive 0 0 vdd vdd trim37 sky130_fd_sc_hd__buf_1
Xtrimbuf38 trim38_drive 0 0 vdd vdd trim38 sky130_fd_sc_hd__buf_1
Xtrimbuf39 trim39_drive 0 0 vdd vdd trim39 sky130_fd_sc_hd__buf_1

* whole circuit with the bench's column buffers, references and win loads
Xfix vdd 0 src src src src src src src src preset_b cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39
+ win0 win1 win2 win3 win4 win5 win6 win7 dapsel_fixture

.save v(vdd) v(clk) v(cal) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19)
+ v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35) v(trim36) v(trim37) v(trim38) v(trim39)
+ v(rounds0) v(rounds1) v(rounds2) v(rounds3) v(rounds4) v(rounds5) v(rounds6) v(all_won) v(done) v(xfix.xdut.vc)

.control
set num_threads=1
* Stop half a frame after done, once the last codes have settled. A search that reaches the cap ends at 66 us.
stop when v(done) > 0.8 when v(clk) < 0.5
tran 1n 66.2u 0 10n
* codes and round count as numbers for the post script
let code0 = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4)) / v(vdd)
let code1 = (v(trim5) + 2*v(trim6) + 4*v(trim7) + 8*v(trim8) + 16*v(trim9)) / v(vdd)
let code2 = (v(trim10) + 2*v(trim11) + 4*v(trim12) + 8*v(trim13) + 16*v(trim14)) / v(vdd)
let code3 = (v(trim15) + 2*v(trim16) + 4*v(trim17) + 8*v(trim18) + 16*v(trim19)) / v(vdd)
let code4 = (v(trim20) + 2*v(trim21) + 4*v(trim22) + 8*v(trim23) + 16*v(trim24)) / v(vdd)
let code5 = (v(trim25) + 2*v(trim26) + 4*v(trim27) + 8*v(trim28) + 16*v(trim29)) / v(vdd)
let code6 = (v(trim30) + 2*v(trim31) + 4*v(trim32) + 8*v(trim33) + 16*v(trim34)) / v(vdd)
let code7 = (v(trim35) + 2*v(trim36) + 4*v(trim37) + 8*v(trim38) + 16*v(trim39)) / v(vdd)
let rounds_code = (v(rounds0) + 2*v(rounds1) + 4*v(rounds2) + 8*v(rounds3) + 16*v(rounds4) + 32*v(rounds5) + 64*v(rounds6)) / v(vdd)
set wr_singlescale
set wr_vecnames
wrdata calibrate.txt v(vdd) v(clk) v(cal) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) code0 code1 code2 code3 code4 code5 code6 code7 rounds_code v(all_won) v(done) v(xfix.xdut.vc)
.endc
.end
