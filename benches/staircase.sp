* staircase: eight inputs 10 mV apart from vlow, each row highest once, trims at mid-code
.param frame_step=1n
.include $ROOT/benches/staircase_sources.inc
.include $ROOT/benches/frame_run.inc
.end
