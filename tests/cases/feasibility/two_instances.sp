Stress test instances
* ===========================================================================
* two_instances.sp  Two instances of the two-device switch
* ===========================================================================

Xfirst  a  b  on1 onb1 vdd 0 tok_boot_switch
Xsecond c  d  on2 onb2 vdd 0
+ tok_boot_switch
.end
