* the whole circuit in its testbench, with the vectors of the frame record
.include $ROOT/spice/dapsel_core.sp
.include $ROOT/benches/dapsel_tb.inc

Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 499n 1u)

Xtb vdd 0 src0 src1 src2 src3 src4 src5 src6 src7 clk_src win0 win1 win2 win3 win4 win5 win6 win7 dapsel_tb

.save v(xtb.clk) v(xtb.preset_b) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7)
+ v(xtb.xfix.xdut.out0) v(xtb.xfix.xdut.out1) v(xtb.xfix.xdut.out2) v(xtb.xfix.xdut.out3) v(xtb.xfix.xdut.out4) v(xtb.xfix.xdut.out5) v(xtb.xfix.xdut.out6) v(xtb.xfix.xdut.out7)
