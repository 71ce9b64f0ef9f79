* slicer: DC threshold V_M of one slicer loaded by the next stage

Vdd vdd 0 {vdd}
Vout out 0 0
Xdut vdd 0 out win slicer
Xload win 0 0 vdd vdd winload sky130_fd_sc_hd__inv_1

.dc vout 0 2 1m

.control
set num_threads=1
run
let gap = v(win) - v(out)
meas dc vm_v find v(out) when gap=0
print vm_v
.endc
.end
