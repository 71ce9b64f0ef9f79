* frame record, written after the transient of the including deck
.control
wrdata frames.txt v(xtb.clk) v(xtb.preset_b) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(xtb.xfix.xdut.out0) v(xtb.xfix.xdut.out1) v(xtb.xfix.xdut.out2) v(xtb.xfix.xdut.out3) v(xtb.xfix.xdut.out4) v(xtb.xfix.xdut.out5) v(xtb.xfix.xdut.out6) v(xtb.xfix.xdut.out7)
.endc
