* lead: each row in turn 1 mV above seven inputs at vcm, trims at mid-code
.param lead=1m
.param frame_step=1n
.include $ROOT/benches/lead_sources.inc
.include $ROOT/benches/frame_run.inc
.include $ROOT/benches/spare_slicer.inc
Vthreshold threshold_in 0 PWL(0 0 9.05u {vdd})

.save v(threshold_in) v(threshold_win)
.control
wrdata threshold.txt v(threshold_in) v(threshold_win)
.endc
.end
