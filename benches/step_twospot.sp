* step_twospot: the first two-spot frame at the maximum time step max_step
.param vbright=1.3 split=3m vdark=1.0
.include $ROOT/benches/twospot_sources.inc
.include $ROOT/benches/frame_circuit.inc
.include $ROOT/benches/spare_slicer.inc
Vthreshold threshold_in 0 PWL(0 0 1.05u {vdd})

.csparam frame_step={max_step}
.control
set num_threads=1
tran 1n 1.05u 0 $&frame_step
rusage time
.endc
.include $ROOT/benches/frame_record.inc
.include $ROOT/benches/twospot_record.inc
.end
