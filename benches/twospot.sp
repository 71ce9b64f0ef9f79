* twospot: a spot across two columns, 3 mV apart near the top of the range, six dark inputs
.param vbright=1.3 split=3m vdark=1.0
.include $ROOT/benches/twospot_sources.inc
.include $ROOT/benches/frame_run.inc

* slicer threshold of this corner
* A spare slicer with its own kit load sees a ramp over the whole run. It has
* its own nodes and shares only the ideal supply, so it does not load the core.
* Its win lags the ramp, so V_M reads up to 2.4 mV above the slicer bench's DC
* sweep (ss_cold), which errs towards less margin.
Vthreshold threshold_in 0 PWL(0 0 9.05u {vdd})
Xthreshold vdd 0 threshold_in threshold_win slicer
Xthresholdload threshold_win 0 0 vdd vdd threshold_load sky130_fd_sc_hd__inv_1

.save v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(threshold_in) v(threshold_win)
.control
wrdata twospot.txt v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(threshold_in) v(threshold_win)
.endc
.end
