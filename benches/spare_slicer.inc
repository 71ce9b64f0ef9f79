* slicer threshold of this corner
* A spare slicer with its own kit load sees the including deck's ramp on
* threshold_in. It has its own nodes and shares only the ideal supply, so it
* does not load the core. Its win lags the ramp, so V_M reads up to 2.4 mV
* above the slicer bench's DC sweep for a ramp over nine frames (ss_cold),
* which errs towards less margin.
Xthreshold vdd 0 threshold_in threshold_win slicer
Xthresholdload threshold_win 0 0 vdd vdd threshold_load sky130_fd_sc_hd__inv_1
