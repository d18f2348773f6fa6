* ===========================================================================
* boot_leak_read.spice  Ideal switches whose read switch leaks
* ===========================================================================

* The read switch leaks to ground through 40 Gohm and the reset switch not
* at all, so the read switch holding 1.3 V sets the figure, 0.260 mV in
* 2 us.
.subckt tok_boot_read IN OUT ON ONB VDD VSS
Bswitch  IN   OUT  I = V(IN, OUT) / 300 * (V(ON, VSS) > 0.99 * V(VDD, VSS) ? 1 : 0)
Rleak    OUT  VSS  40G
.ends

.subckt tok_boot_reset IN OUT ON ONB VDD VSS
Bswitch  IN   OUT  I = V(IN, OUT) / 100 * (V(ON, VSS) > 0.99 * V(VDD, VSS) ? 1 : 0)
.ends
