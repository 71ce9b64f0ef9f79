* nine 1 us frames of the whole circuit, recorded for the frame judgement
.include $ROOT/benches/frame_circuit.inc
.control
set num_threads=1
tran 1n 9.05u 0 1n
.endc
.include $ROOT/benches/frame_record.inc
