Capacitor array ratio testbench
* ===========================================================================
* caparray.sp  Systematic error of each capacitor group
* ===========================================================================

.include caparray.inc

.control
print group1_ff group2_ff group3_ff group4_ff mean_ff

let ratio_error_pct = abs(100 * (group1_ff / mean_ff - 1))
print ratio_error_pct
let ratio_error_pct = abs(100 * (group2_ff / mean_ff - 1))
print ratio_error_pct
let ratio_error_pct = abs(100 * (group3_ff / mean_ff - 1))
print ratio_error_pct
let ratio_error_pct = abs(100 * (group4_ff / mean_ff - 1))
print ratio_error_pct
.endc
.end
