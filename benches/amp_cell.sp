Memory-cell amplifier testbench
* ===========================================================================
* amp_cell.sp  Gain, gain error, read settling and supply of tok_amp_cell
* ===========================================================================

.include design/slice_params.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* The run starts from an operating point with refresh on, which is the end
* of a park refresh of any length. Each named time is the start of an edge.
.param tedge      = 100p
.param t_refresh  = 20n
.param t_reset1   = 25n
.param t_sampled  = 60n
.param t_force    = 62n
.param t_step     = 1700n
.param t_open_end = 3300n
.param slot       = 25n
.param pulse_len  = 10n
.param read_len   = 40n
.param reset_len  = 3n
.param t_reset2   = {t_open_end + 10n}
.param t_pulses   = {t_reset2 + 10n}
.param t_reset3   = {t_pulses + 6*slot + 5n}
.param t_read1    = {t_reset3 + 35n}
.param t_reset4   = {t_read1 + read_len + 5n}
.param t_read2    = {t_reset4 + 35n}
.param t_stop     = {t_read2 + read_len}

* ---------------------------------------------------------------------------
* Levels and capacitors
* ---------------------------------------------------------------------------

* CBF is cbf_m MiM units of the kit's model, whose value at the corner
* follows from the same model parameters
.param mim_unit   = {sw_cap_mim_ca * (5 + sw_cap_mim_dw*1e6)**2}
.param cbf        = {cbf_m * mim_unit}
.param open_step  = 1m
.param gain_step  = 0.04
.param swing_half = 0.2
.param read_level = 0.2

* What the slice joins to each node and no cell of the bench holds, from
* the sizing (Tokmere Slice Sizing, Section 4.5): the summation node hung on
* the virtual ground while writing, the off write and reset switches and
* routing on the virtual ground, the off output-reset switch, the bottom
* plate of CBF and routing on the output, and on CH the bottom plate,
* routing and the off read and flip switches of the other side

Vdd_cell  vdd_cell  0  {vdd}
Vdd_hold  vdd_hold  0  {vdd}
Vdd_bias  vdd_bias  0  {vdd}
Vdd_boot  vdd_boot  0  {vdd}
Vsw       vsw       0  {vsw}
Vcm       vcm       0  {vcm}

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* The slice's own bias from its 2.5 uA reference
.param iref = 2.5u

Iref      vdd_bias  iref  {iref}
Xbias     iref vbn vbnc vbpc vbn_hold vbnc_hold vbpc_hold vdd_bias 0 tok_bias

* ---------------------------------------------------------------------------
* Memory cell
* ---------------------------------------------------------------------------

Xdut      vg out vbn vbnc vbpc refresh refreshb vdd_cell 0 tok_amp_cell
XCBF      out vg sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={cbf_m}
Cvg       vg  0  {load_cell_vg}
Cout      out 0  {load_cell_out}

* Resets and write
.model sw_ideal sw vt=0.5 vh=0.1 ron=10 roff=1e15
Srst_vg   vg    vsw   p_vg    0 sw_ideal
Srst_out  out   vcm   p_reset 0 sw_ideal
Swrite    vg    node  p_write 0 sw_ideal
Cnode     node  0     {load_node}
Rnode     node  vsw   1g

* Charge steps, each moving the output by its step on CBF
Iq1  vg 0 PULSE(0 {-(swing_half+gain_step/2)*cbf/pulse_len} {t_pulses} {tedge} {tedge} {pulse_len-tedge} 1)
Iq2  vg 0 PULSE(0 {gain_step*cbf/pulse_len} {t_pulses+slot} {tedge} {tedge} {pulse_len-tedge} 1)
Iq3  vg 0 PULSE(0 {(swing_half-gain_step)*cbf/pulse_len} {t_pulses+2*slot} {tedge} {tedge} {pulse_len-tedge} 1)
Iq4  vg 0 PULSE(0 {gain_step*cbf/pulse_len} {t_pulses+3*slot} {tedge} {tedge} {pulse_len-tedge} 1)
Iq5  vg 0 PULSE(0 {(swing_half-gain_step)*cbf/pulse_len} {t_pulses+4*slot} {tedge} {tedge} {pulse_len-tedge} 1)
Iq6  vg 0 PULSE(0 {gain_step*cbf/pulse_len} {t_pulses+5*slot} {tedge} {tedge} {pulse_len-tedge} 1)
Iq7  vg 0 PULSE(0 {read_level*cbf/pulse_len} {t_reset3+10n} {tedge} {tedge} {pulse_len-tedge} 1)
Iq8  vg 0 PULSE(0 {-read_level*cbf/pulse_len} {t_reset4+10n} {tedge} {tedge} {pulse_len-tedge} 1)

* Open loop. The virtual ground's closed-loop level is sampled, and the
* virtual ground is then forced half a step below and above it.
Ecopy     vg_copy    0       vg        0  1
Ssample   vg_copy    vg_held p_sample  0  sw_ideal
Cheld     vg_held    0       1p
Eforce    vg_forced  0       vg_held   0  1
Vstep     vg_stepped vg_forced PWL(0 {-open_step/2} {t_step} {-open_step/2} {t_step+tedge} {open_step/2})
Sforce    vg         vg_stepped p_force 0 sw_ideal

* ---------------------------------------------------------------------------
* Read
* ---------------------------------------------------------------------------

* CH is preset to the level opposite the cell's output. Its other plate is
* the hold stage's virtual ground, held at vsw by its switch of hold_vg_m
* nfet units as in the slice, with the hold buffer's level-shift
* capacitors on it. The hold buffer's output is reset to vcm while CH
* tracks, and its output switch is off.
Xread     out  chl  on_read onb_read vdd_boot 0 tok_boot_read
XCH       chl  vgh  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={ch_m}
Cch       chl  0    {load_read_ch}
XMHOLDVG  vgh  vdd_boot vsw 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 m={hold_vg_m}
Cvgh      vgh  0    {load_route}
Xhold     vgh out_hold sout_hold 0 vdd_hold vbn_hold vbnc_hold vbpc_hold refresh refreshb vdd_hold 0
+         tok_amp_hold
Srst_hold out_hold vcm vdd_hold 0 sw_ideal
Spreset   chl  preset p_preset 0 sw_ideal
Vpreset   preset 0 PWL(0 {vcm-read_level} {t_read2-30n} {vcm-read_level} {t_read2-30n+tedge} {vcm+read_level})

* ---------------------------------------------------------------------------
* Phases
* ---------------------------------------------------------------------------

Vp_refresh p_refresh 0 PWL(0 1 {t_refresh} 1 {t_refresh+tedge} 0)
Vp_reset   p_reset   0 PWL(0 0 {t_reset1} 0 {t_reset1+tedge} 1 {t_reset1+reset_len} 1 {t_reset1+reset_len+tedge} 0
+ {t_reset2} 0 {t_reset2+tedge} 1 {t_reset2+reset_len} 1 {t_reset2+reset_len+tedge} 0
+ {t_reset3} 0 {t_reset3+tedge} 1 {t_reset3+reset_len} 1 {t_reset3+reset_len+tedge} 0
+ {t_reset4} 0 {t_reset4+tedge} 1 {t_reset4+reset_len} 1 {t_reset4+reset_len+tedge} 0)
Vp_sample  p_sample  0 PWL(0 0 {t_reset1+reset_len+tedge} 0 {t_reset1+reset_len+2*tedge} 1
+ {t_sampled} 1 {t_sampled+tedge} 0)
Vp_force   p_force   0 PWL(0 0 {t_force} 0 {t_force+tedge} 1 {t_open_end} 1 {t_open_end+tedge} 0)
Vp_write   p_write   0 PWL(0 0 {t_reset2-5n} 0 {t_reset2-5n+tedge} 1
+ {t_pulses+6*slot} 1 {t_pulses+6*slot+tedge} 0)
Vp_preset  p_preset  0 PWL(0 1 {t_read1-5n} 1 {t_read1-5n+tedge} 0
+ {t_read1+read_len} 0 {t_read1+read_len+tedge} 1 {t_read2-5n} 1 {t_read2-5n+tedge} 0)
Vp_read    p_read    0 PWL(0 0 {t_read1} 0 {t_read1+tedge} 1 {t_read1+read_len} 1 {t_read1+read_len+tedge} 0
+ {t_read2} 0 {t_read2+tedge} 1)

* The virtual ground is held at vsw in park refresh too
Bp_vg      p_vg      0 V = max(v(p_reset), v(p_refresh))

Brefresh   refresh   0 V = {vdd} * v(p_refresh)
Brefreshb  refreshb  0 V = {vdd} * (1 - v(p_refresh))
Bon_read   on_read   0 V = {vdd} * v(p_read)
Bonb_read  onb_read  0 V = {vdd} * (1 - v(p_read))

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.csparam t_step     = {t_step}
.csparam t_open_end = {t_open_end}
.csparam t_pulses   = {t_pulses}
.csparam slot       = {slot}
.csparam t_read1    = {t_read1}
.csparam t_read2    = {t_read2}
.csparam read_len   = {read_len}
.csparam tedge      = {tedge}
.csparam open_step  = {open_step}
.csparam gain_step  = {gain_step}
.csparam t_stop     = {t_stop}
.csparam vcm_level  = {vcm}

.options reltol=1e-5 method=gear
.control
tran 20p $&t_stop 0 50p

* Open-loop gain, the output settled half a step either side of vdd/2
let open_low_at  = t_step - 1n
let open_high_at = t_open_end - 1n
meas tran out_open_low  find v(out) at=$&open_low_at
meas tran out_open_high find v(out) at=$&open_high_at
let open_loop_gain = (out_open_low - out_open_high) / open_step
print open_loop_gain

* Change of the output over the last 100 ns of the low half, against the
* whole swing of the step, which shows that the open loop had settled
let drift_at = t_step - 101n
meas tran out_open_drift find v(out) at=$&drift_at
let open_drift_pct = 100 * abs(out_open_low - out_open_drift) / abs(out_open_low - out_open_high)
print open_drift_pct

* Output at the end of each charge step. Steps 2, 4 and 6 are gain steps
* about -200 mV, 0 and +200 mV from vdd/2.
let level0_at = t_pulses - 1n
let level1_at = t_pulses + slot - 1n
let level2_at = t_pulses + 2*slot - 1n
let level3_at = t_pulses + 3*slot - 1n
let level4_at = t_pulses + 4*slot - 1n
let level5_at = t_pulses + 5*slot - 1n
let level6_at = t_pulses + 6*slot - 1n
meas tran level0 find v(out) at=$&level0_at
meas tran level1 find v(out) at=$&level1_at
meas tran level2 find v(out) at=$&level2_at
meas tran level3 find v(out) at=$&level3_at
meas tran level4 find v(out) at=$&level4_at
meas tran level5 find v(out) at=$&level5_at
meas tran level6 find v(out) at=$&level6_at
let start_mv = 1000 * (level0 - vcm_level)
let low_mv   = 1000 * (level1 - vcm_level)
let high_mv  = 1000 * (level6 - vcm_level)
print start_mv
print low_mv
print high_mv

* Closed-loop gain error against Q/CBF
let error_low  = 100 * (1 - (level2 - level1) / gain_step)
let error_mid  = 100 * (1 - (level4 - level3) / gain_step)
let error_high = 100 * (1 - (level6 - level5) / gain_step)
let gain_error_pct = abs(error_mid)
let gain_error_change_pct = abs(error_high - error_low)
print error_low
print error_high
print gain_error_pct
print gain_error_change_pct

* Read settling of the voltage across CH to 0.4 mV of its final value,
* from the middle of the read switch's turn-on edge
let ch = v(chl) - v(vgh)
let read1_on  = t_read1 + tedge/2
let read1_end = t_read1 + read_len
let read2_on  = t_read2 + tedge/2
let read2_end = t_read2 + read_len
meas tran ch_final_rise find ch at=$&read1_end
meas tran ch_final_fall find ch at=$&read2_end
meas tran out_held_rise find v(out) at=$&read1_end
meas tran out_held_fall find v(out) at=$&read2_end

* A read counts only if CH crosses halfway from its preset to the level that
* the memory cell drives, and its settling is sought after that crossing, so
* that a switch that never turns on fails the run instead of settling to its
* preset
meas tran ch_start_rise find ch at=$&read1_on
meas tran ch_start_fall find ch at=$&read2_on
meas tran vgh_end_rise find v(vgh) at=$&read1_end
meas tran vgh_end_fall find v(vgh) at=$&read2_end
let half_rise = (ch_start_rise + out_held_rise - vgh_end_rise) / 2
let half_fall = (ch_start_fall + out_held_fall - vgh_end_fall) / 2
meas tran halfway_rise when ch=$&half_rise cross=1 from=$&read1_on to=$&read1_end
meas tran halfway_fall when ch=$&half_fall cross=1 from=$&read2_on to=$&read2_end
let read_half_ns = 1e9 * (halfway_rise - read1_on)
print read_half_ns
let read_half_ns = 1e9 * (halfway_fall - read2_on)
print read_half_ns

let error_rise = abs(ch - ch_final_rise)
meas tran settled_rise  when error_rise=0.4m cross=last from=$&halfway_rise to=$&read1_end
meas tran tenfold_rise  when error_rise=4m   cross=last from=$&halfway_rise to=$&read1_end
let error_fall = abs(ch - ch_final_fall)
meas tran settled_fall  when error_fall=0.4m cross=last from=$&halfway_fall to=$&read2_end
meas tran tenfold_fall  when error_fall=4m   cross=last from=$&halfway_fall to=$&read2_end

let read_ns = 1e9 * (settled_rise - read1_on)
print read_ns
let read_ns = 1e9 * (settled_fall - read2_on)
print read_ns
let read_tau_ns = 1e9 * (settled_rise - tenfold_rise) / ln(10)
print read_tau_ns
let read_tau_ns = 1e9 * (settled_fall - tenfold_fall) / ln(10)
print read_tau_ns
* Held output during each read
let read_out_rise_mv = 1000 * (out_held_rise - vcm_level)
let read_out_fall_mv = 1000 * (out_held_fall - vcm_level)
print read_out_rise_mv
print read_out_fall_mv

* Amplifier supply
let supply_from = t_step - 100n
let supply_to   = t_step - 1n
meas tran supply_avg avg i(vdd_cell) from=$&supply_from to=$&supply_to
let supply_ua = -1e6 * supply_avg
print supply_ua
.endc
.end
