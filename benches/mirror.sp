Mirror ratio testbench
* ===========================================================================
* mirror.sp  Systematic ratio error of each reference mirror
* ===========================================================================

* Each output is held at its input's drain voltage, so the ratio error is
* the layout's alone and not the output resistance's
.param input_current = 10u

* ---------------------------------------------------------------------------
* nfet mirror
* ---------------------------------------------------------------------------

Iin_n    0       in_n     {input_current}
Vsense_n in_n    gate_n   0
Xn       gate_n  out_n    0        tok_mirror_n1x4
Vout_n   hold_n  out_n    0
Ehold_n  hold_n  0        gate_n   0   1

* ---------------------------------------------------------------------------
* pfet mirror
* ---------------------------------------------------------------------------

Vdd      vdd     0        {vdd}
Iin_p    in_p    0        {input_current}
Vsense_p gate_p  in_p     0
Xp       gate_p  out_p    vdd      tok_mirror_p1x4
Vout_p   out_p   hold_p   0
Ehold_p  hold_p  0        gate_p   0   1

* ---------------------------------------------------------------------------
* Ratio error
* ---------------------------------------------------------------------------

.control
op
let ratio = 4

let signed_n = 100 * (i(vout_n) / (ratio * i(vsense_n)) - 1)
let ratio_error_pct = abs(signed_n)
print ratio_error_pct

let signed_p = 100 * (i(vout_p) / (ratio * i(vsense_p)) - 1)
let ratio_error_pct = abs(signed_p)
print ratio_error_pct
.endc
.end
