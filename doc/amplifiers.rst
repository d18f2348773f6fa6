.. ===========================================================================
.. amplifiers.rst  Datasheet of the slice cells against their sizing
.. ===========================================================================

===================
Tokmere Slice Cells
===================


1. Overview
===========

This datasheet gives the seven cells of step 4 from which the boxcar slice
is built. They are the summing transconductor ``tok_gm``, the memory-cell
amplifier ``tok_amp_cell``, the hold buffer ``tok_amp_hold``, the
bootstrapped switches ``tok_boot_switch_w3``, ``tok_boot_switch_w8`` and
``tok_boot_switch_w9``, and the bias ``tok_bias``. Their sizes come from
the sizing script, as given in Tokmere Slice Sizing, Section 5. Each cell
has an xschem schematic and a layout script, and every figure below is
measured on the netlist that signoff extracts from the layout.

The figures come from the runs in the table below. Runs A and B used the
same layouts, those of commit e40708b.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Run
     - Command
     - Content
   * - A
     - ``signoff run signoff/slice.toml -j 2``
     - Every own row of Section 4 on the extracted cells at the five
       corners. The spec group took 843 s, the whole run 14 min 10 s.
   * - B
     - ``make characterise``
     - Open-loop gain, transconductance, input capacitance, gain-bandwidth
       and input noise of both amplifiers on the netlists of
       ``signoff extract``, with the sizing script's figures beside them,
       written to ``build/characterise/amplifiers.txt``. The ten runs took
       49 s.
   * - C
     - ``make sizing``
     - The predictions, ``design/sizing_report.txt``.

Sections 3 to 6 give the operating point, the own rows, the switch stress
and the predictions beside the results. Section 7 traces each difference of
more than 20 % to its cause.


2. Cells and ports
==================

2.1 Summing transconductor
--------------------------

``tok_gm`` is a complementary pair of current sources whose gates both take
the input, each around its own bias. The nfet half is 14 units of L 1.00 um
in series, the pfet half 9 units of L 1.00 um in series, and both carry the
747 nA bias. The output drives a summation node, which the memory cell's
virtual ground holds at vsw. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Function
   * - OUT
     - Output current, at vsw
   * - GN
     - Gate of the nfet stack, input around its bias
   * - GP
     - Gate of the pfet stack, the same input around its bias
   * - VDD
     - Supply
   * - VSS
     - Ground

2.2 Memory-cell amplifier
-------------------------

``tok_amp_cell`` is a telescopic inverter at L 0.15 um with 10 nfet input
and 10 nfet cascode units and 6 pfet cascode and 6 pfet input units, sized
for 19 uA.
Each input gate takes the virtual ground through a level-shift capacitor of
6 MiM units. In park refresh a transmission gate joins GN to VBN and another
joins GP to the output, which auto-zeroes the amplifier. Outside park GN and
GP float on their capacitors. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Function
   * - VG
     - Virtual ground, the input
   * - OUT
     - Output, the held sample
   * - VBN
     - nfet input bias, taken by GN in park refresh
   * - VBNC
     - nfet cascode gate
   * - VBPC
     - pfet cascode gate
   * - REFRESH
     - Refresh, asserted high
   * - REFRESHB
     - Refresh, asserted low
   * - VDD
     - Supply
   * - VSS
     - Ground

2.3 Hold buffer
---------------

``tok_amp_hold`` is the same amplifier at L 0.50 um with 6 nfet and 5 pfet
units in each row, sized for 13 uA, with level-shift capacitors of 6 MiM
units. A ``tok_boot_switch_w8`` inside the cell joins the output to the
slice output while DRIVE is asserted. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Function
   * - VG
     - Virtual ground, the input
   * - OUT
     - Amplifier output
   * - SOUT
     - Slice output, behind the output switch
   * - DRIVE
     - Output switch on, asserted high
   * - DRIVEB
     - Output switch on, asserted low
   * - VBN, VBNC, VBPC
     - Bias, as in the memory-cell amplifier
   * - REFRESH, REFRESHB
     - Refresh, as in the memory-cell amplifier
   * - VDD
     - Supply
   * - VSS
     - Ground

2.4 Bootstrapped switches
-------------------------

``tok_boot_switch_w3``, ``tok_boot_switch_w8`` and ``tok_boot_switch_w9``
are one nfet switch of 3, 8 or 9 units of L 0.15 um in an isolated p-well,
driven by a boot capacitor of 4 MiM units. While the switch is off, the
capacitor charges to vdd and the gate and the body are grounded. While it
is on, the capacitor holds the gate about vdd above the driven side and the
body follows it. The three-unit switch serves the read and flip switches,
the eight-unit switch the output switch and the nine-unit switch the output
reset. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Function
   * - IN
     - Driven side
   * - OUT
     - Held side
   * - ON
     - Switch on, asserted high
   * - ONB
     - Switch on, asserted low
   * - VDD
     - Supply
   * - VSS
     - Ground

2.5 Bias
--------

``tok_bias`` takes one reference current into IREF and mirrors it into a
replica input unit under a cascode unit for each amplifier's VBN, and into
diode branches for the cascode gates. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Port
     - Function
   * - IREF
     - Reference current of 2.5 uA, sunk by the cell
   * - VBN_CELL, VBNC_CELL, VBPC_CELL
     - Bias of the memory-cell amplifiers
   * - VBN_HOLD, VBNC_HOLD, VBPC_HOLD
     - Bias of the hold buffers
   * - VDD
     - Supply
   * - VSS
     - Ground


3. Operating point at tt
========================

The bias voltages and currents at tt are given below, from the bias
testbench of run A and from run B, which holds each amplifier's output at
vdd/2 with its gates biased as in park refresh.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Quantity
     - Memory cell
     - Hold
     - Run
   * - VBN, V
     - 0.721
     - 0.718
     - B
   * - VBNC, V
     - 0.988
     - 1.025
     - B
   * - VBPC, V
     - 0.581
     - 0.357
     - B
   * - Input nfet drain-source voltage, V
     - 0.252
     - 0.259
     - B
   * - Input pfet source-drain voltage, V
     - 0.384
     - 0.303
     - B
   * - Amplifier current, output at vdd/2, uA
     - 19.72
     - 13.63
     - B
   * - Amplifier current in park refresh, uA
     - 19.88
     - 13.62
     - A, bias
   * - Output in park refresh, V
     - 1.017
     - 0.726
     - A, bias

The other currents at tt are given below.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Quantity
     - Value
     - Run
   * - Bias supply, reference included, uA
     - 15.82
     - A, bias
   * - Transconductor supply, output at vsw, uA
     - 0.747
     - A, gm
   * - Transconductor transconductance from both gates, uS
     - 8.66
     - A, gm
   * - Three-unit switch supply, on for one 25 ns slot in two, uA
     - 1.65
     - A, boot_switch
   * - Nine-unit switch supply, on for one 25 ns slot in two, uA
     - 2.01
     - A, boot_switch


4. Own rows
===========

The own rows of ``signoff/slice.toml`` are given below with the worst value
over the five corners of run A. The reason for each limit stands beside
its row in ``signoff/slice.toml``.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 16 18

   * - Row
     - Cell
     - Limit
     - Worst
     - Corner
     - Status
   * - bias_supply
     - tok_bias
     - 17 uA max
     - 16.52 uA
     - fast_hot
     - met
   * - cell_supply
     - tok_amp_cell
     - 22.8 uA max
     - 21.69 uA
     - fast_hot
     - met
   * - hold_supply
     - tok_amp_hold
     - 15.6 uA max
     - 14.45 uA
     - fast_hot
     - met
   * - cell_read
     - tok_amp_cell
     - 8 ns max
     - 8.44 ns
     - slow_hot
     - missed
   * - cell_gain_change
     - tok_amp_cell
     - 3 % max
     - 0.64 %
     - fast_hot
     - met
   * - cell_gain_error
     - tok_amp_cell
     - 2.5 % max
     - 3.95 %
     - fast_cold
     - missed
   * - hold_settling
     - tok_amp_hold
     - 25 ns max
     - 29.51 ns
     - fast_hot
     - missed
   * - hold_nonlinearity
     - tok_amp_hold
     - 0.5 % max
     - 0.0135 %
     - slow_hot
     - met
   * - hold_gain_error
     - tok_amp_hold
     - 0.5 % max
     - 3.57 %
     - fast_hot
     - missed
   * - gm_noise
     - tok_gm
     - 0.675 pA/rtHz max
     - 0.365 pA/rtHz
     - fast_hot
     - met
   * - gm_compliance_low
     - tok_gm
     - 0.40 V max
     - 0.382 V
     - slow_hot
     - met
   * - gm_compliance_high
     - tok_gm
     - 0.60 V min
     - 1.233 V
     - slow_hot
     - met
   * - gm_output_resistance
     - tok_gm
     - 4 Mohm min
     - 54.8 Mohm
     - slow_hot
     - met
   * - gm_supply
     - tok_gm
     - 0.9 uA max
     - 0.748 uA
     - fast_hot
     - met
   * - boot_stress
     - all switches
     - 0.2 ns max
     - 0.693 ns
     - fast_hot
     - missed
   * - boot_ron_w3
     - tok_boot_switch_w3
     - 523 ohm max
     - 536 ohm
     - slow_hot
     - missed
   * - boot_ron_w9
     - tok_boot_switch_w9
     - 174 ohm max
     - 193 ohm
     - slow_hot
     - missed
   * - boot_inject_w3
     - tok_boot_switch_w3
     - 50 mV max
     - 24.1 mV
     - slow_hot
     - met
   * - boot_leak
     - all switches
     - 0.25 mV max
     - 0.037 mV
     - fast_hot
     - met
   * - boot_supply_w3
     - tok_boot_switch_w3
     - 12 uA max
     - 1.95 uA
     - fast_hot
     - met
   * - boot_supply_w9
     - tok_boot_switch_w9
     - 12 uA max
     - 2.34 uA
     - fast_hot
     - met

The stretch rows of run A gate nothing and are given below with their range
over the five corners.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - Least
     - Greatest
     - At tt
   * - cell_open_loop_gain
     - 44.0
     - 87.2
     - 64.5
   * - gm_input_noise, mV
     - 0.130
     - 0.199
     - 0.162
   * - gm_transconductance, uS
     - 7.60
     - 10.32
     - 8.66

Seven rows are missed. The gain rows and the hold settling row are traced in
Sections 7.1 and 7.2, the switch rows in Section 7.5. The layouts of the
amplifiers and of the bootstrapped switch are being changed for these rows,
and the figures of this datasheet are to be refreshed from the next
signoff run.


5. Bootstrapped-switch stress
=============================

The stress script of the boot_switch testbench reads every terminal pair of
every device of the switches in its transient. The largest peak and the
longest time above 1.951 V at each corner of run A are given below. The
devices are named as in the cell contract.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - Corner
     - Largest peak
     - Longest time above 1.951 V
     - Devices above 1.951 V
   * - tt
     - 2.029 V, MN8C drain-source
     - 0.025 ns, MN8C
     - 8
   * - slow_hot
     - 1.999 V, MN8C drain-source
     - 0.025 ns, MN8C
     - 8
   * - fast_hot
     - 2.070 V, MP4 drain-source
     - 0.693 ns, MP4 and MP1, nine-unit switch
     - 76
   * - slow_cold
     - 2.012 V, MN8C drain-source
     - 0.025 ns, MN8C
     - 8
   * - fast_cold
     - 2.090 V, MP4 drain-source
     - 0.675 ns, MP4 and MP1, nine-unit switch
     - 77

At the fast corners the longest time belongs to the pair from CT to G of
MP1 and MP4 in the nine-unit switch that the leakage test first holds at
1.3 V. A rerun of run A's fast_hot deck, read at that switch's nodes,
shows where it lies. The switch turns off at 12 ns with IN at 1.3 V, and
CT to G rises to 1.949 V without passing the limit. At 15 ns IN falls by
0.85 V in 0.1 ns while the switch is off. Its coupling pulls G and CB 65
and 30 mV below ground, and CT to G peaks at 1.991 V. CT then returns to
vdd from 2 to 4 mV above it, so that CT to G stays above 1.951 V for
0.70 ns in all, while vdd is 1.95 V itself. Most of the time counted by the row
therefore lies within 4 mV of the limit, after a step of IN that a reset
switch makes. At the other corners only the edge of MN8C passes the limit,
for 25 ps.


6. Predictions against results
==============================

The sizing script's figures at the committed sizes (run C) are given below
beside the results at tt and slow_hot. The hold buffer's open-loop gain,
the gain-bandwidths and the input noise come from run B, the others from
run A. A settling figure is the slower of the rising and the falling step,
and a ratio is the result over the prediction.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt, sizing
     - tt, result
     - Ratio
     - slow_hot, sizing
     - slow_hot, result
     - Ratio
   * - Memory-cell open-loop gain
     - 85
     - 64.5
     - 0.76
     - 127
     - 87.2
     - 0.69
   * - Hold open-loop gain
     - 2707
     - 171
     - 0.06
     - 1750
     - 193
     - 0.11
   * - Memory-cell gain error, %
     - 1.340
     - 2.750
     - 2.05
     - 0.890
     - 2.059
     - 2.31
   * - Hold gain error, %
     - 0.050
     - 3.035
     - 61
     - 0.075
     - 2.639
     - 35
   * - Memory-cell gain-bandwidth, MHz
     - 335
     - 254
     - 0.76
     - 270
     - 208
     - 0.77
   * - Hold gain-bandwidth, MHz
     - 88
     - 78.7
     - 0.89
     - 77
     - 69.2
     - 0.90
   * - CH read settling, ns
     - 5.28
     - 6.44
     - 1.22
     - 7.07
     - 8.44
     - 1.19
   * - Hold output settling, ns
     - 19.94
     - 26.60
     - 1.33
     - 21.50
     - 28.65
     - 1.33
   * - Transconductor output noise, pA/rtHz
     - 0.612
     - 0.346
     - 0.57
     - 0.599
     - 0.361
     - 0.60
   * - Transconductor output resistance, Mohm
     - 68.9
     - 66.0
     - 0.96
     - 55.1
     - 54.8
     - 0.99
   * - Memory-cell amplifier input noise, nV/rtHz
     - 9.71
     - 13.30
     - 1.37
     - 10.49
     - 13.43
     - 1.28
   * - Same, bias lines bypassed, nV/rtHz
     - 9.71
     - 10.27
     - 1.06
     - 10.49
     - 11.02
     - 1.05
   * - Three-unit switch on-resistance, ohm
     - 335
     - 334
     - 1.00
     - 509
     - 536
     - 1.05
   * - Nine-unit switch on-resistance, ohm
     - 112
     - 119
     - 1.06
     - 170
     - 193
     - 1.14
   * - Memory-cell amplifier current, uA
     - 19
     - 19.88
     - 1.05
     - 19
     - 19.24
     - 1.01
   * - Hold amplifier current, uA
     - 13
     - 13.62
     - 1.05
     - 13
     - 13.34
     - 1.03
   * - Bias current, uA
     - 17.0
     - 15.82
     - 0.93
     - 17.0
     - 15.50
     - 0.91
   * - Transconductor current, uA
     - 0.747
     - 0.747
     - 1.00
     - 0.747
     - 0.747
     - 1.00
   * - Three-unit switch current at the bench's rate, uA
     - 1.65
     - 1.65
     - 1.00
     - 1.46
     - 1.47
     - 1.01
   * - Nine-unit switch current at the bench's rate, uA
     - 2.03
     - 2.01
     - 0.99
     - 1.80
     - 1.80
     - 1.00

The predicted gain-bandwidth is gm/C of the sizing report, the effective
transconductance through the level-shift capacitors over the load of the
read or the slot. Run B measures the unity-gain frequency of the open loop
with the virtual ground driven and the same load on the output. The load
is CH, the bench's 20 fF, and the feedback capacitor in series with the
virtual ground's capacitance, which is the bench's estimate plus the input
capacitance that run B measures first. The predicted switch resistance is
the ron_boot table at the sized gate-source voltage, worst over
vdd/2 +/- 0.25 V, over the unit count. The bench takes the worst from 0.45
to 1.30 V. The predicted switch current is the sizing's charge of a turn-on,
(units + 2) gate units and 37 fF of boot and drive nodes at vdd, once in
the bench's 50 ns period. The 37 fF are fitted at tt (Section 7.5), so the
slow_hot column is the check. The switch testbench measures the three-unit
and the nine-unit switch, and the eight-unit switch is measured only inside
the hold buffer.

The transconductor's output resistance was predicted 12 to 13 times low by
the first version of the script, 5.3 and 4.2 Mohm at tt and slow_hot. Section
7.4 gives the cause and the correction.


7. Traces
=========

7.1 Gain and gain error
-----------------------

The open-loop gain of both amplifiers is capped by the extracted coupling
from OUT to the floating gates, 1.86 fF to GN and 2.12 fF to GP in the
memory-cell amplifier and 1.57 and 2.26 fF in the hold buffer. The gate
nodes carry about 400 fF each, so OUT feeds back about 0.5 % of its swing
onto the gates, which caps the gain near 200. The hold buffer's gain,
4555 at tt on its schematic in run B's deck, falls to 171 for that
reason.

The same coupling acts as a capacitor from OUT through the level-shift
capacitors to VG, in parallel with the feedback capacitor, which holds no
charge of the sample. The level-shift capacitors pass about 84 % of the
coupling, so this capacitor is about 3.2 fF in the hold buffer and 3.3 fF
in the memory cell. In the hold buffer the output is reset to vdd/2 while
CH tracks, so in the slot it adds 3.2 fF / 159 fF, 2.0 %, to the gain
error, beside (1 + CVG / CH) / A = 1.0 % from the capped gain, 3.0 % in
all against 3.035 % measured at tt. With the two capacitors deleted from the extracted hold netlist, the
amp_hold testbench at tt gives a gain error of 0.047 % against the
predicted 0.050 % (3.035 % as extracted), and an unchanged hold settling of
26.96 ns. In the memory cell the parasitic capacitor adds 3.3 fF to CBF,
0.7 % of gain error, and the capped gain gives (1 + CVG / CBF) / A = 2.0 %
at tt, 2.7 % in all against 2.75 % measured. With the two capacitors
deleted, the amp_cell testbench at tt gives an open-loop gain of 105 and a
gain error of 1.22 % against the predicted 1.34 %, with the read settling
unchanged (6.47 ns).

These runs are single ngspice runs of the committed testbenches at tt, on
the netlists of ``signoff extract`` with the two lines ``Cw.. OUT gn`` and
``Cw.. OUT gp`` removed. The layout of both amplifiers is being changed to
remove this coupling.

On the schematic, which has no coupling, the memory-cell amplifier's
open-loop gain at tt is 111 against the predicted 85, from run B's deck on
the schematic netlists in ``tests/python/test_characterise.py``. The script
takes both input devices at 0.25 V from their rails, and the bias sets the
pfet input at 0.38 V, where its gds is lower. The hand calculation of that
test, with each device's table at the drain-source voltage of the run,
gives 90. The rest, 23 %, was not traced further. The tables hold vds at
0.1, 0.2, 0.4 and 0.8 V only, and the cascodes sit between the last two,
where gds is interpolated linearly. A sizing run with the pfet input at
0.38 V predicts a memory-cell gain of 91 at tt but moves the hold buffer's
pfet rows from 5 to 4 units, so the model is left as it is, and the
prediction errs low. The hold buffer's schematic gain, 4555 against the
predicted 2707, errs the same way and was not traced further.

7.2 Gain-bandwidth and settling
-------------------------------

The memory-cell amplifier's gain-bandwidth is 24 % below the prediction at
both corners. Its effective transconductance is 10 % low (502 against
560 uS at tt), because the extracted gate wiring, 17 fF from GN and 11 fF
from GP to VSS and 15 fF between them, divides the level-shift coupling
further than the gate capacitance alone. Its total output capacitance,
gm over 2 pi times the gain-bandwidth, is 315 fF against the 266 fF
predicted. The extracted wiring on OUT is about 16 fF against the 10 fF
estimate, and the virtual ground carries 20 fF of wiring to VSS, which
raises the load through CBF. Both are the wiring estimates of Tokmere Slice Sizing,
Section 4.5, which step 6 replaces with the extracted figures. The read
settles 22 % slower than predicted at tt and 19 % at slow_hot, and misses
the 8 ns row at slow_hot by 0.44 ns.

The hold output settles 33 % slower than predicted at both corners, while
its gain-bandwidth is only 10 % low. The cause is the virtual ground's
capacitance. Run B measures 100 fF of input capacitance at VG against the
46 fF predicted, from the same gate wiring and 20 fF of wiring from VG to
VSS. With the bench's 14 fF beside it, the flip-around feedback factor
CH / (CH + CVG) falls from the predicted 0.74 to 0.58, and with the lower
gain-bandwidth the time constant of the linear settling grows by about
1.4 times. The runs below, each of the amp_hold testbench at tt, split the
settling by part.

.. list-table::
   :header-rows: 1
   :widths: 64 18 18

   * - Netlists
     - Falling, ns
     - Rising, ns
   * - All schematic
     - 15.13
     - 16.91
   * - Schematic hold buffer, extracted flip switch
     - 15.82
     - 18.84
   * - Extracted hold buffer, schematic flip switch
     - 21.37
     - 24.43
   * - Same, output switch bypassed by an ideal switch
     - 20.59
     - 23.99
   * - All extracted (run A)
     - 22.16
     - 26.60

The extracted amplifier itself adds 5.5 to 7 ns, the extracted flip switch
0.7 to 2.2 ns and the output switch under 1 ns. The estimates of the sizing,
Section 4.5, hold 10 fF of wiring on a virtual ground and none on the gates.
A sizing run with 30 fF on the virtual ground and 25 fF on the output moves
vsw to 0.45 V and every amplifier size, so the estimates are left for step
6, which replaces them with the extracted figures, and the wiring of VG,
GN and GP is to be kept short in the layout.

7.3 Noise
---------

The memory-cell amplifier's input noise density at 10 MHz is 1.37 times the
prediction at tt. With the cascode bias lines VBNC and VBPC bypassed to
ground in run B, it falls to 10.27 nV/rtHz, 6 % above the prediction, which
the lower effective transconductance of Section 7.2 explains. The rest is
the noise of ``tok_bias`` on the cascode gates, which the sizing leaves
out. A cascode of L 0.15 um has an intrinsic gain of only 7 to 20 on the
tables, so noise on its gate reaches the output with a weight of 1/7 to
1/20 of the input's, and each gate line comes from a diode branch of about
1 to 2 uA. Bypass capacitors on VBNC and VBPC remove it, as run B shows.
The noise row of step 5 judges whether the slice needs them.

The transconductor's output noise is 0.57 to 0.60 times the prediction.
The drain noise of the unit tables at 10 MHz holds the unit's flicker
noise, 3.8 times 4kT gm at L 1.00 um and tt. For a series stack of N
units at the same current the flicker density falls as 1/N^3, and the
script divides it by N. The measured 0.346 pA/rtHz at tt lies near the
thermal noise of the stack, 0.31 pA/rtHz for 8.66 uS. Correcting the
model makes the script choose a CBF of 7 units, vsw 0.40 V and new
amplifier sizes, which re-sizes every cell of this step. The correction is
not made in this step, and the row ``tokmere:misses:sizing_source_noise``
of the pending list holds it. Until it is made, the input term of the noise
budget is predicted high, 0.275 mV at tt against 0.162 mV from the measured
density (stretch row gm_input_noise).

7.4 Transconductor output resistance
------------------------------------

The script took a unit's gds at the stack's current over the stack count,
which predicted 5.3 Mohm at tt against 66.0 Mohm measured. A stack of N
units in series is one device of N times the length, whose gds is the
unit's at N times the current over N squared. The script now divides by the
count squared, and predicts 68.9 and 55.1 Mohm at tt and slow_hot. The
change alters no size, only section 5 of the sizing report.

7.5 Bootstrapped switches and currents
--------------------------------------

The on-resistance of both switches lies within 14 % of the table
prediction, and both miss their rows at slow_hot, the nine-unit switch by
19 ohm. The extracted wiring on G and CT, about 4 and 11 fF to fixed nets
in the nine-unit switch, divides the boost of the four-unit boot capacitor
beyond the sizing's gate load. The bench also takes levels up to 1.30 V
against the sizing's 1.05 V at slow_hot. No run separated the two causes.

The first version of the script counted only the gate charge of a switch
and its two drive units, which predicted 0.32 and 0.70 uA at the bench's
rate at tt, 5.2 and 2.9 times low. The nine-unit switch draws 0.36 uA more
than the three-unit one, as its six more gate units predict (0.38 uA), so
the rest is a fixed charge of the same 37 fF at vdd in both switches at
each turn-on, that of the boot capacitor's plates and wells and of the
drive nodes.
The script now adds 37 fF to each turn-on, which predicts both switches
within 1 % at slow_hot as well. The change alters no size. The slice's
bootstrapped switches then draw 18.7 uA at tt instead of 5.4 uA, and the
predicted power is 0.327 mW instead of 0.303 mW, against the 0.6 mW power
row. The 37 fF are to be measured again on the redrawn switch.

The amplifier currents lie within 5 % of their sized values, and the bias
draws 15.8 uA of its 17 uA budget at tt.
