Bootstrapped switch supply testbench
* ===========================================================================
* boot_supply.sp  Supply current of the bootstrapped switches
* ===========================================================================

* Each switch is on for 25 ns of every 50 ns, as the hold stage's switches
* are, with IN at mid-rail and 0.25 pF on OUT, or the 0.5 pF slice output
* load on the output switch. Each has a supply of its own.
.param hold_cap   = 0.25p
.param output_cap = 0.5p

Von        on         0          pulse(0 {vdd} 10n 0.1n 0.1n 24.9n 50n)
Vonb       onb        0          pulse({vdd} 0 10n 0.1n 0.1n 24.9n 50n)
Vmid       mid        0          {0.5 * vdd}

Vread      vdd_read   0          {vdd}
Xread      mid        out_read   on         onb        vdd_read   0          tok_boot_read
Cread      out_read   0          {hold_cap}
Vreset     vdd_reset  0          {vdd}
Xreset     mid        out_reset  on         onb        vdd_reset  0          tok_boot_reset
Creset     out_reset  0          {hold_cap}
Voutput    vdd_output 0          {vdd}
Xoutput    mid        out_output on         onb        vdd_output 0          tok_boot_output
Coutput    out_output 0          {output_cap}

.ic v(out_read)={0.5 * vdd} v(out_reset)={0.5 * vdd} v(out_output)={0.5 * vdd}

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

.control
tran 20p 160n 0 50p

* Supply over the third 50 ns period, after the first two have settled
meas tran step_read avg i(vread) from=110n to=160n
meas tran step_reset avg i(vreset) from=110n to=160n
meas tran step_output avg i(voutput) from=110n to=160n
let supply_read_ua   = -1e6 * step_read
let supply_reset_ua  = -1e6 * step_reset
let supply_output_ua = -1e6 * step_output
print supply_read_ua supply_reset_ua supply_output_ua
.endc
.end
