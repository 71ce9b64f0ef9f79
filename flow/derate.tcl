# Parasitics, then the 5 % derate, sourced by every stage after it reads its SDC
# Each stage hands on an SDC from write_sdc, which leaves set_timing_derate out, so the derate is set
# here again after every load instead of in constraint.sdc.
source $::env(PLATFORM_DIR)/setRC.tcl

set_timing_derate -early 0.95
set_timing_derate -late 1.05
