Bias and amplifier supply testbench
* ===========================================================================
* bias.sp  Bias currents and the amplifier currents they set
* ===========================================================================

* The reference comes from outside the slice. The amplifiers sit in park
* refresh, where each level shift takes its bias, with their virtual grounds
* at vsw as the slice's reset switches hold them.
.include design/slice_params.spice

.param iref = 2.5u

* ---------------------------------------------------------------------------
* Supplies, one a consumer
* ---------------------------------------------------------------------------

Vbias    vdd_bias  0  {vdd}
Vcell    vdd_cell  0  {vdd}
Vhold    vdd_hold  0  {vdd}
Vref     vdd_ref   0  {vdd}
Vvsw     vsw       0  {vsw}
Vhigh    high      0  {vdd}

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

Iref     vdd_ref   iref  {iref}
Xbias    iref vbn_cell vbnc_cell vbpc_cell vbn_hold vbnc_hold vbpc_hold vdd_bias 0 tok_bias

* ---------------------------------------------------------------------------
* Amplifiers in park refresh
* ---------------------------------------------------------------------------

Xcell    vsw out_cell vbn_cell vbnc_cell vbpc_cell high 0 vdd_cell 0 tok_amp_cell
Xhold    vsw out_hold sout 0 high vbn_hold vbnc_hold vbpc_hold high 0 vdd_hold 0 tok_amp_hold
Cload    sout  0  0.5p

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

.control
op
let bias_supply_ua = -1e6 * (i(vbias) + i(vref))
let cell_supply_ua = -1e6 * i(vcell)
let hold_supply_ua = -1e6 * i(vhold)
let cell_output_v  = v(out_cell)
let hold_output_v  = v(out_hold)
print bias_supply_ua cell_supply_ua hold_supply_ua cell_output_v hold_output_v
.endc
.end
