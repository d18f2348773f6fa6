* ===========================================================================
* no_device.spice  A subcircuit without MOS devices
* ===========================================================================

.subckt divider a b
R1 a b 1k
.ends
Xdiv d 0 divider
