* ===========================================================================
* boot_truncated.spice  Switch file cut off inside its subcircuit
* ===========================================================================

* A copy of boot_past_limit.spice that ends before the first .ends
.subckt tok_boot_read IN OUT ON ONB VDD VSS
Bswitch  IN   OUT  I = V(IN, OUT) / 530 * (V(ON, VSS) > 0.99 * V(VDD, VSS) ? 1 : 0)
