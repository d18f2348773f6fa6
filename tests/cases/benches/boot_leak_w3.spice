* ===========================================================================
* boot_leak_w3.spice  Ideal switches whose three-unit switch leaks
* ===========================================================================

* The three-unit switch leaks to ground through 40 Gohm and the nine-unit
* switch not at all, so the three-unit switch holding 1.3 V sets the
* figure, 0.260 mV in 2 us.
.subckt tok_boot_read IN OUT ON ONB VDD VSS
Bswitch  IN   OUT  I = V(IN, OUT) / 300 * (V(ON, VSS) > 0.99 * V(VDD, VSS) ? 1 : 0)
Rleak    OUT  VSS  40G
Rsupply  VDD  VSS  2.5Meg
.ends

.subckt tok_boot_reset IN OUT ON ONB VDD VSS
Bswitch  IN   OUT  I = V(IN, OUT) / 100 * (V(ON, VSS) > 0.99 * V(VDD, VSS) ? 1 : 0)
Rsupply  VDD  VSS  1.15Meg
.ends
