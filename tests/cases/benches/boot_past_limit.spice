* ===========================================================================
* boot_past_limit.spice  Ideal bootstrapped switches just past each row
* ===========================================================================

* Each switch conducts only while ON is within 1 % of vdd, so that it is
* open for the whole falling edge of ON. The injection source then moves a
* held 0.25 pF by vdd x kick / 0.25 pF at turn-off, 54.0 mV at 1.8 V. The
* reset switch leaks through 40 Gohm, which takes 0.260 mV off 1.3 V in
* 2 us. The supply resistors draw 2.250 uA, 2.351 uA and 2.449 uA at 1.8 V.
.subckt tok_boot_read IN OUT ON ONB VDD VSS
Bswitch  IN   OUT  I = V(IN, OUT) / 400 * (V(ON, VSS) > 0.99 * V(VDD, VSS) ? 1 : 0)
Bkick    VSS  OUT  I = 7.5f * ddt(V(ON, VSS))
Rsupply  VDD  VSS  800k
.ends

.subckt tok_boot_reset IN OUT ON ONB VDD VSS
Bswitch  IN   OUT  I = V(IN, OUT) / 295 * (V(ON, VSS) > 0.99 * V(VDD, VSS) ? 1 : 0)
Rleak    OUT  VSS  40G
Rsupply  VDD  VSS  765.6k
.ends

.subckt tok_boot_output IN OUT ON ONB VDD VSS
Bswitch  IN   OUT  I = V(IN, OUT) / 100 * (V(ON, VSS) > 0.99 * V(VDD, VSS) ? 1 : 0)
Rsupply  VDD  VSS  735k
.ends
