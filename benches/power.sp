* power: staircase frames at mid-code, average supply power with the reference current
.param vlow=1.15
.include $ROOT/benches/staircase_sources.inc
.include $ROOT/spice/dapsel_core.sp
.include $ROOT/benches/dapsel_tb.inc

Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 499n 1u)

Xtb vdd 0 src0 src1 src2 src3 src4 src5 src6 src7 clk_src win0 win1 win2 win3 win4 win5 win6 win7 dapsel_tb

.save v(vdd) i(vdd) i(v.xtb.xfix.viref)
.control
set num_threads=1
tran 1n 7u 0 5n
wrdata power.txt v(vdd) i(vdd) i(v.xtb.xfix.viref)
.endc
.end
