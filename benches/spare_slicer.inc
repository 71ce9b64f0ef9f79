* slicer threshold of this corner
* A spare slicer with its own kit load sees a ramp over the whole run. It has
* its own nodes and shares only the ideal supply, so it does not load the core.
* Its win lags the ramp, so V_M reads up to 2.4 mV above the slicer bench's DC
* sweep (ss_cold), which errs towards less margin.
Vthreshold threshold_in 0 PWL(0 0 9.05u {vdd})
Xthreshold vdd 0 threshold_in threshold_win slicer
Xthresholdload threshold_win 0 0 vdd vdd threshold_load sky130_fd_sc_hd__inv_1
