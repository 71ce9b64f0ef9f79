* step_decide: the first decide frame at the maximum time step max_step
.param lead=5m
.include $ROOT/benches/lead_sources.inc
.include $ROOT/benches/frame_circuit.inc

.csparam frame_step={max_step}
.control
set num_threads=1
tran 1n 1.05u 0 $&frame_step
rusage time
.endc
.include $ROOT/benches/frame_record.inc
.end
