Summing transconductor testbench
* ===========================================================================
* gm.sp  Transconductance, noise, output resistance and compliance of tok_gm
* ===========================================================================

.include design/slice_params.spice

.param signal   = 1m
.param noise_f  = 10meg

* The sizing's input noise term, four inputs integrated over a 25 ns
* window on CBF of the kit's MiM model
.param inputs   = 4
.param window   = 25n
.param mim_unit = {sw_cap_mim_ca * (5 + sw_cap_mim_dw*1e6)**2}
.param cbf      = {cbf_m * mim_unit}

Vdd_gm    vdd_gm    0  {vdd}
Vdd_rep   vdd_rep   0  {vdd}

* ---------------------------------------------------------------------------
* Bias replicas
* ---------------------------------------------------------------------------

* One replica has its pfet stack off and its nfet stack diode-connected on
* gm_bias, the other the other way round
Ibias_n   vdd_rep   gn_rep  {gm_bias}
Xrep_n    gn_rep    gn_rep  vdd_rep  vdd_rep  0  tok_gm
Ibias_p   gp_rep    0       {gm_bias}
Xrep_p    gp_rep    0       gp_rep   vdd_rep  0  tok_gm

* The replicas' own noise is filtered off the gates, far below the band,
* because the front end that drives the gates in the slice has none of it
Rfilter_n gn_rep    gn_bias 1g
Cfilter_n gn_bias   0       1u
Rfilter_p gp_rep    gp_bias 1g
Cfilter_p gp_bias   0       1u

* One input added to both gates
Vin       vin       0       dc 0 ac 1
Egn       gn        gn_bias vin  0  1
Egp       gp        gp_bias vin  0  1

* ---------------------------------------------------------------------------
* Transconductor
* ---------------------------------------------------------------------------

* The output is held at vsw, and the current through the holding source is
* copied to a node for the noise analysis
Xdut      out       gn      gp       vdd_gm   0  tok_gm
Vout      out       0       {vsw}
Hsense    sense     0       Vout     1

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.csparam signal     = {signal}
.csparam noise_f    = {noise_f}
.csparam vsw_level  = {vsw}
.csparam vdd_level  = {vdd}
.csparam sweep_low  = {vsw - 10m}
.csparam sweep_high = {vsw + 10m}
.csparam inputs     = {inputs}
.csparam window     = {window}
.csparam cbf        = {cbf}

.control

* Supply and net output current at vsw
op
let supply_ua = -1e6 * i(vdd_gm)
let out_na = 1e9 * i(vout)
print supply_ua
print out_na

* Transconductance at vsw
dc vin $&signal -$&signal -$&signal
let gm_us = 1e6 * abs(i(vout)[2] - i(vout)[0]) / (2 * signal)
print gm_us

* Output resistance at vsw
dc vout $&sweep_low $&sweep_high 10m
let rout_mohm = 1e-6 * abs((v(out)[2] - v(out)[0]) / (i(vout)[2] - i(vout)[0]))
print rout_mohm

* Output noise current at 10 MHz, which the sizing takes as white over
* the band without integrating it
noise v(sense) vin lin 1 $&noise_f $&noise_f
let noise_pa = 1e12 * onoise_spectrum
print noise_pa
let input_term_mv = 1000 * sqrt(inputs * onoise_spectrum^2 * window / 2) / cbf
print input_term_mv

* Compliance, the levels either side of vsw where the transconductance has
* moved by 1 % from its value at vsw. The output current itself is judged
* by its change with the input, because both halves carry gm_bias and the
* net current at vsw is close to zero.
alter vin dc = -$&signal
dc vout 0 $&vdd_level 5m
let current_low = i(vout)
set low_plot = $curplot
alter vin dc = $&signal
dc vout 0 $&vdd_level 5m
let transconductance = abs(i(vout) - {$low_plot}.current_low) / (2 * signal)
meas dc gm_at_vsw find transconductance at=$&vsw_level
let change = abs(transconductance / gm_at_vsw - 1)
meas dc compliance_low_v  when change=0.01 cross=last from=0 to=$&vsw_level
meas dc compliance_high_v when change=0.01 cross=1 from=$&vsw_level to=$&vdd_level
print compliance_low_v
print compliance_high_v
.endc
.end
