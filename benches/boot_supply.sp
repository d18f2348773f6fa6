Bootstrapped switch supply testbench
* ===========================================================================
* boot_supply.sp  Supply current of the bootstrapped switches
* ===========================================================================

* Each switch is on for 25 ns of every 50 ns, as the hold stage's switches
* are, with IN at mid-rail and 0.25 pF on OUT. Each has a supply of its own.
.param hold_cap = 0.25p

Von      on       0        pulse(0 {vdd} 10n 0.1n 0.1n 24.9n 50n)
Vonb     onb      0        pulse({vdd} 0 10n 0.1n 0.1n 24.9n 50n)
Vmid     mid      0        {0.5 * vdd}

Vsup3    vsup3    0        {vdd}
Xsup3    mid      sup3     on       onb      vsup3    0        tok_boot_read
Csup3    sup3     0        {hold_cap}
Vsup9    vsup9    0        {vdd}
Xsup9    mid      sup9     on       onb      vsup9    0        tok_boot_reset
Csup9    sup9     0        {hold_cap}

.ic v(sup3)={0.5 * vdd} v(sup9)={0.5 * vdd}

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

.control
tran 20p 160n 0 50p

* Supply over the third 50 ns period, after the first two have settled
meas tran step_s3 avg i(vsup3) from=110n to=160n
meas tran step_s9 avg i(vsup9) from=110n to=160n
let supply_w3_ua = -1e6 * step_s3
let supply_w9_ua = -1e6 * step_s9
print supply_w3_ua supply_w9_ua
.endc
.end
