* inputs and spare slicer of the two-spot frames, written after the transient
.save v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(threshold_in) v(threshold_win)
.control
wrdata twospot.txt v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(threshold_in) v(threshold_win)
.endc
