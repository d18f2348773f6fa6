Bias design study
* ===========================================================================
* bias.sp  Bias block driving both amplifiers in park refresh
* ===========================================================================

* The runner puts the corner's model lines and the bias netlist ahead of
* this deck, whose title line it drops.
.include design/slice_params.spice
.include design/feasibility/amplifier.spice

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

.param iref  = 2.5u
.param swing = 0.2

* One supply each, so that the supply current splits by consumer
Vbias  vdd_bias  0  {vdd}
Vcell  vdd_cell  0  {vdd}
Vhold  vdd_hold  0  {vdd}
Vvdd   vdd       0  {vdd}
Vvg    vg        0  {vsw}
Iref   vdd_bias  iref  {iref}

* Sized amplifier currents, as nodes that the control block can read
Vsized_cell  sized_cell  0  {cell_current}
Vsized_hold  sized_hold  0  {hold_current}

Xbias iref vbn_cell vbnc_cell vbpc_cell vbn_hold vbnc_hold vbpc_hold vdd_bias 0 tok_bias

* ---------------------------------------------------------------------------
* Amplifiers
* ---------------------------------------------------------------------------

* Park refresh: GN takes VBN and GP the output, so the nfet input sets the
* current and the pfet input the output level
Xcell  vg out_cell gn_cell gp_cell vbn_cell vbnc_cell vbpc_cell vdd 0 vdd_cell 0 tok_amplifier
+ nin_m={cell_nin_m} nin_l={cell_nin_l} ncas_m={cell_ncas_m} ncas_l={cell_ncas_l} pcas_m={cell_pcas_m} pcas_l={cell_pcas_l} pin_m={cell_pin_m} pin_l={cell_pin_l} cls_m={cell_cls_m}
Xhold  vg out_hold gn_hold gp_hold vbn_hold vbnc_hold vbpc_hold vdd 0 vdd_hold 0 tok_amplifier
+ nin_m={hold_nin_m} nin_l={hold_nin_l} ncas_m={hold_ncas_m} ncas_l={hold_ncas_l} pcas_m={hold_pcas_m} pcas_l={hold_pcas_l} pin_m={hold_pin_m} pin_l={hold_pin_l} cls_m={hold_cls_m}

* The same amplifiers with the output held at vdd/2, vdd/2 - swing and
* vdd/2 + swing. Each keeps the gates of refresh, as the level-shift
* capacitors do once refresh ends. The input drain voltages are read at
* vdd/2 here, because Xcell and Xhold settle their outputs away from it.
Egp_cell  gp_cell_copy  0  gp_cell  0  1
Egp_hold  gp_hold_copy  0  gp_hold  0  1
Vmid      out_mid       0  {vdd/2}
Vlow      out_low       0  {vdd/2 - swing}
Vhigh     out_high      0  {vdd/2 + swing}
Xcell_mid  vg out_mid vbn_cell gp_cell_copy vbn_cell vbnc_cell vbpc_cell 0 vdd vdd 0 tok_amplifier
+ nin_m={cell_nin_m} nin_l={cell_nin_l} ncas_m={cell_ncas_m} ncas_l={cell_ncas_l} pcas_m={cell_pcas_m} pcas_l={cell_pcas_l} pin_m={cell_pin_m} pin_l={cell_pin_l} cls_m={cell_cls_m}
Xcell_low  vg out_low vbn_cell gp_cell_copy vbn_cell vbnc_cell vbpc_cell 0 vdd vdd 0 tok_amplifier
+ nin_m={cell_nin_m} nin_l={cell_nin_l} ncas_m={cell_ncas_m} ncas_l={cell_ncas_l} pcas_m={cell_pcas_m} pcas_l={cell_pcas_l} pin_m={cell_pin_m} pin_l={cell_pin_l} cls_m={cell_cls_m}
Xcell_high  vg out_high vbn_cell gp_cell_copy vbn_cell vbnc_cell vbpc_cell 0 vdd vdd 0 tok_amplifier
+ nin_m={cell_nin_m} nin_l={cell_nin_l} ncas_m={cell_ncas_m} ncas_l={cell_ncas_l} pcas_m={cell_pcas_m} pcas_l={cell_pcas_l} pin_m={cell_pin_m} pin_l={cell_pin_l} cls_m={cell_cls_m}
Xhold_mid  vg out_mid vbn_hold gp_hold_copy vbn_hold vbnc_hold vbpc_hold 0 vdd vdd 0 tok_amplifier
+ nin_m={hold_nin_m} nin_l={hold_nin_l} ncas_m={hold_ncas_m} ncas_l={hold_ncas_l} pcas_m={hold_pcas_m} pcas_l={hold_pcas_l} pin_m={hold_pin_m} pin_l={hold_pin_l} cls_m={hold_cls_m}
Xhold_low  vg out_low vbn_hold gp_hold_copy vbn_hold vbnc_hold vbpc_hold 0 vdd vdd 0 tok_amplifier
+ nin_m={hold_nin_m} nin_l={hold_nin_l} ncas_m={hold_ncas_m} ncas_l={hold_ncas_l} pcas_m={hold_pcas_m} pcas_l={hold_pcas_l} pin_m={hold_pin_m} pin_l={hold_pin_l} cls_m={hold_cls_m}
Xhold_high  vg out_high vbn_hold gp_hold_copy vbn_hold vbnc_hold vbpc_hold 0 vdd vdd 0 tok_amplifier
+ nin_m={hold_nin_m} nin_l={hold_nin_l} ncas_m={hold_ncas_m} ncas_l={hold_ncas_l} pcas_m={hold_pcas_m} pcas_l={hold_pcas_l} pin_m={hold_pin_m} pin_l={hold_pin_l} cls_m={hold_cls_m}

.control
op

* Supplies
let supply_ua    = -1e6 * i(vbias)
let amp_cell_ua  = -1e6 * i(vcell)
let amp_hold_ua  = -1e6 * i(vhold)
let sized_cell_ua = 1e6 * v(sized_cell)
let sized_hold_ua = 1e6 * v(sized_hold)
print supply_ua amp_cell_ua amp_hold_ua sized_cell_ua sized_hold_ua

* Branch currents
let pdiode_ua = 1e6 * abs(@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id])
let replica_cell_ua = 1e6 * abs(@m.xbias.xmrinc.msky130_fd_pr__nfet_01v8[id])
let replica_hold_ua = 1e6 * abs(@m.xbias.xmrinh.msky130_fd_pr__nfet_01v8[id])
let gate_n_cell_ua = 1e6 * abs(@m.xbias.xmgnc.msky130_fd_pr__nfet_01v8[id])
let gate_n_hold_ua = 1e6 * abs(@m.xbias.xmgnh.msky130_fd_pr__nfet_01v8[id])
let gate_p_cell_ua = 1e6 * abs(@m.xbias.xmgpc.msky130_fd_pr__pfet_01v8[id])
let gate_p_hold_ua = 1e6 * abs(@m.xbias.xmgph.msky130_fd_pr__pfet_01v8[id])
print pdiode_ua replica_cell_ua replica_hold_ua gate_n_cell_ua gate_n_hold_ua gate_p_cell_ua gate_p_hold_ua

* Bias voltages
let vbn_cell_v = v(vbn_cell)
let vbnc_cell_v = v(vbnc_cell)
let vbpc_cell_v = v(vbpc_cell)
let vbn_hold_v = v(vbn_hold)
let vbnc_hold_v = v(vbnc_hold)
let vbpc_hold_v = v(vbpc_hold)
print vbn_cell_v vbnc_cell_v vbpc_cell_v vbn_hold_v vbnc_hold_v vbpc_hold_v

* Saturation margins, |vds| - |vdsat|, at both output levels
let cell_low_nin_mv = 1e3 * (abs(@m.xcell_low.xmnin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcell_low.xmnin.msky130_fd_pr__nfet_01v8[vdsat]))
let cell_low_ncas_mv = 1e3 * (abs(@m.xcell_low.xmncas.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcell_low.xmncas.msky130_fd_pr__nfet_01v8[vdsat]))
let cell_low_pcas_mv = 1e3 * (abs(@m.xcell_low.xmpcas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcell_low.xmpcas.msky130_fd_pr__pfet_01v8[vdsat]))
let cell_low_pin_mv = 1e3 * (abs(@m.xcell_low.xmpin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcell_low.xmpin.msky130_fd_pr__pfet_01v8[vdsat]))
let cell_high_nin_mv = 1e3 * (abs(@m.xcell_high.xmnin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcell_high.xmnin.msky130_fd_pr__nfet_01v8[vdsat]))
let cell_high_ncas_mv = 1e3 * (abs(@m.xcell_high.xmncas.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcell_high.xmncas.msky130_fd_pr__nfet_01v8[vdsat]))
let cell_high_pcas_mv = 1e3 * (abs(@m.xcell_high.xmpcas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcell_high.xmpcas.msky130_fd_pr__pfet_01v8[vdsat]))
let cell_high_pin_mv = 1e3 * (abs(@m.xcell_high.xmpin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcell_high.xmpin.msky130_fd_pr__pfet_01v8[vdsat]))
let hold_low_nin_mv = 1e3 * (abs(@m.xhold_low.xmnin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhold_low.xmnin.msky130_fd_pr__nfet_01v8[vdsat]))
let hold_low_ncas_mv = 1e3 * (abs(@m.xhold_low.xmncas.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhold_low.xmncas.msky130_fd_pr__nfet_01v8[vdsat]))
let hold_low_pcas_mv = 1e3 * (abs(@m.xhold_low.xmpcas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhold_low.xmpcas.msky130_fd_pr__pfet_01v8[vdsat]))
let hold_low_pin_mv = 1e3 * (abs(@m.xhold_low.xmpin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhold_low.xmpin.msky130_fd_pr__pfet_01v8[vdsat]))
let hold_high_nin_mv = 1e3 * (abs(@m.xhold_high.xmnin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhold_high.xmnin.msky130_fd_pr__nfet_01v8[vdsat]))
let hold_high_ncas_mv = 1e3 * (abs(@m.xhold_high.xmncas.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhold_high.xmncas.msky130_fd_pr__nfet_01v8[vdsat]))
let hold_high_pcas_mv = 1e3 * (abs(@m.xhold_high.xmpcas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhold_high.xmpcas.msky130_fd_pr__pfet_01v8[vdsat]))
let hold_high_pin_mv = 1e3 * (abs(@m.xhold_high.xmpin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhold_high.xmpin.msky130_fd_pr__pfet_01v8[vdsat]))
print cell_low_nin_mv cell_low_ncas_mv cell_low_pcas_mv cell_low_pin_mv
print cell_high_nin_mv cell_high_ncas_mv cell_high_pcas_mv cell_high_pin_mv
print hold_low_nin_mv hold_low_ncas_mv hold_low_pcas_mv hold_low_pin_mv
print hold_high_nin_mv hold_high_ncas_mv hold_high_pcas_mv hold_high_pin_mv

* Input drain voltages, |vds|, with the output at vdd/2
let cell_nin_vds_v = abs(@m.xcell_mid.xmnin.msky130_fd_pr__nfet_01v8[vds])
let cell_pin_vds_v = abs(@m.xcell_mid.xmpin.msky130_fd_pr__pfet_01v8[vds])
let hold_nin_vds_v = abs(@m.xhold_mid.xmnin.msky130_fd_pr__nfet_01v8[vds])
let hold_pin_vds_v = abs(@m.xhold_mid.xmpin.msky130_fd_pr__pfet_01v8[vds])
print cell_nin_vds_v cell_pin_vds_v hold_nin_vds_v hold_pin_vds_v
.endc

.end
