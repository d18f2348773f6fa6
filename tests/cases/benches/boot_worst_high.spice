* ===========================================================================
* boot_worst_high.spice  Ideal switches whose worst level is the highest
* ===========================================================================

* The read switch measures 300 ohm at 0.45 V rising to 500 ohm at 1.30 V,
* and injects 5 fF x vdd rising to 7.5 fF x vdd (36.0 to 54.0 mV on
* 0.25 pF at 1.8 V). The reset switch leaks to ground through 40 Gohm,
* so the switch holding 1.3 V loses the most, 0.260 mV in 2 us. An
* injection source of ddt moved nothing in the deck's second transient, so
* the leaking switches carry none.
.subckt tok_boot_read IN OUT ON ONB VDD VSS
Bswitch  IN   OUT  I = V(IN, OUT) / (300 + 200 * (V(IN, VSS) - 0.45) / 0.85)
+                      * (V(ON, VSS) > 0.99 * V(VDD, VSS) ? 1 : 0)
Bkick    VSS  OUT  I = (5f + 2.5f * (V(IN, VSS) - 0.45) / 0.85) * ddt(V(ON, VSS))
.ends

.subckt tok_boot_reset IN OUT ON ONB VDD VSS
Bswitch  IN   OUT  I = V(IN, OUT) / 100 * (V(ON, VSS) > 0.99 * V(VDD, VSS) ? 1 : 0)
Rleak    OUT  VSS  40G
.ends
