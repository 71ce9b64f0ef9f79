* release: two decide frames with the bias, vc, row 0's tail node and its switch current saved around each release
.param lead=5m vcm=1.0
.include $ROOT/benches/lead_sources.inc
.include $ROOT/spice/dapsel_core.sp
.include $ROOT/benches/dapsel_tb.inc

Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 499n 1u)

Xtb vdd 0 src0 src1 src2 src3 src4 src5 src6 src7 clk_src win0 win1 win2 win3 win4 win5 win6 win7 dapsel_tb

* The switch current needs the schematic row's device names, so this deck
* runs with --schematic only.
.save v(xtb.preset_b) v(xtb.xfix.iref) v(xtb.xfix.xdut.vc) v(xtb.xfix.xdut.vbdac)
+ @m.xtb.xfix.xdut.xarray.xrow0.xmsw.msky130_fd_pr__nfet_01v8[id]
+ v(xtb.xfix.xdut.out0) v(xtb.xfix.xdut.out1) v(xtb.xfix.xdut.out2) v(xtb.xfix.xdut.out3)
+ v(xtb.xfix.xdut.out4) v(xtb.xfix.xdut.out5) v(xtb.xfix.xdut.out6) v(xtb.xfix.xdut.out7)
+ v(xtb.xfix.xdut.xarray.xrow0.vt)
.control
set num_threads=1
tran 0.05n 2.02u 0 0.1n
wrdata release.txt v(xtb.preset_b) v(xtb.xfix.iref) v(xtb.xfix.xdut.vc) v(xtb.xfix.xdut.vbdac) @m.xtb.xfix.xdut.xarray.xrow0.xmsw.msky130_fd_pr__nfet_01v8[id] v(xtb.xfix.xdut.out0) v(xtb.xfix.xdut.out1) v(xtb.xfix.xdut.out2) v(xtb.xfix.xdut.out3) v(xtb.xfix.xdut.out4) v(xtb.xfix.xdut.out5) v(xtb.xfix.xdut.out6)  v(xtb.xfix.xdut.out7) v(xtb.xfix.xdut.xarray.xrow0.vt)
.endc
.end
