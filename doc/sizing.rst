.. ===========================================================================
.. sizing.rst  Sizing of the boxcar slice and the read feasibility study
.. ===========================================================================

=====================
Tokmere Slice Sizing
=====================


1. Overview
===========

The slice is sized by ``python/tokmere/sizing.py`` from device tables of the
drawn unit fingers, following Sections 2, 3, 6 and 7 of the Tokmere
architecture and the findings R8, R14, R15, R17, R18 and R21 of its design
review. ``make sizing`` writes the sizes to ``design/slice_params.spice`` and
``design/slice_params.tcl``, which the schematics and layout scripts of the
later steps read, and its printout to ``design/sizing_report.txt``. The three
files are generated and committed, and a test rebuilds them and compares
them byte for byte.

``make feasibility`` then simulates one memory cell and one hold stage with
transistor-level amplifiers and bootstrapped switches at the sized values
(Section 7 of this document). It is a schematic-level study and not a
signoff run.


2. Device tables
================

``make tables`` extracts each unit finger from its layout with Magic
(``layout/units.tcl``), so that the tables carry the junction and wiring
capacitance of the drawn unit, and sweeps it with ngspice at the five
corners of the slice specification. The same script draws series stacks of
2 to 40 units of L 1.00 um with ``tokmere::stack``, as in the summing
transconductor, and extracts them in the same way. The tables are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - File
     - Content
   * - ``gmid_FAMILY_LENGTH.csv``
     - Drain current, gm, gds, threshold, gate, gate-drain and drain-body
       capacitance and drain noise density at 10 MHz of the nfet and pfet
       unit at L 0.15, 0.50 and 1.00 um, against vgs at four values of vds.
   * - ``ron_nfet.csv``
     - On-resistance and on and off terminal capacitance of the nfet unit
       as a switch near vsw, 0.20 to 0.80 V.
   * - ``ron_tgate.csv``
     - On-resistance of the transmission-gate unit from 0 V to vdd.
   * - ``ron_boot.csv``
     - On-resistance of the nfet unit with its body on its source and a
       fixed gate-to-source voltage, as in a bootstrapped switch.
   * - ``mim.csv``
     - Capacitance between the plates of the MiM unit.
   * - ``stack_FAMILY_l1p00.csv``
     - Drain current, gm, gds and drain noise density at 10 MHz of the
       nfet and pfet series stacks, against count and vgs at the drain
       voltages of the summing transconductor's stacks.

Small-signal figures are taken at the unit's terminals from ``.ac`` runs, so
they include the model's series resistance and overlap capacitance. The
nfet's drain noise at 10 MHz holds a large flicker part (13.9, 5.7 and 3.8
times 4kT gm at L 0.15, 0.50 and 1.00 um at tt), and the sizing uses that
density as white noise over the whole band. In a series stack the flicker
part falls about as the cube of the count against one unit at the same
gm/ID. The 14-unit nfet stack at 747 nA, vds 0.5 V and tt has 0.87 times
4kT gm, where one unit at the same gm/ID, at 10.5 uA, has 3.9 times 4kT gm.


3. Topology as sized
====================

3.1 Switches
------------

Each switch is chosen by the level of its node (R1, R17). Switches on the
summation nodes, the virtual grounds and the reference pins are nfet units
near vsw. Every switch that acts within a frame on a mid-rail node is a
bootstrapped nfet in an isolated p-well whose body follows its source while
it conducts and is grounded while it is off (R22). Only the level-shift
refresh switches are transmission gates, and they act in park alone. The
full table with unit counts and worst on-resistance is section 2 of
``design/sizing_report.txt``.

3.2 Capacitor reset
-------------------

Every capacitor has both plates set in its reset or is overwritten by
tracking (R17), as listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Capacitor
     - Plate one
     - Plate two
   * - CBF
     - virtual ground to its vsw pin in the memory-cell reset
     - output to vcm through a bootstrapped switch in the reset
   * - CH
     - hold virtual ground to vsw while reading
     - memory-cell output while reading, overwritten by tracking
   * - Level shift, nfet side
     - virtual ground to vsw in park refresh
     - gate to vbn in park refresh
   * - Level shift, pfet side
     - virtual ground to vsw in park refresh
     - gate to the amplifier output in park refresh
   * - Boot capacitor
     - bottom plate to ground while off
     - top plate to vdd while off

The amplifiers are refreshed by auto-zero. In park refresh the nfet input
gate takes vbn from a replica of the reference current and the pfet input
gate is joined to the output, so that the pfet sets the output level for
the same current.

3.3 Read and hold
-----------------

During the 8 ns read the memory-cell amplifier drives its held output onto
the left plate of CH through a bootstrapped read switch, while the hold
stage's virtual ground is held at vsw and its output at vcm. The virtual
ground switch opens first, then the read and output-reset switches, and the
flip switch joins CH to the hold output, which drives the slice output
through a bootstrapped output switch for its 25 ns slot. From 0.5 ns after
its slot until its next read the hold stage stays in reset, with its virtual
ground at vsw and its output at vcm. Section 7.2 gives the reason.


4. Method
=========

4.1 Transconductor
------------------

The summing transconductor is a complementary pair of current sources at
L 1.00 um whose gates both take the input. Its full-scale current is
0.2 V x CBF / 100 ns and its bias is 0.75 times that, which keeps both
halves conducting at full scale. The nfet half has the most units in series
that keep it saturated at vsw with 0.1 V to spare at every corner, which
gives the largest overdrive and so the least noise for its current. The
pfet half matches its transconductance at tt. Units in series are treated
as one device of their summed length, so a unit at the stack's current
stands for the stack with its gm over the unit count and its gds over the
count squared.

4.2 Amplifiers
--------------

Both amplifiers are telescopic inverters with equal input and cascode unit
counts. For a current, the script looks up each device at its current per
unit, with the input devices at 0.25 V from their rails and the cascodes
across the rest of the supply, and finds the effective transconductance
through the level-shift capacitors, the input noise density, the open-loop
gain and the output swing. The settling time is a slewing phase at twice
the quiescent current followed by single-pole settling to 0.4 mV, with the
switch resistance's time constant added to the amplifier's, plus 0.5 ns for
the bootstrapped switch to turn on.

The memory-cell amplifier settles CH after a 400 mV step from the previous
sample, and the hold buffer settles the 0.5 pF output loaded with the other
sample. Each amplifier gets the smallest current, in 1 uA steps, for which
some choice of input units and level-shift units settles within 90 % of its
limit at slow_hot and fast_hot. The 10 % margin is kept for the extracted
parasitics.

4.3 Noise
---------

The output noise is the sum of the terms below, each in the state where it
arises (R20).

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Term
     - Variance at the output
     - Origin
   * - input
     - 4 S T0 / (2 CBF^2), S the source's noise density, T0 25 ns
     - reference design, Appendix, equation (6)
   * - reset
     - kT (CBF + CVG) / CBF^2
     - the virtual-ground switch opening on CBF and the virtual ground
   * - amplifier
     - Svn w / (4 beta^2), w the closed-loop bandwidth of the read
     - memory-cell amplifier sampled on CH
   * - write
     - (2 kT sum Cj + 2 Cmax^2 Svn ww / 4) / CBF^2
     - twelve write-switch openings a frame (R14), with the amplifier noise
       at the virtual ground during writing
   * - hold
     - kT (CH + CVGH) / CH^2
     - the hold virtual-ground switch opening at the end of the read
   * - buffer
     - Svn,h wh / (4 beta_h^2)
     - hold buffer driving 0.5 pF

The sum of the six summation-node capacitances Cj does not depend on the
profile, because each input's capacitance lies on one node; the amplifier
part of the write term takes all four inputs on one node. The budget is met
when the total at fast_hot, with the kit's low capacitance and times 1.10
for the error of a 50-sample estimate (R8), is at most 0.6 mV.

4.4 Capacitors, switches and clock
----------------------------------

For each CBF from 2 to 24 MiM units and each vsw of 0.40, 0.45 and 0.50 V,
the smallest CH that meets the budget is found by bisection. The pair of
least total capacitance is chosen, and of equal pairs the one of least
power.

The write switches have at least four units (R9) and a summation-node time
constant of at most 0.3 ns at every corner. The virtual-ground reset settles
a 0.4 V step to 0.1 mV within the 3 ns reset. The other switches meet a
time constant of 0.1 ns with their capacitor. The boot capacitor keeps at
least 87.5 % of vdd across the largest switch's gate and the wiring of G and
CT, in whole groups of two units of the capacitor array. The share is the
1.4 V row of the ron_boot table at the 1.6 V of slow_hot, the lowest row at
which the nine-unit reset switch meets its time constant. Each clock line
charges its gates and 30 fF of wire once a toggle, and its buffer draws
twice that. Each bootstrapped switch charges its gates and 44 fF of boot
and drive nodes from vdd at each turn-on, the latter from the extracted
switches (Tokmere Slice Cells, Section 7.5).

The wiring of the bootstrapped switch is taken from the extraction of
tok_boot_reset with the eight-unit capacitor (signoff pex). G has
14 fF to every net but CT, and CT has 15 fF to VDD and VSS. Both take charge
from the boot capacitor at each turn-on.

The discharge devices of each bootstrapped switch, MB2 on CB and MN8C and
MN8 on G, have three units each. While the switch is off, a fast step of IN
pulls G and CB below ground through the off switch device. At the fast
corners vdd is the 1.95 V rating itself, so every millivolt below ground
puts the devices held at vdd above their rating until the discharge devices
restore G and CB.

4.5 Estimates
-------------

The values below are not given by any table. Each is replaced by the
extracted figure in step 6.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Use
   * - Wiring on a virtual ground
     - 10 fF
     - feedback factor, reset noise
   * - Wiring on an amplifier output
     - 10 fF
     - settling load
   * - Wiring on a summation node
     - 20 fF
     - write noise, node time constant
   * - Wiring of a clock line
     - 30 fF
     - clock current
   * - Bootstrapped switch turn-on
     - 0.5 ns
     - read and slot settling
   * - Routing factor of the area
     - 2
     - area row
   * - Clock buffer factor
     - 2
     - clock current


5. Results
==========

The sizes below are those of ``make sizing`` on the committed tables, as
written in ``design/slice_params.spice``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - vsw
     - 0.50 V
   * - vcm
     - half of vdd
   * - CBF
     - 9 MiM units, 498 fF at tt, 430 fF at fast_hot
   * - CH
     - 3 MiM units, 166 fF at tt
   * - Full-scale input current
     - 996 nA a transconductor
   * - Transconductor
     - 747 nA bias, nfet 14 and pfet 9 units of L 1.00 in series
   * - Memory-cell amplifier
     - 19 uA, nfet 10 and pfet 6 units of L 0.15, level shift 6 MiM units
   * - Hold buffer
     - 13 uA, nfet 6 and pfet 5 units of L 0.50, level shift 6 MiM units
   * - Write switches
     - 4 units
   * - Bootstrapped switches
     - read and flip 3 units, output 8, output reset 9, boot capacitor 8 MiM units,
       discharge devices 3 units

The predicted output noise by term is given in the table below, in mV rms.
The budget at fast_hot, with the kit's low capacitance and times 1.10 for
the estimate error, is 0.579 mV against 0.6 mV.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Term
     - tt
     - slow_hot
     - fast_hot
   * - input
     - 0.275
     - 0.234
     - 0.321
   * - reset
     - 0.098
     - 0.099
     - 0.115
   * - amplifier
     - 0.238
     - 0.229
     - 0.263
   * - write
     - 0.106
     - 0.102
     - 0.131
   * - hold
     - 0.184
     - 0.184
     - 0.220
   * - buffer
     - 0.149
     - 0.155
     - 0.162
   * - total
     - 0.457
     - 0.430
     - 0.527

The slice rows that the script predicts are given below with their worst
corner, together with the read and hold settling that the cell rows
cell_read and hold_settling judge. All are met by prediction. The droop,
pattern, noise_model, model_gain and model_delay rows are not predicted,
because they need the slice testbenches and the Verilog-A model of later
steps.

.. list-table::
   :header-rows: 1
   :widths: 24 26 20 30

   * - Row
     - Predicted
     - Limit
     - Worst corner
   * - noise
     - 0.527 mV
     - 0.8 mV
     - fast_hot
   * - power
     - 0.341 mW
     - 0.6 mW
     - tt, at 1.8 V
   * - area
     - 22238 um2
     - 40000 um2
     - all
   * - delay
     - 0.048 ns
     - 1.5 ns
     - slow_hot
   * - nonlinearity
     - 0.017 %
     - 0.5 %
     - fast_cold
   * - gain_mismatch
     - 0.041 %
     - 1 %
     - tt
   * - gain_match
     - 0 %
     - 1 %
     - all
   * - read settling
     - 7.07 ns
     - 8 ns
     - slow_hot
   * - hold settling
     - 21.87 ns
     - 25 ns
     - fast_hot

The extracted cells settle more slowly than predicted and miss both
settling rows, because their wiring capacitance is two to three times the
estimates of Section 4.5 (Tokmere Slice Cells, Sections 4.1 and 7.2).

The supply current at tt is 76.0 uA for the four memory-cell amplifiers,
26.0 uA for the two hold buffers, 17.0 uA for the bias, 21.2 uA for the
bootstrapped switches and 49.1 uA for the clock lines, 189.3 uA in all.

With CBF of memory cell 1 halved (R21), its gain doubles and its noise
rises to 0.700, 0.632 and 0.817 mV at tt, slow_hot and fast_hot. The
gain_match row then reads 49.8 to 49.9 %. The noise row is predicted to
fail at fast_hot alone, by 2 %, and the gain_match row at every corner.


6. Predictions against simulation
=================================

``tests/python/test_amplifier.py`` simulates the memory-cell amplifier of
``design/feasibility/amplifier.spice`` at the committed sizes at slow_hot,
with the loads and parasitic estimates that the script assumes, and compares
three figures with the script. Each must agree within a factor of 1.5, so
that an error of a factor of 2 fails. The results of the last run of
``make python-tests`` are given below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Simulated
     - Predicted
     - Ratio
   * - Gain-bandwidth with the read's load, open loop
     - 261 MHz
     - 270 MHz
     - 0.97
   * - Input noise density at 10 MHz
     - 10.70 nV/rtHz
     - 10.49 nV/rtHz
     - 1.02
   * - Read settling to 0.4 mV, switch turn-on left out
     - 5.27 ns
     - 6.57 ns
     - 0.80

The script's settling is slower than the simulation, because it adds the
switch's time constant to the amplifier's and limits slewing to twice the
quiescent current. Tokmere Slice Cells, Section 6, compares the predictions
with the extracted cells. ``tests/python/test_sizing.py`` compares the input
current noise and the reset noise with a hand calculation at fast_hot,
and the settling formula with a worked case.


7. Read feasibility study
=========================

7.1 Figures
-----------

``make feasibility`` runs ``design/feasibility/read.sp`` with the sizes of
``design/slice_params.spice`` at tt, slow_hot and fast_hot, and writes
``design/feasibility/read_report.txt``. The deck holds one memory cell and
one hold stage with the telescopic amplifiers of
``design/feasibility/amplifier.spice``, five bootstrapped switches of
``design/feasibility/boot_switch.spice`` and transistor-level bias
replicas. It writes -200, +200 and -200 mV samples, so that CH and the
output step by 400 mV in both directions. The figures of the last run
(248 s wall time) are given below, beside the script's predictions.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow_hot
     - fast_hot
     - Limit
   * - CH settling, rising and falling, ns
     - 3.40, 2.94
     - 5.34, 4.72
     - 3.16, 2.56
     - 8
   * - CH settling predicted by make sizing, ns
     - 5.28
     - 7.07
     - 5.09
     - 8
   * - Output settling, rising and falling, ns
     - 16.99, 13.76
     - 18.23, 15.09
     - 18.97, 15.30
     - 25
   * - Output settling predicted, ns
     - 19.94
     - 21.50
     - 21.87
     - 25
   * - Gain error, memory-cell output to slice output, %
     - -0.025
     - -0.034
     - -0.085
     - 
   * - Gain error of the hold stage alone, %
     - -0.051
     - -0.034
     - -0.088
     - 
   * - Hold gain error predicted, %
     - -0.050
     - -0.075
     - -0.065
     - 
   * - Offset, memory-cell output to slice output, mV
     - +14.0
     - +9.7
     - +18.0
     - 
   * - Supply, memory-cell amplifier, uA
     - 20.5
     - 20.4
     - 21.5
     - 
   * - Supply, hold amplifier, uA
     - 14.1
     - 13.9
     - 14.0
     - 
   * - Supply, bias of both amplifiers, uA
     - 10.0
     - 10.0
     - 10.0
     - 
   * - Supply, five bootstrapped switches, uA
     - 2.5
     - 2.2
     - 3.3
     - 

The read settles with 2.7 ns to spare at slow_hot, and the script's
prediction is 1.3 to 1.6 times slower than the simulation. The memory-cell
amplifier draws 20.4 uA against 19 uA sized at slow_hot, because its bias
replica sits at another drain voltage. Scaled to the slice, the study's
currents give about 4 x 20.5 + 2 x 14.1 uA for the amplifiers, 14 x 0.5 uA
for the bootstrapped switches and the script's 49.1 uA of clock drive and
17 uA of bias, about 183 uA or 0.33 mW at 1.8 V. The study's switches are
those of the schematic. The script's own 189.3 uA counts 21.2 uA for the
bootstrapped switches, with the boot and drive nodes of the extracted
switches (Section 4.4).

7.2 Static error
----------------

Beyond the hold stage's own gain error, the chain from the held level to the
output adds at most 0.026 % of gain error at the three corners. A first
build of the study left the hold stage open between its slot and its next
read, and then showed about +0.19 % at fast_hot beyond the hold stage's own error
(+0.47 % with the start values of the study). Runs with one element at a
time made ideal found the cause. The open hold amplifier's output rises to
about 1.9 V after its slot, and the pfet of the refresh gate from GP to the
output, with its source at the output and its gate at vdd, leaks charge onto
GP until the next read. GP then starts the next slot about 1.0 mV higher,
and the output moves by -K x dGP with

  K = gm,p (CH + Cls (2 - an - ap)) / (CH (gm,n an + gm,p ap)),
  an = Cls / (Cls + Cgg,n), ap = Cls / (Cls + Cgg,p).

With the study's operating point this predicts +0.144 % against +0.188 %
measured. Ideal refresh gates remove the error, and so does holding the
hold stage in reset from its slot until its next read, which the design
does (Section 3.3). The earlier feasibility deck of the Tokmere
architecture, Section 7, is not in the repository, so its 0.2 % cannot be
traced to this mechanism; it is the one mechanism of that size that this
study found.

The offset of 9.7 to 18.0 mV is the channel charge of the hold
virtual-ground switch, which lands on CH when the switch opens: with that
switch ideal, the offset is 0.11 mV at fast_hot. Three units of W 1 um and
L 0.15 um hold about 3.6 fC of channel charge at fast_hot
(8.4 fF/um2 x 0.45 um2 x 0.95 V), half of which goes to the side of CH, and
their gate overlap of about 0.3 fF per um of width couples about 1.7 fC more
as the gate falls by 1.95 V. The 3.5 fC give about 26 mV on 136 fF, against
18 mV measured. With 11 units the offset was
36 mV, so the switch is sized to a time constant of 0.3 ns rather than
0.1 ns. The offset is the same for every sample of a hold stage and is
not a gain error.

7.3 Bootstrapped-switch voltages
--------------------------------

While a switch is on, its boot voltage (1.58, 1.75 and 1.88 V at slow_hot,
tt and fast_hot between gate and source of the switch device) appears
between the gate and the signal nodes, and no terminal pair exceeds vdd
once the edges have passed. The edges overshoot, as listed below. No pair
spends more than 0.2 ns above 1.951 V at any of the three corners.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Corner
     - Largest peak
     - Longest time above 1.951 V
   * - tt
     - 2.196 V, gate to source of MN6
     - 0.082 ns, MN6
   * - slow_hot
     - 1.985 V, gate to source of MN6
     - 0.041 ns, MN6
   * - fast_hot
     - 2.314 V, gate to source of MN6
     - 0.082 ns, MP1, MP4, MN5 and MN8C

At the fast corners vdd is 1.95 V itself, so every pair that a switch holds
at vdd sits within microvolts of 1.95 V for whole frames. The study judges
the time above 1.951 V for that reason and prints the time above 1.95 V
beside it. The own stress row of step 4 must settle how it treats a pair
held at the supply.


8. Limitations
==============

The limitations below hold for the sizing and the study as they stand.

- The noise at 10 MHz is used as white noise over the whole band, although
  the nfet's part of it is mostly flicker noise.
- The transconductor's noise divides the unit's density by the stack count,
  while the flicker part of a series stack falls as the count cubed. The
  output noise is therefore predicted 1.7 to 1.9 times high. The
  correction re-sizes CBF, vsw and both amplifiers and is not made yet
  (Tokmere Slice Cells, Section 7.3).
- The tables are made with the source at the rail, so the body effect of
  the cascodes is not in the sizing.
- Units in series are treated as one device of their summed length.
- The wiring and turn-on figures of Section 4.5 are estimates. The
  extracted amplifiers carry two to three times that wiring on the virtual
  grounds and outputs, and 15 to 20 fF on the gates. With the extracted
  values the script re-sizes every cell, which is not made yet (Tokmere
  Slice Cells, Section 8).
- The amplifiers' pfet input is taken 0.25 V from its rail, where the bias
  sets 0.38 V, so the open-loop gain is predicted low. The correction moves
  the hold buffer's pfet units from 5 to 4 and is not made yet.
- The level-shift refresh gate of one unit measures 1.25 Mohm at
  slow_cold. With 332 fF of level shift its time constant is 0.41 us, so
  the park refresh state must last at least 4 us to settle to 0.1 mV.
- ngspice leaves out the unit count m of an instance of a subcircuit that
  holds further subcircuit instances. An m on a tok unit cell therefore has
  no effect, and the study writes every multiplied device with the kit's
  device directly.
- slow_cold, fast_cold and Monte Carlo were not run in the study.
