.. ===========================================================================
.. amplifiers.rst  Datasheet of the slice cells against their sizing
.. ===========================================================================

===================
Tokmere Slice Cells
===================


1. Overview
===========

This datasheet gives the seven cells from which the boxcar slice is built.
They are the summing transconductor ``tok_gm``, the memory-cell amplifier
``tok_amp_cell``, the hold buffer ``tok_amp_hold``, the bootstrapped
switches ``tok_boot_read``, ``tok_boot_output`` and ``tok_boot_reset``,
and the bias ``tok_bias``. Their sizes come from the sizing script
(Tokmere Slice Sizing, Section 5). Each cell has an xschem schematic and a
layout script, and every figure below is measured on the netlist that
signoff extracts from the layout unless its run says otherwise.

The figures come from the runs in the table below, all on the design as
committed with this datasheet.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Run
     - Command
     - Content
   * - A
     - ``signoff run signoff/slice.toml``
     - Every own row of Section 5 on the extracted cells at the five
       corners, DRC, LVS and extraction of the seven cells, and the planted
       fault ``body_to_ground``.
   * - B
     - ``make sizing``
     - The predictions, ``design/sizing_report.txt``. The run rewrites the
       committed files unchanged.
   * - C
     - ``make bias``
     - The bias study at the five corners, ``design/bias/bias_report.txt``.
   * - D
     - ``ngspice -b run.sp`` under ``/usr/bin/time`` in each deck's folder
     - Each testbench deck that run A wrote, at each corner, for its CPU
       time (Section 8).


2. Cells and ports
==================

2.1 Summing transconductor
--------------------------

``tok_gm`` is a complementary pair of current sources whose gates both take
the input, each around its own bias. The nfet half is 2 units of L 1.00 um
in series and the pfet half 2 units of L 1.00 um in series, and both carry
the 1578 nA bias. The output drives a summation node, which the memory
cell's virtual ground holds at vsw, 0.40 V.

The transconductor lies outside the slice and drives its current inputs.
The slice's nonlinearity row is taken against the charge into those inputs
(Tokmere architecture, Section 6), so the transconductor's
voltage-to-current transfer lies outside the row. The input-path share of
Section 4.1 takes only its output resistance. The ports are listed below.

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

``tok_amp_cell`` is a telescopic inverter at L 0.15 um with 12 nfet input
and 12 nfet cascode units and 12 pfet cascode and 12 pfet input units,
sized for 38 uA. Each input gate takes the virtual ground through a
level-shift capacitor of 6 MiM units. In park refresh a transmission gate
joins GN to VBN and another joins GP to the output, which auto-zeroes the
amplifier. Outside park GN and GP float on their capacitors.

A capacitor from OUT to GN or GP feeds the output back around the feedback
capacitor, so the layout keeps OUT away from both gates. In each tile the
input units lie together at the end of the gate's riser and the cascode
units at the end of the output's riser, so that only one input gate stands
beside a cascode drain. GN and GP run on metal-2 tracks above the refresh
gates to the gate risers, and OUT runs on a metal-2 track under the row.
The refresh gate from GP to OUT is a split-contact switch unit, with one
contact at each end of a finger (Tokmere Primitive Library, Section 3).
The extracted coupling from OUT is 0.06 fF to GN and 0.13 fF to GP
(run B). The ports are listed below.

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

``tok_amp_hold`` is the same amplifier at L 0.50 um with 8 nfet input and
8 nfet cascode units and 10 pfet cascode and 10 pfet input units, sized
for 24 uA, with level-shift capacitors of 6 MiM units. A
``tok_boot_output`` inside the cell joins the output to the slice output
while DRIVE is asserted. The layout is that of the memory-cell amplifier,
with the output track under the VSS track. The extracted coupling from
OUT is 0.07 fF to GN and 0.18 fF to GP (run B). The ports are listed
below.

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

``tok_boot_read``, ``tok_boot_output`` and ``tok_boot_reset`` are one nfet
switch of 4, 8 or 6 units of L 0.15 um in an isolated p-well, driven by a
boot capacitor of 10 MiM units in five groups of two. While the switch is
off, the capacitor charges to vdd and the gate and the body are grounded.
While it is on, the capacitor holds the gate about vdd above the driven
side and the body follows it. The four-unit switch serves the read and
flip switches, the eight-unit switch the output switch and the six-unit
switch the output reset. The discharge devices on CB and G have three
units each, so that they restore G and CB quickly after a step pulls them
below ground (Section 6).

The switches are driven with ON and ONB exactly complementary. Any overlap
between them draws extra supply current, because while both are high or
both are low the discharge devices MN8C and MN8 fight the boot device MP4
on G, and MB2 and MB3 fight on CB. The ports are listed below.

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
diode branches for the cascode gates. The pfet mirror has 7 units in its
diode, 34 for the memory-cell replica, 32 for the hold replica and 8 and 7
for the nfet cascode gates, on two rows of 44 units. The ports are listed
below.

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

The bias voltages and currents at tt are given below. Run C loads
``tok_bias`` with the amplifier netlist of the feasibility study,
``design/feasibility/amplifier.spice``, not with the extracted cells, at
the corner's supply. It reads each amplifier's supply in park refresh, and
its device voltages with the output held at vdd/2 and the gates biased as
in park refresh. Run A takes the extracted amplifiers in park refresh at
vdd 1.8 V, biased by ``tok_bias``.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Quantity
     - Memory cell
     - Hold
     - Run
   * - VBN, V
     - 0.745
     - 0.736
     - C
   * - VBNC, V
     - 1.089
     - 1.074
     - C
   * - VBPC, V
     - 0.629
     - 0.373
     - C
   * - Input nfet drain-source voltage, V
     - 0.312
     - 0.284
     - C
   * - Input pfet source-drain voltage, V
     - 0.346
     - 0.299
     - C
   * - Least device margin, mV
     - 216
     - 157
     - C
   * - Amplifier supply in park refresh at the corner's supply, feasibility
       netlist, uA
     - 38.78
     - 23.86
     - C
   * - Amplifier supply in park refresh at vdd 1.8 V, extracted cell, uA
     - 38.56
     - 23.77
     - A

The other currents at tt are given below, all from run A.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Quantity
     - Value
   * - Bias supply, reference included, uA
     - 11.87
   * - Transconductor supply, output at vsw, uA
     - 1.581
   * - Transconductor transconductance from both gates, uS
     - 29.18
   * - Read switch supply, on for one 25 ns slot in two, ON and ONB exactly
       complementary, uA
     - 2.02
   * - Output reset switch supply, on for one 25 ns slot in two, ON and
       ONB exactly complementary, uA
     - 2.15
   * - Output switch supply into 0.5 pF, on for one 25 ns slot in two, ON
       and ONB exactly complementary, uA
     - 2.28

Over the five corners of run C the bias holds the feasibility netlist of
the memory-cell amplifier within 4.6 % of its sized current and that of the
hold buffer within 8.5 %, with every device margin at least 120 mV. Most of
that spread comes from the nfet reference mirror, whose branch into the
pfet diode runs from 0.606 uA to 0.672 uA over the corners. The extracted
memory-cell amplifier spreads more widely. At fast_hot run A reads it 6.7 %
above its sized current (cell_supply, Section 5), although it runs at vdd
1.8 V there and run C at 1.95 V.


4. Budget
=========

4.1 Shares of the slice rows
----------------------------

Each slice row that the cells share is split among them as below, and each
own row of Section 5 takes its limit from its share. The shares of a row
never add to more than the row. A share without an own row is judged by
the slice row itself, whose testbench comes with the slice.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Slice row
     - Share
     - Own row and limit
   * - Nonlinearity, 0.5 %
     - Memory cell 0.25 %
     - cell_gain_change, 3 %, because a gain error that changes evenly by
       d over the swing bows the transfer by d/12 of the swing
   * -
     - Hold stage 0.10 %
     - hold_nonlinearity, 0.10 %
   * -
     - Input path and write switches 0.10 %. The row is taken against the
       charge into the slice's current inputs, so the transconductor's
       voltage-to-current transfer lies outside it.
     - gm_output_resistance, 4.1 Mohm, for which the virtual ground's move
       of 400 mV over a memory-cell gain of 46 moves the input current by
       0.10 % of its 2103 nA full scale
   * -
     - Margin 0.05 %
     -
   * - Power at 1.8 V, 333 uA
     - Memory-cell amplifiers 4 x 41 uA
     - cell_supply, 41 uA
   * -
     - Hold buffers 2 x 25 uA
     - hold_supply, 25 uA
   * -
     - Bias 13 uA
     - bias_supply, 13 uA
   * -
     - Bootstrapped switches 22.8 uA
     - boot_supply_read 2.2 uA, boot_supply_reset 2.3 uA and
       boot_supply_output 2.4 uA, each on once in 50 ns. The memory cells'
       read and reset switches turn on once a frame, so they draw
       4 x 2.3 / 2 + 4 x 2.2 / 2, and the hold stages' switches
       2 x (2.3 + 2.2 + 2.4).
   * -
     - Clock buffers 50 uA
     - None, the sizing's estimate of 49.6 uA at tt
   * -
     - Total 299.8 uA, with 33 uA of margin
     -
   * - Pattern tolerance, 8 mV of a 200 mV sample
     - Cell-to-cell offset 4 mV
     - None
   * -
     - Cell-to-cell gain 2 mV
     - Held by the gain match row
   * -
     - Crosstalk from the previous sample 1 mV
     - cell_read, 8 ns to 0.4 mV of a 400 mV step, and hold_settling, 25 ns
       to 0.4 mV of a 400 mV step
   * -
     - Margin 1 mV
     -
   * - Gain match, 1 %
     - Hold stage A against hold stage B 0.6 %
     - hold_gain_error, 0.6 %, the whole error of one stage, because the
       routing near a stage can change its output's coupling to its gates
   * -
     - Memory cells 0.1 %
     - cell_gain_error, 5 %. The slice's routing moves a cell's gain error
       e by e x dC / (CBF + CVG), and 10 fF of routing on a virtual ground
       with CBF of 1052 fF and CVG of 146 fF at tt moves 5 % by 0.042 %.
   * -
     - Layout asymmetry of the write path 0.2 %
     - None
   * -
     - Margin 0.1 %
     -
   * - Noise, 0.8 mV at fast_hot
     - Input 0.25 mV
     - gm_noise, 1.01 pA/rtHz, which gives 0.25 mV from four inputs over
       the 25 ns window on CBF of 908 fF
   * -
     - Reset 0.10 mV, amplifier 0.26 mV, write 0.09 mV, hold 0.27 mV,
       buffer 0.21 mV
     - None
   * -
     - The six shares add in quadrature to 0.515 mV, which leaves 0.61 mV
       in quadrature for the estimate error and for terms the sizing does
       not model
     -
   * - Droop, 2 mV over 2 us
     - Bootstrapped switches 1.0 mV
     - boot_leak, 0.25 mV on 0.25 pF, since three switches on CH of
       191 fF at the kit's low capacitance then move it by 0.98 mV
   * -
     - Other leakage, of the nfet switches, refresh gates and junctions,
       0.8 mV
     - None
   * -
     - Margin 0.2 mV
     -

The noise shares are 1.25 times the sizing's terms at fast_hot with the
kit's low capacitance (Tokmere Slice Sizing, Section 5). The remaining own
rows take figures of the architecture rather than shares. These are the
stress criterion of boot_stress, the 0.1 ns switch time constant of
boot_ron_read, the 3 ns reset of boot_ron_reset, the 50 mV of swing beyond
the sample that boot_inject_read may spend, and the 0.10 V that
gm_compliance_low and gm_compliance_high keep from vsw. The transconductor
supply, gm_supply, lies outside the power row and is reported beside it
at 20 % above its sized 1.578 uA.

4.2 Power at 1.8 V
------------------

The slice power predicted by the sizing (run B) is given below beside the
sum of the cells' measured supplies in run A. The clock buffers have no
cell yet, so both columns take the sizing's estimate for them. Each
bootstrapped switch counts as in Section 4.1.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Consumer
     - Predicted at tt, uA
     - Measured at tt, uA
     - Measured, worst corner, uA
     - Share, uA
   * - Memory-cell amplifiers, 4
     - 152.0
     - 154.3
     - 162.2
     - 164
   * - Hold buffers, 2
     - 48.0
     - 47.5
     - 49.0
     - 50
   * - Bias
     - 12.2
     - 11.9
     - 12.1
     - 13
   * - Bootstrapped switches
     - 20.7
     - 21.2
     - 22.1
     - 22.8
   * - Clock buffers
     - 49.6
     - 49.6
     - 49.6
     - 50
   * - Total
     - 282.5
     - 284.5
     - 295.0
     - 299.8
   * - Power, mW
     - 0.509
     - 0.512
     - 0.531
     - 0.540

Every cell draws its most at fast_hot, so the worst column is one corner.
The slice's power row allows 0.6 mW, and the measured slice stays 0.069 mW
under it at fast_hot.


5. Own rows
===========

The own rows of ``signoff/slice.toml`` are given below with the worst value
over the five corners of run A. Each limit is derived beside its row in
``signoff/slice.toml`` from Section 4. The read and hold rows take their
figures where the slice samples them, at the end of the read phase and of
the output slot.

.. list-table::
   :header-rows: 1
   :widths: 24 16 14 14 16 16

   * - Row
     - Cell
     - Limit
     - Worst
     - Corner
     - Status
   * - bias_supply
     - tok_bias
     - 13 uA max
     - 12.11 uA
     - fast_hot
     - met
   * - cell_supply
     - tok_amp_cell
     - 41 uA max
     - 40.55 uA
     - fast_hot
     - met
   * - hold_supply
     - tok_amp_hold
     - 25 uA max
     - 24.48 uA
     - fast_hot
     - met
   * - cell_read
     - tok_amp_cell
     - 8 ns max
     - 7.016 ns
     - slow_hot
     - met
   * - cell_gain_change
     - tok_amp_cell
     - 3 % max
     - 1.051 %
     - fast_hot
     - met
   * - cell_gain_error
     - tok_amp_cell
     - 5 % max
     - 2.139 %
     - fast_cold
     - met
   * - hold_settling
     - tok_amp_hold
     - 25 ns max
     - 21.08 ns
     - fast_hot
     - met
   * - hold_nonlinearity
     - tok_amp_hold
     - 0.10 % max
     - 0.0120 %
     - slow_cold
     - met
   * - hold_gain_error
     - tok_amp_hold
     - 0.6 % max
     - 0.408 %
     - fast_hot
     - met
   * - gm_noise
     - tok_gm
     - 1.01 pA/rtHz max
     - 0.799 pA/rtHz
     - fast_hot
     - met
   * - gm_compliance_low
     - tok_gm
     - 0.30 V max
     - 0.294 V
     - slow_hot
     - met
   * - gm_compliance_high
     - tok_gm
     - 0.50 V min
     - 0.707 V
     - fast_hot
     - met
   * - gm_output_resistance
     - tok_gm
     - 4.1 Mohm min
     - 5.92 Mohm
     - slow_hot
     - met
   * - gm_supply
     - tok_gm
     - 1.89 uA max
     - 1.585 uA
     - fast_hot
     - met
   * - boot_stress
     - all switches
     - 0.2 ns max
     - 0.148 ns
     - fast_hot
     - met
   * - boot_ron_read
     - tok_boot_read
     - 392 ohm max
     - 363 ohm
     - slow_hot
     - met
   * - boot_ron_reset
     - tok_boot_reset
     - 287 ohm max
     - 245 ohm
     - slow_hot
     - met
   * - boot_inject_read
     - tok_boot_read
     - 50 mV max
     - 33.9 mV
     - fast_hot
     - met
   * - boot_leak
     - all switches
     - 0.25 mV max
     - 0.028 mV
     - slow_hot
     - met
   * - boot_supply_read
     - tok_boot_read
     - 2.2 uA max
     - 2.105 uA
     - fast_hot
     - met
   * - boot_supply_reset
     - tok_boot_reset
     - 2.3 uA max
     - 2.240 uA
     - fast_hot
     - met
   * - boot_supply_output
     - tok_boot_output
     - 2.4 uA max
     - 2.372 uA
     - fast_hot
     - met

The three boot_supply rows are read with ON and ONB exactly complementary
(Section 2.4).

The settling and gain rows at each corner of run A are given below. A
settling figure is the slower of the rising and the falling step.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row
     - tt
     - slow_hot
     - fast_hot
     - slow_cold
     - fast_cold
   * - cell_read, ns
     - 5.267
     - 7.016
     - 5.265
     - 5.698
     - 4.178
   * - hold_settling, ns
     - 18.92
     - 20.14
     - 21.08
     - 17.23
     - 17.71
   * - hold_gain_error, %
     - 0.307
     - 0.303
     - 0.408
     - 0.257
     - 0.333
   * - hold_nonlinearity, %
     - 0.0091
     - 0.0093
     - 0.0051
     - 0.0120
     - 0.0099
   * - cell_gain_error, %
     - 1.265
     - 0.818
     - 1.968
     - 0.872
     - 2.139
   * - cell_gain_change, %
     - 0.774
     - 0.563
     - 1.051
     - 0.561
     - 1.038

The stretch rows of run A gate nothing and are given below with their
range over the five corners.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - Least
     - Greatest
     - At tt
   * - cell_open_loop_gain
     - 56.5
     - 140.8
     - 93.2
   * - gm_input_noise, mV
     - 0.139
     - 0.207
     - 0.169
   * - gm_transconductance, uS
     - 25.78
     - 34.70
     - 29.18


6. Bootstrapped-switch stress
=============================

6.1 Stress at each corner
-------------------------

The stress script of the boot_switch testbench reads every terminal pair of
every device of the switches in its transient, 320 devices in all. The
largest peak and the longest time above 1.951 V at each corner of run A
are given below, with the number of devices that pass 1.951 V at all.

.. list-table::
   :header-rows: 1
   :widths: 16 22 42 20

   * - Corner
     - Largest peak
     - Longest time above 1.951 V
     - Devices above 1.951 V
   * - tt
     - 1.967 V
     - 0.002 ns, drain to source, output reset switch
     - 12
   * - slow_hot
     - 1.977 V
     - 0.008 ns, drain to source, output reset switch
     - 15
   * - fast_hot
     - 2.066 V
     - 0.148 ns, drain to gate, output reset switch held at 1.3 V
     - 133
   * - slow_cold
     - 1.976 V
     - 0.006 ns, drain to source, output reset switch
     - 12
   * - fast_cold
     - 2.078 V
     - 0.134 ns, drain to gate, output reset switch held at 1.3 V
     - 137

At the fast corners vdd is 1.95 V, the rating itself, so a pair that the
switch holds at vdd passes the limit as soon as G or CB falls 1 mV below
ground. The longest times belong to the switches that the leakage test
holds at 1.3 V while IN falls by 0.85 V in 0.1 ns. The testbench's input
edges are 0.1 ns, and slower edges are not yet read by the stress row.

6.2 Planted fault
-----------------

The fault ``body_to_ground`` takes the switch device of every
bootstrapped switch out of its deep n-well, so that its body is the
substrate, and ties the body to VSS in the schematics to match. Run A
applies the patch, rebuilds the layouts and netlists and runs the spec
group. The boot_stress row catches it at every corner, with 24.42 to
24.76 ns above 1.951 V against 0.2 ns, the most at fast_cold.


7. Predictions against results
==============================

The sizing's figures (run B) are given below beside the results of run A
at each figure's worst corner. A ratio is the result over the prediction.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - Corner
     - Sizing
     - Result
     - Ratio
   * - CH read settling, ns
     - slow_hot
     - 7.61
     - 7.02
     - 0.92
   * - Hold output settling, ns
     - fast_hot
     - 20.87
     - 21.08
     - 1.01
   * - Hold gain error, %
     - fast_hot
     - 0.334
     - 0.408
     - 1.22
   * - Memory-cell gain error, %
     - fast_cold
     - 2.783
     - 2.139
     - 0.77
   * - Memory-cell open-loop gain
     - fast_cold
     - 46
     - 56.5
     - 1.23
   * - Transconductor output noise, pA/rtHz
     - fast_hot
     - 0.805
     - 0.799
     - 0.99
   * - Transconductor output resistance, Mohm
     - slow_hot
     - 5.6
     - 5.92
     - 1.06
   * - Transconductor compliance low, V
     - slow_hot
     - 0.25
     - 0.294
     - 1.18
   * - Transconductor compliance high, V
     - fast_hot
     - 1.65
     - 0.707
     - 0.43
   * - Read switch on-resistance, ohm
     - slow_hot
     - 382
     - 363
     - 0.95
   * - Output reset switch on-resistance, ohm
     - slow_hot
     - 255
     - 245
     - 0.96

The sizing's read settling is 8 % slow, which is the read's margin against
its 8 ns. The hold gain error includes the output's last residue at the
end of the slot, which the sizing leaves to its margin. The upper
compliance is judged by the transconductance within 1 % of its value at
vsw. The two-unit stacks hold their saturation well above 0.7 V, but their
transconductance moves by 1 % there through the output conductance, which
the sizing does not model. The summation node stays within 15 mV of vsw,
so the 0.2 V to spare is enough.


8. Simulation time
==================

The CPU time of each testbench deck of run A at each corner, run alone by
run D, is given below in seconds.

.. list-table::
   :header-rows: 1
   :widths: 20 13 13 13 13 13 15

   * - Testbench
     - tt
     - slow_hot
     - fast_hot
     - slow_cold
     - fast_cold
     - Total
   * - amp_cell
     - 451.5
     - 448.8
     - 462.2
     - 454.8
     - 464.8
     - 2282.1
   * - amp_hold
     - 71.4
     - 68.2
     - 69.2
     - 67.8
     - 72.7
     - 349.3
   * - boot_switch
     - 126.0
     - 121.3
     - 127.9
     - 127.5
     - 128.1
     - 630.8
   * - boot_supply
     - 5.8
     - 5.9
     - 6.6
     - 6.1
     - 6.7
     - 31.1
   * - bias
     - 2.6
     - 3.0
     - 2.4
     - 3.4
     - 2.8
     - 14.2
   * - gm
     - 1.8
     - 1.7
     - 2.7
     - 1.5
     - 1.4
     - 9.1
   * - All
     -
     -
     -
     -
     -
     - 3316.6

Run D gives ngspice the start-up settings that signoff writes for its runs,
one thread and the kit's compatibility mode among them, and its decks
print the same figures as run A. Six decks ran at a time on 8 cores.

Run A took 995 s of wall time and 3863 s of user CPU time on 8 cores, as
``/usr/bin/time`` gave them. Of the wall time the spec group took 532 s,
the planted fault 461 s, DRC 20 s, LVS 3 s and extraction 3 s.
