* decide: each row in turn 5 mV above seven inputs at vcm, trims at mid-code
.param lead=5m
* A 1 ns step reads the win crossing up to 0.18 ns early against 50 ps;
* 0.25 ns agrees within 0.013 ns.
.param frame_step=0.25n
.include $ROOT/benches/lead_sources.inc
.include $ROOT/benches/frame_run.inc
.end
