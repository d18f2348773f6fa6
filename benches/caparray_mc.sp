Capacitor array mismatch testbench
* ===========================================================================
* caparray_mc.sp  Ratio error of group 1 against the mean, one sample
* ===========================================================================

.include caparray.inc

.control
let ratio_error_pct = 100 * (group1_ff / mean_ff - 1)
print ratio_error_pct
.endc
.end
