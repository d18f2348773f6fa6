Hold buffer testbench
* ===========================================================================
* amp_hold.sp  Flip-around settling, gain and linearity of tok_amp_hold
* ===========================================================================

.include design/slice_params.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* The run starts from an operating point with refresh on, which is the end
* of a park refresh of any length. The gain, offset and linearity are read
* at the end of the slice's 25 ns slot. The bench holds the output switch on
* for twice that, only so that the settling figure has a final value. Each
* named time is the start of an edge.
.param tedge      = 100p
.param t_refresh  = 20n
.param t_first    = 25n
.param track_len  = 10n
.param gap        = 0.5n
.param slot       = 25n
.param slot_len   = 50n
.param flip_lead  = 2n
.param frame      = {track_len + gap + flip_lead + slot_len + 2n + 2*tedge}
.param frames     = 5
.param t_stop     = {t_first + frames*frame}

* ---------------------------------------------------------------------------
* Levels and loads
* ---------------------------------------------------------------------------

* Frames 1 and 2 step the output by 400 mV, falling and rising
.param level1 = -0.2
.param level2 =  0.2
.param level3 = -0.1
.param level4 =  0.1
.param level5 =  0
.param swing  =  0.4

* What the slice joins to each node and no cell of the bench holds, from
* the sizing (Tokmere Slice Sizing, Section 4.5): the off output-reset
* switch and routing on the output, the off virtual-ground switch and
* routing on the virtual ground, and on the other plate of CH its bottom
* plate, routing and the two off read switches
.param c_load = 0.5p

Vdd_hold  vdd_hold  0  {vdd}
Vdd_bias  vdd_bias  0  {vdd}
Vdd_boot  vdd_boot  0  {vdd}
Vsw       vsw       0  {vsw}
Vcm       vcm       0  {vcm}

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* The slice's own bias from its 2.5 uA reference, with the memory-cell
* amplifier's outputs left open
.param iref = 2.5u

Iref      vdd_bias  iref  {iref}
Xbias     iref vbn_cell vbnc_cell vbpc_cell vbn vbnc vbpc vdd_bias 0 tok_bias

* ---------------------------------------------------------------------------
* Hold stage
* ---------------------------------------------------------------------------

Xdut      vg out sout drive driveb vbn vbnc vbpc refresh refreshb vdd_hold 0 tok_amp_hold
XCH       chl vg sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={ch_m}
Xflip     out chl on_flip onb_flip vdd_boot 0 tok_boot_read
Cout      out  0  {load_hold_out}
Cvg       vg   0  {load_hold_vg}
Cch       chl  0  {load_flip_ch}
Cload     sout 0  {c_load}

* Track, reset and output preset. The output is preset to the level
* opposite the next one, as the other hold stage leaves it.
.model sw_ideal sw vt=0.5 vh=0.1 ron=10 roff=1e15
Strack    chl   level   p_track 0 sw_ideal
Svg       vg    vsw     p_vg    0 sw_ideal
Sreset    out   vcm     p_track 0 sw_ideal
Spreset   sout  preset  p_track 0 sw_ideal

Vlevel    level 0 PWL(0 {vcm+level1}
+ {t_first+frame-1n} {vcm+level1} {t_first+frame-1n+tedge} {vcm+level2}
+ {t_first+2*frame-1n} {vcm+level2} {t_first+2*frame-1n+tedge} {vcm+level3}
+ {t_first+3*frame-1n} {vcm+level3} {t_first+3*frame-1n+tedge} {vcm+level4}
+ {t_first+4*frame-1n} {vcm+level4} {t_first+4*frame-1n+tedge} {vcm+level5})
Bpreset   preset 0 V = 2*{vcm} - v(level)

* ---------------------------------------------------------------------------
* Phases
* ---------------------------------------------------------------------------

* The virtual ground is released before CH and the output reset, and is
* held at vsw in park refresh too. The flip switch closes flip_lead before
* the output switch, so that the buffer has settled its own output onto CH
* when it meets the output load, which holds the other stage's sample.
.param t_flip = {t_first + track_len + tedge + gap}
.param t_slot = {t_flip + flip_lead}
Vp_refresh p_refresh 0 PWL(0 1 {t_refresh} 1 {t_refresh+tedge} 0)
Vp_track   p_track   0 PULSE(0 1 {t_first} {tedge} {tedge} {track_len} {frame})
Vp_hold_vg p_hold_vg 0 PULSE(0 1 {t_first} {tedge} {tedge} {track_len-gap} {frame})
Vp_flip    p_flip    0 PULSE(0 1 {t_flip} {tedge} {tedge} {slot_len+flip_lead} {frame})
Vp_slot    p_slot    0 PULSE(0 1 {t_slot} {tedge} {tedge} {slot_len} {frame})
Bp_vg      p_vg      0 V = max(v(p_hold_vg), v(p_refresh))

Brefresh   refresh   0 V = {vdd} * v(p_refresh)
Brefreshb  refreshb  0 V = {vdd} * (1 - v(p_refresh))
Bon_flip   on_flip   0 V = {vdd} * v(p_flip)
Bonb_flip  onb_flip  0 V = {vdd} * (1 - v(p_flip))
Bdrive     drive     0 V = {vdd} * v(p_slot)
Bdriveb    driveb    0 V = {vdd} * (1 - v(p_slot))

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.csparam t_first   = {t_first}
.csparam t_slot    = {t_slot}
.csparam track_len = {track_len}
.csparam slot      = {slot}
.csparam slot_len  = {slot_len}
.csparam frame     = {frame}
.csparam tedge     = {tedge}
.csparam t_stop    = {t_stop}
.csparam swing     = {swing}
.csparam vsw_level = {vsw}

.options reltol=1e-5 method=gear
.control
tran 20p $&t_stop 0 50p

* Held levels, and the outputs at the end of the slice's slot
let ch = v(chl) - v(vg)
let held1_at = t_first + track_len - 0.6n
let held2_at = held1_at + frame
let held3_at = held1_at + 2*frame
let held4_at = held1_at + 3*frame
let held5_at = held1_at + 4*frame
let read1_at = t_slot + slot
let read2_at = read1_at + frame
let read3_at = read1_at + 2*frame
let read4_at = read1_at + 3*frame
let read5_at = read1_at + 4*frame
meas tran held1 find ch at=$&held1_at
meas tran held2 find ch at=$&held2_at
meas tran held3 find ch at=$&held3_at
meas tran held4 find ch at=$&held4_at
meas tran held5 find ch at=$&held5_at
meas tran out1 find v(sout) at=$&read1_at
meas tran out2 find v(sout) at=$&read2_at
meas tran out3 find v(sout) at=$&read3_at
meas tran out4 find v(sout) at=$&read4_at
meas tran out5 find v(sout) at=$&read5_at

* Settling of the output to 0.4 mV of its final value after each 400 mV
* step, from the middle of the flip switch's turn-on edge. The final value
* is the output at the end of the bench's longer slot.
let on1_at  = t_slot + tedge/2
let on2_at  = on1_at + frame
let end1_at = t_slot + slot_len
let end2_at = end1_at + frame
meas tran final1 find v(sout) at=$&end1_at
meas tran final2 find v(sout) at=$&end2_at
let error1 = abs(v(sout) - final1)
let error2 = abs(v(sout) - final2)
meas tran settled1 when error1=0.4m cross=last from=$&on1_at to=$&end1_at
meas tran settled2 when error2=0.4m cross=last from=$&on2_at to=$&end2_at
let hold_ns = 1e9 * (settled1 - on1_at)
print hold_ns
let hold_ns = 1e9 * (settled2 - on2_at)
print hold_ns

* Least-squares line of the output at the end of the slot against the
* held level
let held_mean = (held1 + held2 + held3 + held4 + held5) / 5
let out_mean  = (out1 + out2 + out3 + out4 + out5) / 5
let sxy = (held1-held_mean)*(out1-out_mean) + (held2-held_mean)*(out2-out_mean) + (held3-held_mean)*(out3-out_mean) + (held4-held_mean)*(out4-out_mean) + (held5-held_mean)*(out5-out_mean)
let sxx = (held1-held_mean)^2 + (held2-held_mean)^2 + (held3-held_mean)^2 + (held4-held_mean)^2 + (held5-held_mean)^2
let slope = sxy / sxx
let gain_error_pct = abs(100 * (1 - slope))
print gain_error_pct
let offset_mv = 1000 * (out_mean - vsw_level - held_mean)
print offset_mv

* Largest distance from the line, in % of the swing
let deviation1 = abs(out1 - out_mean - slope * (held1 - held_mean))
let deviation2 = abs(out2 - out_mean - slope * (held2 - held_mean))
let deviation3 = abs(out3 - out_mean - slope * (held3 - held_mean))
let deviation4 = abs(out4 - out_mean - slope * (held4 - held_mean))
let deviation5 = abs(out5 - out_mean - slope * (held5 - held_mean))
let largest = (deviation1 + deviation2 + abs(deviation1 - deviation2)) / 2
let largest = (largest + deviation3 + abs(largest - deviation3)) / 2
let largest = (largest + deviation4 + abs(largest - deviation4)) / 2
let largest = (largest + deviation5 + abs(largest - deviation5)) / 2
let inl_pct = 100 * largest / swing
print inl_pct

* Hold stage and output switch supply
let supply_from = t_first + 4*frame
let supply_to   = t_first + 5*frame
meas tran supply_avg avg i(vdd_hold) from=$&supply_from to=$&supply_to
let supply_ua = -1e6 * supply_avg
print supply_ua
.endc
.end
