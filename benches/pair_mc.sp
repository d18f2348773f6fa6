Pair mismatch testbench
* ===========================================================================
* pair_mc.sp  Input offset of the reference nfet pair, one sample
* ===========================================================================

* The same bias as pair.sp; signoff draws one mismatch sample a run
.param tail_current = 20u
.param common_mode  = 0.9

Vdd      vdd     0        {vdd}
Vcm      gate_b  0        {common_mode}
Vdiff    gate_a  gate_b   0
X2d      da      db       gate_a   gate_b   s        0    tok_pair_n_2d
Itail    s       0        {tail_current}
Vda      drain   da       0
Vdb      drain   db       0
Vdrain   drain   0        {vdd - 0.4}

.control
dc vdiff -100m 100m 0.5m
let unbalance = i(vda) - i(vdb)
meas dc offset when unbalance = 0
let offset_mv = 1000 * offset
print offset_mv
.endc
.end
