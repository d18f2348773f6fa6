Mirror mismatch testbench
* ===========================================================================
* mirror_mc.sp  Ratio error of the reference nfet mirror, one sample
* ===========================================================================

* The same bias as mirror.sp; signoff draws one mismatch sample a run
.param input_current = 10u

Iin      0       in       {input_current}
Vsense   in      gate     0
Xn       gate    out      0        tok_mirror_n1x4
Vout     hold    out      0
Ehold    hold    0        gate     0   1

.control
op
let ratio = 4
let ratio_error_pct = 100 * (i(vout) / (ratio * i(vsense)) - 1)
print ratio_error_pct
.endc
.end
