Side B of the pair cases alone
* ===========================================================================
* pair_gm.sp  gm/ID of one pair side at the pair's current
* ===========================================================================

* Side B of the pair cases (50 units) at half the 20 uA tail current, with
* its gate and drain at the levels of pair.sp at tt
XB       drain   gate     source   0    sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=50
Vgate    gate    0        0.9
Vdrain   drain   0        1.4
Isource  source  0        10u

.control
op
let gm_over_id = @m.xb.msky130_fd_pr__nfet_01v8[gm] / @m.xb.msky130_fd_pr__nfet_01v8[id]
print gm_over_id
.endc
.end
