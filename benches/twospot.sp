* twospot: a spot across two columns, 3 mV apart near the top of the range, six dark inputs
.param vbright=1.3 split=3m vdark=1.0
.include $ROOT/benches/twospot_sources.inc
.include $ROOT/benches/frame_run.inc
.include $ROOT/benches/spare_slicer.inc

.save v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(threshold_in) v(threshold_win)
.control
wrdata twospot.txt v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(threshold_in) v(threshold_win)
.endc
.end
