* decide: each row in turn 5 mV above seven inputs at vcm, trims at mid-code
.param lead=5m
.include $ROOT/benches/lead_sources.inc
.include $ROOT/benches/frame_run.inc
.end
