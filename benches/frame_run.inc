* nine 1 us frames of the whole circuit, recorded for the frame judgement
* The including deck sets frame_step, the maximum time step.
.include $ROOT/benches/frame_circuit.inc
.csparam frame_step={frame_step}
.control
set num_threads=1
tran 1n 9.05u 0 $&frame_step
.endc
.include $ROOT/benches/frame_record.inc
