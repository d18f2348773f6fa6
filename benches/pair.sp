Pair offset testbench
* ===========================================================================
* pair.sp  Systematic input offset of each reference pair
* ===========================================================================

* Both drains are held at one voltage, and the offset is the differential
* gate voltage at which the drain currents are equal
.param tail_current = 20u
.param common_mode  = 0.9

Vdd      vdd     0        {vdd}
Vcm      gate_b  0        {common_mode}
Vdiff    gate_a  gate_b   0

* ---------------------------------------------------------------------------
* Pairs
* ---------------------------------------------------------------------------

Xabba    da1     db1      gate_a   gate_b   s1       0    tok_pair_n_abba
Itail1   s1      0        {tail_current}
Vda1     drain   da1      0
Vdb1     drain   db1      0

X2d      da2     db2      gate_a   gate_b   s2       0    tok_pair_n_2d
Itail2   s2      0        {tail_current}
Vda2     drain   da2      0
Vdb2     drain   db2      0

Vdrain   drain   0        {vdd - 0.4}

* ---------------------------------------------------------------------------
* Offset
* ---------------------------------------------------------------------------

* A 0.5 mV step is linear enough near balance that interpolation is exact
* to well under 1 uV
.control
dc vdiff -100m 100m 0.5m

let unbalance_abba = i(vda1) - i(vdb1)
meas dc offset_abba when unbalance_abba = 0
let offset_mv = abs(1000 * offset_abba)
print offset_mv

let unbalance_2d = i(vda2) - i(vdb2)
meas dc offset_2d when unbalance_2d = 0
let offset_mv = abs(1000 * offset_2d)
print offset_mv
.endc
.end
