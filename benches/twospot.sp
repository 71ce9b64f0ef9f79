* twospot: a spot across two columns, 3 mV apart near the top of the range, six dark inputs
.param vbright=1.3 split=3m vdark=1.0
* A 1 ns step reads the trough 21 mV high against 50 ps; 0.33 ns agrees
* within 2.8 mV.
.param frame_step=0.33n
.include $ROOT/benches/twospot_sources.inc
.include $ROOT/benches/frame_run.inc
.include $ROOT/benches/spare_slicer.inc
Vthreshold threshold_in 0 PWL(0 0 9.05u {vdd})
.include $ROOT/benches/twospot_record.inc
.end
