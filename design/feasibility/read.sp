Read feasibility testbench
* ===========================================================================
* read.sp  Memory cell, hold stage and slice output through one read
* ===========================================================================

.include design/slice_params.spice
.include design/feasibility/amplifier.spice
.include design/feasibility/boot_switch.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* A frame is the write span, the read, a 0.5 ns gap, the memory-cell reset
* and a 1 ns gap. The long run sets read_time to 30 ns and slot_time to
* 60 ns to give the final values of the settling figures.
.param tedge      = 100p
.param t_refresh  = 30n
.param t_start    = 40n
.param write_span = 87.5n
.param read_time  = 8n
.param reset_time = 3n
.param slot_time  = 25n
.param frame_time = {write_span + read_time + 0.5n + reset_time + 1n}
.param read_end   = {write_span + read_time}
.param write_on   = 20n
.param write_len  = 25n
.param t_stop     = {t_start + 2*frame_time + read_end + 0.5n + slot_time + 1n}

* Step of every memory-cell sample, and the write current that gives it on
* the corner's MiM capacitance
.param step       = 0.2
.param mim_unit   = {sw_cap_mim_ca * (5 + sw_cap_mim_dw*1e6)**2}
.param i_write    = {step * cbf_m * mim_unit / write_len}

* Diagnostic variants. hold_alone = 1 drives the read switch from an ideal
* source at the same levels instead of the memory cell. hold_idle_reset = 0
* leaves the hold stage open between its slot and its next read, as first
* built. Each ideal_NAME = 1 keeps that real switch in place but never
* turns it on, and an ideal switch of 10 ohm does its work. ideal_refresh
* shrinks the refresh gates to a thousandth of a unit instead, because
* their leakage is under test, and a gate of no size leaves its internal
* nodes floating.
.param hold_alone      = 0
.param hold_idle_reset = 1
.param ideal_read      = 0
.param ideal_flip      = 0
.param ideal_out       = 0
.param ideal_hold_rst  = 0
.param ideal_cell_rst  = 0
.param ideal_hold_vg   = 0
.param ideal_reset_vg  = 0
.param ideal_refresh   = 0

* ---------------------------------------------------------------------------
* Supplies and levels
* ---------------------------------------------------------------------------

* One supply each, so that the supply current splits by consumer
Vdd_cell  vdd_cell  0  {vdd}
Vdd_hold  vdd_hold  0  {vdd}
Vdd_bias  vdd_bias  0  {vdd}
Vdd_boot  vdd_boot  0  {vdd}
Vsw       vsw       0  {vsw}
Vcm       vcm       0  {vcm}

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* Each cascode gate sits on one cascode unit, diode-connected, over a long
* device in triode. Its length sets the input device's drain margin, and
* the lengths below balance the input and cascode margins of each side at
* slow_hot. The deck prints every margin at both output levels.
.param cell_ibias = 2u
.param hold_ibias = 1u

Ibn_cell   vdd_bias  vbn_cell   {cell_current/cell_nin_m}
Ibnc_cell  vdd_bias  vbnc_cell  {cell_ibias}
Ibpc_cell  vbpc_cell 0          {cell_ibias}
Xbias_cell vbn_cell vbnc_cell vbpc_cell vdd_bias 0 tok_amplifier_bias
+ nin_l={cell_nin_l} ncas_l={cell_ncas_l} pcas_l={cell_pcas_l} ndrop_l=12 pdrop_l=2

Ibn_hold   vdd_bias  vbn_hold   {hold_current/hold_nin_m}
Ibnc_hold  vdd_bias  vbnc_hold  {hold_ibias}
Ibpc_hold  vbpc_hold 0          {hold_ibias}
Xbias_hold vbn_hold vbnc_hold vbpc_hold vdd_bias 0 tok_amplifier_bias
+ nin_l={hold_nin_l} ncas_l={hold_ncas_l} pcas_l={hold_pcas_l} ndrop_l=20 pdrop_l=8

* ---------------------------------------------------------------------------
* Memory cell
* ---------------------------------------------------------------------------

Xcell    vg out gn_cell gp_cell vbn_cell vbnc_cell vbpc_cell g_refresh g_refreshb vdd_cell 0 tok_amplifier
+ nin_m={cell_nin_m} nin_l={cell_nin_l} ncas_m={cell_ncas_m} ncas_l={cell_ncas_l}
+ pcas_m={cell_pcas_m} pcas_l={cell_pcas_l} pin_m={cell_pin_m} pin_l={cell_pin_l}
+ cls_m={cell_cls_m} refresh_m={refresh_m*(1-ideal_refresh) + 1e-3*ideal_refresh}
XCBF     out vg sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={cbf_m}

* Reset of both plates
XMRSTVG  vg g_rst_vg vsw 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 m={reset_vg_m}
Xcellrst vcm out on_cell_rst onb_cell_rst vdd_boot 0 tok_boot_switch
+ switch_m={boot_reset_m} cap_m={boot_cap_m} aux_m={boot_aux_m} discharge_m={boot_discharge_m}

* Write through the write switch from a summation node of 0.12 pF, which
* the 1 Gohm resistor holds at vsw while the switch is open
XMWRITE  vg g_write sum 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 m={write_m}
Csum     sum 0 0.12p
Rsum     sum vsw 1g
Iwrite   0 sum PWL(0 0
+ {t_start+write_on} 0 {t_start+write_on+tedge} {i_write}
+ {t_start+write_on+write_len} {i_write} {t_start+write_on+write_len+tedge} 0
+ {t_start+frame_time+write_on} 0 {t_start+frame_time+write_on+tedge} {-i_write}
+ {t_start+frame_time+write_on+write_len} {-i_write}
+ {t_start+frame_time+write_on+write_len+tedge} 0
+ {t_start+2*frame_time+write_on} 0 {t_start+2*frame_time+write_on+tedge} {i_write}
+ {t_start+2*frame_time+write_on+write_len} {i_write}
+ {t_start+2*frame_time+write_on+write_len+tedge} 0)

* ---------------------------------------------------------------------------
* Hold stage
* ---------------------------------------------------------------------------

* Source of the read, the memory cell or the ideal levels
.model sw_ideal sw vt=0.5 vh=0.1 ron=10 roff=1e15
Scell    out  read_in c_from_cell 0 sw_ideal
Sideal   held read_in c_from_held 0 sw_ideal
Vcfc     c_from_cell 0 {1-hold_alone}
Vcfh     c_from_held 0 {hold_alone}
Vheld    held 0 PWL(0 {vcm-step}
+ {t_start+frame_time} {vcm-step} {t_start+frame_time+tedge} {vcm+step}
+ {t_start+2*frame_time} {vcm+step} {t_start+2*frame_time+tedge} {vcm-step})

Xread    read_in chl on_read onb_read vdd_boot 0 tok_boot_switch
+ switch_m={boot_read_m} cap_m={boot_cap_m} aux_m={boot_aux_m} discharge_m={boot_discharge_m}
XCH      chl vgh sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={ch_m}
XMHOLDVG vgh g_hold_vg vsw 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 m={hold_vg_m}

Xhold    vgh hout gn_hold gp_hold vbn_hold vbnc_hold vbpc_hold g_refresh g_refreshb vdd_hold 0 tok_amplifier
+ nin_m={hold_nin_m} nin_l={hold_nin_l} ncas_m={hold_ncas_m} ncas_l={hold_ncas_l}
+ pcas_m={hold_pcas_m} pcas_l={hold_pcas_l} pin_m={hold_pin_m} pin_l={hold_pin_l}
+ cls_m={hold_cls_m} refresh_m={refresh_m*(1-ideal_refresh) + 1e-3*ideal_refresh}
Xholdrst vcm hout on_hold_rst onb_hold_rst vdd_boot 0 tok_boot_switch
+ switch_m={boot_reset_m} cap_m={boot_cap_m} aux_m={boot_aux_m} discharge_m={boot_discharge_m}
Xflip    hout chl on_flip onb_flip vdd_boot 0 tok_boot_switch
+ switch_m={boot_flip_m} cap_m={boot_cap_m} aux_m={boot_aux_m} discharge_m={boot_discharge_m}
Xout     hout load on_out onb_out vdd_boot 0 tok_boot_switch
+ switch_m={boot_out_m} cap_m={boot_cap_m} aux_m={boot_aux_m} discharge_m={boot_discharge_m}

* Slice output, preset to the opposite sample before each slot as the
* other hold stage would leave it
Cload    load 0 0.5p
Spreset  load preset p_preset 0 sw_ideal
Vpreset  preset 0 PWL(0 {vcm+step}
+ {t_start+frame_time} {vcm+step} {t_start+frame_time+tedge} {vcm-step}
+ {t_start+2*frame_time} {vcm-step} {t_start+2*frame_time+tedge} {vcm+step})

* ---------------------------------------------------------------------------
* Phases
* ---------------------------------------------------------------------------

* Phases run from 0 to 1 with 100 ps edges and repeat every frame. Each
* named time is the start of an edge.
.param t_reset = {t_start - reset_time - 1n}
.param t_read  = {t_start + write_span}
.param t_slot  = {t_start + read_end + 0.5n}
.param t_hold  = {t_read - hold_idle_reset*(t_read - t_slot - slot_time - 0.5n + frame_time)}
Vp_refresh  p_refresh  0 PWL(0 1 {t_refresh} 1 {t_refresh+tedge} 0)
Vp_write    p_write    0 PULSE(0 1 {t_start+write_on-0.5n} {tedge} {tedge}
+ {write_len+0.9n} {frame_time})
Vp_rst_vg   p_rst_vg   0 PULSE(0 1 {t_reset} {tedge} {tedge} {reset_time-0.3n} {frame_time})
Vp_cell_rst p_cell_rst 0 PULSE(0 1 {t_reset} {tedge} {tedge} {reset_time-tedge} {frame_time})
Vp_hold_vg  p_hold_vg  0 PULSE(0 1 {t_hold} {tedge} {tedge} {t_read+read_time-t_hold-tedge} {frame_time})
Vp_read     p_read     0 PULSE(0 1 {t_read} {tedge} {tedge} {read_time+0.1n} {frame_time})
Vp_hold_rst p_hold_rst 0 PULSE(0 1 {t_hold} {tedge} {tedge} {t_read+read_time-t_hold+0.1n} {frame_time})
Vp_hold_in  p_hold_in  0 PWL(0 0 {t_refresh} 0 {t_refresh+tedge} {hold_idle_reset}
+ {t_hold} {hold_idle_reset} {t_hold+tedge} 0)
Vp_slot     p_slot     0 PULSE(0 1 {t_slot} {tedge} {tedge} {slot_time-tedge} {frame_time})
Vp_preset   p_preset   0 PULSE(0 1 {t_read+read_time-2.5n} {tedge} {tedge} {2.7n} {frame_time})

* Gate drives. VG and VGH are held in park refresh too.
Bg_refresh   g_refresh    0 V = {vdd} * v(p_refresh)
Bg_refreshb  g_refreshb   0 V = {vdd} * (1 - v(p_refresh))
Bg_write     g_write      0 V = {vdd} * v(p_write)
Bg_rst_vg    g_rst_vg     0 V = {vdd*(1-ideal_reset_vg)} * max(v(p_rst_vg), v(p_refresh))
Bg_hold_vg   g_hold_vg    0 V = {vdd*(1-ideal_hold_vg)} * max(max(v(p_hold_vg), v(p_hold_in)), v(p_refresh))
Bon_read     on_read      0 V = {vdd*(1-ideal_read)} * v(p_read)
Bonb_read    onb_read     0 V = {vdd} - v(on_read)
Bon_cell_rst on_cell_rst  0 V = {vdd*(1-ideal_cell_rst)} * v(p_cell_rst)
Bonb_cell_rst onb_cell_rst 0 V = {vdd} - v(on_cell_rst)
Bon_hold_rst on_hold_rst  0 V = {vdd*(1-ideal_hold_rst)} * max(v(p_hold_rst), v(p_hold_in))
Bonb_hold_rst onb_hold_rst 0 V = {vdd} - v(on_hold_rst)
Bon_flip     on_flip      0 V = {vdd*(1-ideal_flip)} * v(p_slot)
Bonb_flip    onb_flip     0 V = {vdd} - v(on_flip)
Bon_out      on_out       0 V = {vdd*(1-ideal_out)} * v(p_slot)
Bonb_out     onb_out      0 V = {vdd} - v(on_out)

* Ideal switches of the diagnostic variants
Bc_rst_vg    c_rst_vg     0 V = {ideal_reset_vg} * max(v(p_rst_vg), v(p_refresh))
Bc_hold_vg   c_hold_vg    0 V = {ideal_hold_vg} * max(max(v(p_hold_vg), v(p_hold_in)), v(p_refresh))
Bc_read      c_read       0 V = {ideal_read} * v(p_read)
Bc_cell_rst  c_cell_rst   0 V = {ideal_cell_rst} * v(p_cell_rst)
Bc_hold_rst  c_hold_rst   0 V = {ideal_hold_rst} * max(v(p_hold_rst), v(p_hold_in))
Bc_flip      c_flip       0 V = {ideal_flip} * v(p_slot)
Bc_out       c_out        0 V = {ideal_out} * v(p_slot)
Bc_refresh   c_refresh    0 V = {ideal_refresh} * v(p_refresh)
Srst_vg      vg      vsw  c_rst_vg   0 sw_ideal
Shold_vg     vgh     vsw  c_hold_vg  0 sw_ideal
Sread        read_in chl  c_read     0 sw_ideal
Scell_rst    vcm     out  c_cell_rst 0 sw_ideal
Shold_rst    vcm     hout c_hold_rst 0 sw_ideal
Sflip        hout    chl  c_flip     0 sw_ideal
Sout         hout    load c_out      0 sw_ideal
Sgn_cell     gn_cell vbn_cell  c_refresh 0 sw_ideal
Sgp_cell     gp_cell out       c_refresh 0 sw_ideal
Sgn_hold     gn_hold vbn_hold  c_refresh 0 sw_ideal
Sgp_hold     gp_hold hout      c_refresh 0 sw_ideal

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

* Frame 1 holds the +0.2 V sample and frame 2 the -0.2 V one, so frame 1
* reads a rising step onto CH and drives a rising step onto the output
.csparam t_start    = {t_start}
.csparam frame_time = {frame_time}
.csparam read_end   = {read_end}
.csparam write_span = {write_span}
.csparam slot_time  = {slot_time}
.csparam tedge      = {tedge}
.csparam t_stop     = {t_stop}
.csparam mim_unit   = {mim_unit}
.csparam ch_c       = {ch_m * mim_unit}
.csparam hold_cls_c = {hold_cls_m * mim_unit}

.options reltol=1e-4 method=gear
.control
save all @m.xcell.xmnin.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xmnin.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xmncas.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xmncas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell.xmpcas.msky130_fd_pr__pfet_01v8[vds] @m.xcell.xmpcas.msky130_fd_pr__pfet_01v8[vdsat] @m.xcell.xmpin.msky130_fd_pr__pfet_01v8[vds] @m.xcell.xmpin.msky130_fd_pr__pfet_01v8[vdsat] @m.xhold.xmnin.msky130_fd_pr__nfet_01v8[vds] @m.xhold.xmnin.msky130_fd_pr__nfet_01v8[vdsat] @m.xhold.xmncas.msky130_fd_pr__nfet_01v8[vds] @m.xhold.xmncas.msky130_fd_pr__nfet_01v8[vdsat] @m.xhold.xmpcas.msky130_fd_pr__pfet_01v8[vds] @m.xhold.xmpcas.msky130_fd_pr__pfet_01v8[vdsat] @m.xhold.xmpin.msky130_fd_pr__pfet_01v8[vds] @m.xhold.xmpin.msky130_fd_pr__pfet_01v8[vdsat]
tran 10p $&t_stop 0 20p

* Edges and ends of each window
let read_edge_rise  = t_start + frame_time + write_span + tedge/2
let read_end_rise   = t_start + frame_time + read_end
let read_edge_fall  = read_edge_rise + frame_time
let read_end_fall   = read_end_rise + frame_time
let out_edge_rise   = read_end_rise + 0.5n + tedge/2
let out_end_rise    = read_end_rise + 0.5n + slot_time
let out_edge_fall   = out_edge_rise + frame_time
let out_end_fall    = out_end_rise + frame_time
let read_edge_rise_ns = 1e9 * read_edge_rise
let read_end_rise_ns  = 1e9 * read_end_rise
let read_edge_fall_ns = 1e9 * read_edge_fall
let read_end_fall_ns  = 1e9 * read_end_fall
let out_edge_rise_ns  = 1e9 * out_edge_rise
let out_end_rise_ns   = 1e9 * out_end_rise
let out_edge_fall_ns  = 1e9 * out_edge_fall
let out_end_fall_ns   = 1e9 * out_end_fall
print read_edge_rise_ns read_end_rise_ns read_edge_fall_ns read_end_fall_ns
print out_edge_rise_ns out_end_rise_ns out_edge_fall_ns out_end_fall_ns

* Levels at the end of each read and slot
let ch = v(chl) - v(vgh)
meas tran cell_plus_v  find v(read_in) at=$&read_end_rise
meas tran cell_minus_v find v(read_in) at=$&read_end_fall
meas tran ch_plus_v    find ch         at=$&read_end_rise
meas tran ch_minus_v   find ch         at=$&read_end_fall
meas tran out_plus_v   find v(load)    at=$&out_end_rise
meas tran out_minus_v  find v(load)    at=$&out_end_fall
print cell_plus_v cell_minus_v ch_plus_v ch_minus_v out_plus_v out_minus_v

* Static gain and offset from the memory-cell output to the slice output
let static_gain = (out_plus_v - out_minus_v) / (cell_plus_v - cell_minus_v)
let static_gain_error_pct = 100 * (static_gain - 1)
let static_offset_mv = 1000 * ((out_plus_v + out_minus_v) - (cell_plus_v + cell_minus_v)) / 2
print static_gain static_gain_error_pct static_offset_mv

* Supply current over frame 1
let frame_from = t_start + frame_time
let frame_to   = t_start + 2 * frame_time
meas tran i_cell_avg avg i(vdd_cell) from=$&frame_from to=$&frame_to
meas tran i_hold_avg avg i(vdd_hold) from=$&frame_from to=$&frame_to
meas tran i_bias_avg avg i(vdd_bias) from=$&frame_from to=$&frame_to
meas tran i_boot_avg avg i(vdd_boot) from=$&frame_from to=$&frame_to
let supply_cell_ua = -1e6 * i_cell_avg
let supply_hold_ua = -1e6 * i_hold_avg
let supply_bias_ua = -1e6 * i_bias_avg
let supply_boot_ua = -1e6 * i_boot_avg
let supply_total_ua = supply_cell_ua + supply_hold_ua + supply_bias_ua + supply_boot_ua
print supply_cell_ua supply_hold_ua supply_bias_ua supply_boot_ua supply_total_ua

* Saturation margin, |vds| - |vdsat|, of each amplifier device at the two
* output levels, the memory cell at the end of its reads and the hold
* amplifier at the end of its slots
let margin_cell_nin = abs(@m.xcell.xmnin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcell.xmnin.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_cell_nin_a find margin_cell_nin at=$&read_end_rise
meas tran margin_cell_nin_b find margin_cell_nin at=$&read_end_fall
let cell_margin_nin_mv = 500 * (margin_cell_nin_a + margin_cell_nin_b - abs(margin_cell_nin_a - margin_cell_nin_b))
let margin_cell_ncas = abs(@m.xcell.xmncas.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcell.xmncas.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_cell_ncas_a find margin_cell_ncas at=$&read_end_rise
meas tran margin_cell_ncas_b find margin_cell_ncas at=$&read_end_fall
let cell_margin_ncas_mv = 500 * (margin_cell_ncas_a + margin_cell_ncas_b - abs(margin_cell_ncas_a - margin_cell_ncas_b))
let margin_cell_pcas = abs(@m.xcell.xmpcas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcell.xmpcas.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_cell_pcas_a find margin_cell_pcas at=$&read_end_rise
meas tran margin_cell_pcas_b find margin_cell_pcas at=$&read_end_fall
let cell_margin_pcas_mv = 500 * (margin_cell_pcas_a + margin_cell_pcas_b - abs(margin_cell_pcas_a - margin_cell_pcas_b))
let margin_cell_pin = abs(@m.xcell.xmpin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcell.xmpin.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_cell_pin_a find margin_cell_pin at=$&read_end_rise
meas tran margin_cell_pin_b find margin_cell_pin at=$&read_end_fall
let cell_margin_pin_mv = 500 * (margin_cell_pin_a + margin_cell_pin_b - abs(margin_cell_pin_a - margin_cell_pin_b))
let margin_hold_nin = abs(@m.xhold.xmnin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhold.xmnin.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_hold_nin_a find margin_hold_nin at=$&out_end_rise
meas tran margin_hold_nin_b find margin_hold_nin at=$&out_end_fall
let hold_margin_nin_mv = 500 * (margin_hold_nin_a + margin_hold_nin_b - abs(margin_hold_nin_a - margin_hold_nin_b))
let margin_hold_ncas = abs(@m.xhold.xmncas.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhold.xmncas.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_hold_ncas_a find margin_hold_ncas at=$&out_end_rise
meas tran margin_hold_ncas_b find margin_hold_ncas at=$&out_end_fall
let hold_margin_ncas_mv = 500 * (margin_hold_ncas_a + margin_hold_ncas_b - abs(margin_hold_ncas_a - margin_hold_ncas_b))
let margin_hold_pcas = abs(@m.xhold.xmpcas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhold.xmpcas.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_hold_pcas_a find margin_hold_pcas at=$&out_end_rise
meas tran margin_hold_pcas_b find margin_hold_pcas at=$&out_end_fall
let hold_margin_pcas_mv = 500 * (margin_hold_pcas_a + margin_hold_pcas_b - abs(margin_hold_pcas_a - margin_hold_pcas_b))
let margin_hold_pin = abs(@m.xhold.xmpin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhold.xmpin.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_hold_pin_a find margin_hold_pin at=$&out_end_rise
meas tran margin_hold_pin_b find margin_hold_pin at=$&out_end_fall
let hold_margin_pin_mv = 500 * (margin_hold_pin_a + margin_hold_pin_b - abs(margin_hold_pin_a - margin_hold_pin_b))
print cell_margin_nin_mv cell_margin_ncas_mv cell_margin_pcas_mv cell_margin_pin_mv
print hold_margin_nin_mv hold_margin_ncas_mv hold_margin_pcas_mv hold_margin_pin_mv

* Hold output between slot 1 and read 2, which the design holds at vcm
let idle_from = t_start + frame_time + read_end + 0.5n + slot_time
let idle_to   = t_start + 2 * frame_time + write_span
meas tran hold_idle_avg avg v(hout) from=$&idle_from to=$&idle_to
let hold_idle_v = hold_idle_avg
print hold_idle_v

* Hold amplifier's pfet input gate at the end of each read, where VGH sits
* at vsw, so that a change between reads is charge on GP
meas tran hold_gp_rise_v find v(gp_hold) at=$&read_end_rise
meas tran hold_gp_fall_v find v(gp_hold) at=$&read_end_fall
let hold_gp_change_mv = 1000 * (hold_gp_fall_v - hold_gp_rise_v)
print hold_gp_change_mv

* Waveforms for the settling and stress figures
set wr_vecnames
set wr_singlescale
wrdata settle.txt ch v(load)
wrdata stress.txt v(p_refresh) v(p_write) v(p_preset) v(vdd_boot) v(vcm) v(read_in) v(out) v(chl) v(hout) v(load) v(on_read) v(onb_read) v(on_cell_rst) v(onb_cell_rst) v(on_hold_rst) v(onb_hold_rst) v(on_flip) v(onb_flip) v(on_out) v(onb_out) v(xread.g) v(xread.cb) v(xread.ct) v(xread.x) v(xread.y) v(xcellrst.g) v(xcellrst.cb) v(xcellrst.ct) v(xcellrst.x) v(xcellrst.y) v(xholdrst.g) v(xholdrst.cb) v(xholdrst.ct) v(xholdrst.x) v(xholdrst.y) v(xflip.g) v(xflip.cb) v(xflip.ct) v(xflip.x) v(xflip.y) v(xout.g) v(xout.cb) v(xout.ct) v(xout.x) v(xout.y)

* Hold amplifier's input devices in park refresh, where it is balanced
op
let hold_gm_n_us  = 1e6 * @m.xhold.xmnin.msky130_fd_pr__nfet_01v8[gm]
let hold_gm_p_us  = 1e6 * @m.xhold.xmpin.msky130_fd_pr__pfet_01v8[gm]
let hold_cgg_n_ff = 1e15 * @m.xhold.xmnin.msky130_fd_pr__nfet_01v8[cgg]
let hold_cgg_p_ff = 1e15 * @m.xhold.xmpin.msky130_fd_pr__pfet_01v8[cgg]
let ch_ff         = 1e15 * ch_c
let hold_cls_ff   = 1e15 * hold_cls_c
print hold_gm_n_us hold_gm_p_us hold_cgg_n_ff hold_cgg_p_ff ch_ff hold_cls_ff
.endc
.end
