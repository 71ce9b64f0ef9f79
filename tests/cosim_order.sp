* cosim_order: pin order of the d_cosim wrapper, with the sequencer alone between ideal bridges

Vclk clk 0 PULSE(0 1.8 0 1n 1n 499n 1u)
Vrst rst_n 0 PWL(0 0 0.75u 0 0.751u 1.8)
Vstart start 0 PWL(0 0 0.8u 0 0.801u 1.8 1.8u 1.8 1.801u 0)

* words 01 01 01 02 04 08 10 20 40 80, round n sampled at 2+n us
Vwin0 win0 0 PWL(0 0 2.6u 0 2.601u 1.8 3.05u 1.8 3.051u 0 3.6u 0 3.601u 1.8 4.05u 1.8 4.051u 0 4.6u 0 4.601u 1.8 5.05u 1.8 5.051u 0)
Vwin1 win1 0 PWL(0 0 5.6u 0 5.601u 1.8 6.05u 1.8 6.051u 0)
Vwin2 win2 0 PWL(0 0 6.6u 0 6.601u 1.8 7.05u 1.8 7.051u 0)
Vwin3 win3 0 PWL(0 0 7.6u 0 7.601u 1.8 8.05u 1.8 8.051u 0)
Vwin4 win4 0 PWL(0 0 8.6u 0 8.601u 1.8 9.05u 1.8 9.051u 0)
Vwin5 win5 0 PWL(0 0 9.6u 0 9.601u 1.8 10.05u 1.8 10.051u 0)
Vwin6 win6 0 PWL(0 0 10.6u 0 10.601u 1.8 11.05u 1.8 11.051u 0)
Vwin7 win7 0 PWL(0 0 11.6u 0 11.601u 1.8 12.05u 1.8 12.051u 0)

Abridge_in [win7 win6 win5 win4 win3 win2 win1 win0 start rst_n clk] [d_win7 d_win6 d_win5 d_win4 d_win3 d_win2 d_win1 d_win0 d_start d_rst_n d_clk] bridge_in
Asequencer [d_win7 d_win6 d_win5 d_win4 d_win3 d_win2 d_win1 d_win0 d_start d_rst_n d_clk]
+ [d_rounds6 d_rounds5 d_rounds4 d_rounds3 d_rounds2 d_rounds1 d_rounds0 d_all_won d_done d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_preset_b] sequencer
Abridge_out [d_rounds6 d_rounds5 d_rounds4 d_rounds3 d_rounds2 d_rounds1 d_rounds0 d_all_won d_done d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_preset_b]
+ [rounds6 rounds5 rounds4 rounds3 rounds2 rounds1 rounds0 all_won done trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal preset_b] bridge_out
.model sequencer d_cosim simulation="build/cosim/dapsel_cosim.so" delay=200p
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

.control
set num_threads=1
tran 1n 13.7u 0 10n
let code0 = v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4)
let code1 = v(trim5) + 2*v(trim6) + 4*v(trim7) + 8*v(trim8) + 16*v(trim9)
let code2 = v(trim10) + 2*v(trim11) + 4*v(trim12) + 8*v(trim13) + 16*v(trim14)
let code3 = v(trim15) + 2*v(trim16) + 4*v(trim17) + 8*v(trim18) + 16*v(trim19)
let code4 = v(trim20) + 2*v(trim21) + 4*v(trim22) + 8*v(trim23) + 16*v(trim24)
let code5 = v(trim25) + 2*v(trim26) + 4*v(trim27) + 8*v(trim28) + 16*v(trim29)
let code6 = v(trim30) + 2*v(trim31) + 4*v(trim32) + 8*v(trim33) + 16*v(trim34)
let code7 = v(trim35) + 2*v(trim36) + 4*v(trim37) + 8*v(trim38) + 16*v(trim39)
let counted = v(rounds0) + 2*v(rounds1) + 4*v(rounds2) + 8*v(rounds3) + 16*v(rounds4) + 32*v(rounds5) + 64*v(rounds6)
let end = length(time) - 1
let last_code0 = code0[end]
echo "final code0 $&last_code0"
let last_code1 = code1[end]
echo "final code1 $&last_code1"
let last_code2 = code2[end]
echo "final code2 $&last_code2"
let last_code3 = code3[end]
echo "final code3 $&last_code3"
let last_code4 = code4[end]
echo "final code4 $&last_code4"
let last_code5 = code5[end]
echo "final code5 $&last_code5"
let last_code6 = code6[end]
echo "final code6 $&last_code6"
let last_code7 = code7[end]
echo "final code7 $&last_code7"
let last_counted = counted[end]
echo "final counted $&last_counted"
let last_all_won = v(all_won)[end]
echo "final all_won $&last_all_won"
let last_done = v(done)[end]
echo "final done $&last_done"
let last_cal = v(cal)[end]
echo "final cal $&last_cal"
let last_preset_b = v(preset_b)[end]
echo "final preset_b $&last_preset_b"
let last_clk = v(clk)[end]
echo "final clk $&last_clk"
.endc
.end
