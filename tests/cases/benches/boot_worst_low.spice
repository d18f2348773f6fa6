* ===========================================================================
* boot_worst_low.spice  Ideal switches whose worst level is the lowest
* ===========================================================================

* The read switch measures 500 ohm at 0.45 V falling to 300 ohm at
* 1.30 V, and injects 7.5 fF x vdd falling to 5 fF x vdd. The reset switch
* leaks to vdd through 40 Gohm, so the switch holding 0.45 V gains the
* most, 0.270 mV in 2 us.
.subckt tok_boot_read IN OUT ON ONB VDD VSS
Bswitch  IN   OUT  I = V(IN, OUT) / (500 - 200 * (V(IN, VSS) - 0.45) / 0.85)
+                      * (V(ON, VSS) > 0.99 * V(VDD, VSS) ? 1 : 0)
Bkick    VSS  OUT  I = (7.5f - 2.5f * (V(IN, VSS) - 0.45) / 0.85) * ddt(V(ON, VSS))
.ends

.subckt tok_boot_reset IN OUT ON ONB VDD VSS
Bswitch  IN   OUT  I = V(IN, OUT) / 100 * (V(ON, VSS) > 0.99 * V(VDD, VSS) ? 1 : 0)
Rleak    OUT  VDD  40G
.ends
