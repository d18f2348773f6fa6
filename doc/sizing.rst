.. ===========================================================================
.. sizing.rst  Sizing of the boxcar slice and its read study
.. ===========================================================================

=====================
Tokmere Slice Sizing
=====================


1. Overview
===========

``python/tokmere/sizing.py`` sizes the boxcar slice from the device tables
of the drawn unit fingers and stacks, the input drain voltages of the bias
study and the extracted wiring of the drawn cells. It chooses vsw, CBF and
CH, sizes the summing transconductor, both amplifiers, every switch and the
boot capacitor, and predicts the slice rows that follow from these sizes.
The sizes go to ``design/slice_params.spice`` for the schematics and
testbenches and to ``design/slice_params.tcl`` for the layout scripts, and
the printout goes to ``design/sizing_report.txt``. ``make sizing``
generates the three files and the repository keeps them.
``tests/python/test_sizing.py`` sizes the kept design again with
``--keep`` and compares the three files with the kept ones byte for byte.

Every figure is taken at the five corners of the slice specification, tt,
slow_hot, fast_hot, slow_cold and fast_cold. Settling is judged at slow_hot
and fast_hot, noise at tt, slow_hot and fast_hot, and power at tt.


2. Inputs
=========

2.1 Device tables
-----------------

``make tables`` extracts each unit finger from its layout with Magic
(``layout/units.tcl``), so that the tables carry the junction and wiring
capacitance of the drawn unit, and sweeps it with ngspice at the five
corners. Series stacks of 2 to 32 units of L 1.00 um, drawn by
``tokmere::stack`` as in the summing transconductor, are extracted in the
same way, and each stack as drawn has its own ``.noise`` run. The tables in
``design/tables`` are listed below.

==========================  =================================================
File                        Content
==========================  =================================================
``gmid_FAMILY_LENGTH.csv``  Small-signal figures, capacitances and drain
                            noise at 10 MHz of the nfet and pfet unit at
                            L 0.15, 0.50 and 1.00 um, against vgs at vds
                            0.10, 0.20, 0.40 and 0.80 V
``stack_FAMILY_l1p00.csv``  gm, gds and drain noise at 10 MHz of the stacks
                            of 2 to 32 units, against vgs with the drain at
                            0.40 and 0.50 V, the ends of the choices of vsw
``ron_KIND.csv``            On-resistance of the nfet unit as a switch with
                            its terminal capacitance, of the transmission
                            gate, and of the nfet unit bootstrapped
``mim.csv``                 Capacitance of the MiM unit, W 5 um, L 5 um
==========================  =================================================

Small-signal figures come from ``.ac`` runs at the unit's terminals, so
they include the model's series resistance and overlap capacitance. The
stacks' gm and gds are read at 1 Hz, because their inner nodes charge
slowly in weak inversion. Rows below 0.1 nA of drain current are left out
of the look-ups, because junction leakage swamps the channel there.

2.2 Input drain voltages
------------------------

``make bias`` writes ``design/bias/bias_points.csv``, which gives for each
corner the drain-source voltage of the nfet and the pfet input device of
each amplifier as the bias sets them with the output at vcm. The sizing
places the input devices at these voltages and the cascodes across the
rest of the supply. Section 3 of ``design/sizing_report.txt`` gives the
values that the run used.

2.3 Wiring of the named nodes
-----------------------------

``make extract`` runs ``signoff extract`` on ``tok_amp_cell``,
``tok_amp_hold`` and ``tok_boot_reset`` and writes their netlists to
``build/extracted``. ``python/tokmere/wiring.py`` reads their wiring
capacitors, and a missing netlist fails the run. The wiring of a node is
its capacitance to every net outside its group, the nets that move with
it, because a capacitor to such a net carries no charge while the node
settles. In each amplifier VG, OUT, GN and GP form one group. In the
bootstrapped switch G moves with CT, and CT with G, CB and the drive node.

The reader also takes the couplings within each amplifier. The couplings
from VG to GN and GP lie beside the level-shift capacitors and count as
part of them. The couplings from OUT to GN and GP, and from each gate to
its input device's drain (ND and PD), feed the output back around the
feedback capacitor and count as gain error (Section 4.3). The wiring of
the switch's G and CT takes a share of the boot capacitor's charge, and
that of G, CT and the body CB loads the driven side of an on switch.

The netlists also give the units as drawn, the MiM units from VG to GN
and the nfet and pfet units whose gate is GN or GP. A candidate with other
units takes the extracted wiring scaled in proportion. VG, GN, GP and the
couplings from VG scale with the level-shift units, because they are
mostly the level-shift array with its dummy ring. OUT and the couplings
from OUT and to the input drains scale with the input units, because they
run along the device tiles.

Nodes that no drawn cell holds yet take the estimates of Section 4.5.
Section 2 of ``design/sizing_report.txt`` gives the wiring of each node
and says whether it was extracted or estimated.


3. Sizing loop
==============

``make sizing`` runs sizing, layout and extraction in turn until the
parameters stop changing, for at most three passes. Each pass extracts the
cells as the current parameters draw them (``make extract``), runs the
script, and prints Sections 2 and 10 of its report and the parameters that
changed. A pass that leaves ``design/slice_params.spice`` unchanged ends
the loop, and a third pass that still changes it fails the target. The
logs of each pass are kept in ``build/sizing``.

The script first judges the drawn design that ``design/slice_params.spice``
describes. It keeps vsw, CBF, CH and both amplifiers as drawn and sizes
the transconductor and the switches anew. The drawn design qualifies when
it meets the noise budget and the headroom, and when its settling and gain
errors lie within KEEP_SLACK (1.05) times the limits of Section 4.3. The
script then searches for a new design (Section 4.6). The drawn design is
kept while it qualifies and the new one would save less than HYSTERESIS
(3 %) of its supply current, so that sizing, layout and extraction settle.
With ``--keep`` the script keeps the drawn design without a search, and
fails if it does not qualify.


4. Method
=========

4.1 Transconductor
------------------

The summing transconductor is a complementary pair of current sources at
L 1.00 um whose gates both take the input. Its full-scale current is
0.2 V x CBF / 100 ns with CBF at tt, and its bias is 0.75 of that. The
nfet stack has the most units in series that keep both halves saturated
at vsw with 0.10 V to spare at every corner, which gives the largest
overdrive for the current. The pfet stack has the count whose
transconductance at tt lies nearest to that of the nfet stack.

A half counts as saturated while its output stays COMPLIANCE x I / gm from
its rail. COMPLIANCE is 2.3, the output level in I / gm at which the
transconductance has fallen by 1 %. It is calibrated on the extracted
transconductor's testbench, where the 3-unit nfet stack at 1.58 uA at
slow_hot, the corner that decides the stack, reached that level at
0.303 V against an I / gm of 0.133 V.

The noise, gm and gds at vsw are those of the two stacks as drawn, from
their own ``.noise`` and ``.ac`` runs. The output capacitance is the drain
and gate-drain capacitance of each stack's top unit, a unit finger at the
stack's current.

4.2 Switches and capacitors
---------------------------

Each switch is chosen by the level of its node. Switches on the summation
nodes, the virtual grounds and the reference pins are nfet units near vsw.
Every switch that acts within a frame on a mid-rail node is bootstrapped.
The level-shift refresh switches are transmission gates and act in park
alone. Each switch is sized at its worst corner by the rules below. An
nfet takes the unit's on-resistance at vsw. A bootstrapped switch takes the
worst on-resistance over vcm and vcm +/- 0.25 V, at the gate-source voltage
left after the boot capacitor shares its charge.

====================  =====  ============  ================================
Switch                Count  Kind          Rule
====================  =====  ============  ================================
Profile multiplexer   24     nfet          1 unit
Write                 24     nfet          4 units or more, summation-node
                                           time constant 0.3 ns
Dump                  6      nfet          1 unit
Virtual-ground reset  4      nfet          0.4 V to 0.1 mV in 3 ns, on CBF,
                                           the outside load and 50 fF
Hold virtual ground   2      nfet          Time constant 0.3 ns with CH
Output reset          6      Bootstrapped  0.4 V to 0.1 mV in 3 ns, on CBF
                                           and 50 fF
Read                  4      Bootstrapped  Time constant 0.1 ns with CH
Flip                  2      Bootstrapped  Time constant 0.1 ns with CH
Output                2      Bootstrapped  Time constant 0.1 ns with 0.5 pF
Level-shift refresh   12     T-gate        1 unit
====================  =====  ============  ================================

The hold virtual-ground switch has the looser time constant because its
channel charge lands on CH when it opens and shows as an output offset.

Each bootstrapped switch has discharge devices of 3 units, MB2 on CB and
MN8C and MN8 on G. A fast step of IN while the switch is off pulls G and CB
below ground through the off switch device. At the fast corners vdd is the
1.95 V rating itself, so each millivolt below ground puts the devices held
at vdd above their rating, and the boot_stress row allows 0.2 ns of it. On
the extracted cells with an eight-unit boot capacitor, one unit each kept a
pair above the rating for 0.26 ns at fast_hot and three units for 0.16 ns.

The boot capacitor keeps at least 0.875 of vdd across the gate of the
largest bootstrapped switch, against that gate, three auxiliary units,
2 fF and the extracted wiring of G and CT. The share puts the gate on the
ron_boot table's 1.4 V row at the 1.6 V of slow_hot. The capacitor is
sized at the smallest MiM unit of the corners, in whole groups of two
units of the capacitor array. In each of three rounds the capacitor is
sized before the switches, because the wiring would leave a large switch
on a four-unit capacitor below the ron_boot table.

Every capacitor has both plates set in its reset or is overwritten by
tracking. CBF has its virtual ground set to its vsw pin and its output to
vcm in the reset. CH has its hold side held at vsw while reading, and its
other plate follows the memory-cell output. The level-shift capacitors
have the virtual ground at vsw and the gates at vbn or at the output in
park refresh. Section 5 of ``design/sizing_report.txt`` lists every
capacitor with how each plate is set.

4.3 Amplifiers
--------------

Both amplifiers are telescopic inverters with a level-shift capacitor from
the virtual ground VG to each gate and as many cascode units as input
units on each side. The memory-cell amplifier uses L 0.15 um and the hold
buffer L 0.50 um. Each device is looked up at its current per unit, the
input devices at the drain voltages of Section 2.2 and the cascodes across
the rest of the supply with the output at vcm.

Each gate sees its level-shift capacitor, with the extracted VG coupling
beside it, against its own gate capacitance and extracted wiring. The
effective transconductance is the sum of each input's gm times that
divider. The input noise density is the input units' drain noise over the
square of the effective transconductance. The open-loop gain is that
transconductance times the cascoded output resistance. Each device takes
2 I / gm as its saturation voltage and keeps HEADROOM (0.10 V) besides at
the ends of the 0.4 V swing.

The settling time is a slewing phase at twice the quiescent current and
single-pole settling to 0.4 mV, with the switches' time constants added to
the amplifier's, plus 0.5 ns for a bootstrapped switch to turn on.

In the read, the memory-cell amplifier has a feedback factor of CBF over
CBF and its VG. It drives its own output, the off reset and read switches,
the bottom plate of CBF, the wiring of the on read switch, CH with its
driven plate, and CBF in series with VG. The read switch adds its time
constant with CH and its plate, and the hold virtual-ground switch its own
with CH and the hold amplifier's input. For the hold output, the hold
buffer has a feedback factor of CH over CH and its VG. It drives its own
output, the off flip, output and reset switches, the wiring of two on
switches, CH's driven plate, the 0.5 pF load, and CH in series with VG.
The output switch adds its time constant with 0.5 pF and the flip switch
its own with CH's plate and CH in series with VG. The initial error is
0.4 V times the share of CH, or of 0.5 pF, in the load.

The gain error of a stage whose output settles on its feedback capacitor
Cf has two parts. The finite gain A gives (1 + Cvg / Cf) / A, with Cvg all
capacitance on the virtual ground. A coupling Cc from the output to the
gates moves the virtual ground by Cc / Cls of the output, with Cls both
level-shift capacitors. The charge on the virtual ground turns that into a
gain error of Cc / Cls x (Cf + Cls + Cvg') / Cf, with Cvg' the virtual
ground's capacitance besides the level-shift path. Each input drain
follows the output by its cascode's gds / gm, so the gate's capacitance to
it, the input units' gate-drain capacitance and the extracted wiring,
counts as that fraction of a coupling. Cf is CBF for the memory cell and
CH for the hold buffer.

The hold buffer is sized first, because the read sees its input behind
CH. For each amplifier the script tries input units on each side of 2 to
16 in twos and 20 to 32 in fours, level-shift capacitors of 6, 8, 10 and
12 MiM units, and currents from 2 to 200 uA in increments of 1 uA. The
nfet tile of input and cascode units with two dummies must fit under the
level-shift array beside one column of its dummy ring and 4 um for the
output space, the switch column and the ring's tie. The least current at
which some candidate settles is found by bisection. From there up, the
first current at which a candidate also keeps its gain error and headroom
is taken, with the candidate that settles fastest. The limits below are
shares of the cell rows cell_read, hold_settling, cell_gain_error and
hold_gain_error.

==========  ======================  ========================  ==================
Limit       Memory cell             Hold buffer               Corners
==========  ======================  ========================  ==================
Settling    0.95 of 8 ns, 7.60 ns   0.85 of 25 ns, 21.25 ns   slow_hot, fast_hot
Gain error  0.75 of 5 %, 3.75 %     0.75 of 0.6 %, 0.45 %     All
Headroom    0.10 V on each device   0.10 V on each device     All
==========  ======================  ========================  ==================

The margins are calibrated on the extracted cells' testbenches. On an
earlier design the model's read ran 4.5 % slower than the memory cell's
testbench at slow_hot, 7.51 ns against 7.17 ns, and its hold output 1 %
faster than the hold testbench at fast_hot. The hold buffer keeps the
larger margin because the output's last 0.4 mV also adds about 0.04 % of
gain error at the end of the slot. With the input drains' coupling
counted, the model gave the hold stage 0.543 % of static gain error at
fast_hot against 0.567 % measured, also on an earlier design.

4.4 Noise
---------

The output noise is the sum of the terms below, each in the state where it
arises.

=========  ============================================  ========================
Term       Variance at the output                        Origin
=========  ============================================  ========================
input      4 S T0 / (2 CBF^2)                            Four transconductors
reset      kT (CBF + Cvg) / CBF^2                        Virtual-ground reset
amplifier  Svn w / (4 beta^2)                            Read sampled on CH
write      (2 kT sum Cj + 2 Cmax^2 Svn ww / 4) / CBF^2   Twelve write openings
hold       kT (CH + Cvgh) / CH^2                         Hold virtual ground
buffer     Svn,h wh / (4 beta_h^2)                       Hold buffer on its load
=========  ============================================  ========================

S is the transconductor's noise density and T0 the 25 ns window. Svn is
the amplifier's input noise density, beta its feedback factor and w its
closed-loop bandwidth in the read, and the index h marks the same for the
hold buffer. Cvg and Cvgh are the capacitance of the two virtual grounds
besides CBF and CH. Cj is the capacitance of summation node j, and Cmax
that of a node with all four inputs on it, which also sets the bandwidth
ww of the amplifier noise on the virtual ground while writing. The sum
over the six nodes does not depend on the profile, because each input's
capacitance lies on one node. The budget is met when the total at
fast_hot, where the MiM unit is smallest, times 1.10 for the error of the
estimate, is at most 0.6 mV, against the 0.8 mV noise row.

4.5 Estimates
-------------

The quantities below are estimates that no table or extraction gives.
The wiring figures are replaced by extracted ones once the slice is laid
out.

=======================================  ========  =========================
Quantity                                 Value     Use
=======================================  ========  =========================
Routing of a node outside a drawn cell   10 fF     Virtual grounds, outputs,
                                                   CH plates
Bottom plate of a MiM unit, on the       2.5 fF    Memory-cell output,
plate that an amplifier drives           a unit    driven plate of CH
Wiring of a summation node               20 fF     Write noise, delay row
Wiring of a clock line                   30 fF     Clock current
Turn-on of a bootstrapped switch         0.5 ns    Read and hold settling
Routing factor of the area               2         Area row
Clock buffer factor                      2         Clock current
=======================================  ========  =========================

The bottom-plate figure lies within the 1.4 to 4.3 fF a unit of the
extracted reference capacitor array. The testbenches of the memory cell
and the hold stage hold fewer cells than the slice. They add what the
slice joins to each node as the ``load_*`` parameters of
``design/slice_params.spice``, each the largest over the corners, as
listed below.

=================  =====  ==================================================
Parameter          Value  Content
=================  =====  ==================================================
``load_cell_vg``   50 fF  Memory-cell virtual ground, the six off write
                          switches, the off reset switch and routing
``load_cell_out``  64 fF  Memory-cell output, the off output-reset switch,
                          routing and the bottom plate of CBF
``load_node``      97 fF  Summation node hung on the virtual ground while
                          writing, with four transconductor outputs, its
                          write, dump and multiplexer switches and wiring
``load_read_ch``   29 fF  Driven plate of CH in the read testbench, its
                          bottom plate, routing and the off read and flip
                          switches of the other side
``load_flip_ch``   29 fF  Driven plate of CH in the hold testbench, its
                          bottom plate, routing and the two off read
                          switches
``load_hold_vg``   14 fF  Hold virtual ground, the off hold virtual-ground
                          switch and routing
``load_hold_out``  17 fF  Hold output, the off output-reset switch and
                          routing
``load_route``     10 fF  Routing of one node outside the drawn cells
=================  =====  ==================================================

4.6 Search
----------

For each vsw of 0.40, 0.45 and 0.50 V and each CBF of 4 to 20 MiM units,
the smallest CH of 2 to 16 units is found by bisection. Each candidate is
a complete design, with the transconductor, the switches and both
amplifiers sized in that order. The budget and the hold buffer's gain
error fall as CH grows, while the read needs more current, until at some
large CH an amplifier can no longer be sized. A CH whose design meets the
budget, or fails for any reason but the hold buffer's gain error,
therefore lies at or above the one sought. Of the designs that meet the
budget, the one of least supply current at tt is chosen, and of equal ones
that of least CBF + CH, then least CBF, then least vsw.

4.7 Supply and other rows
-------------------------

The supply current is taken at tt and 1.8 V by consumer. The bias draws
6 uA for its 2.5 uA reference, the pfet mirror's diode and four
cascode-gate branches, and one replica input unit for each amplifier at
the amplifier's current a unit. Each bootstrapped switch charges the gates
of its switch and two auxiliary units and 44 fF of boot and drive nodes
from vdd at each turn-on. The 44 fF come from the extracted three- and
nine-unit switches, which drew 1.91 and 2.29 uA in the boot_switch
testbench at tt with one turn-on in 50 ns, the same amount beyond the gate
charge of each. Each clock line draws twice the charge of its gates and
30 fF of wire at each toggle, its buffer chain included. The memory cells'
lines and switches act once a frame and the hold stages' twice.

The delay row is the summation-node time constant at its worst corner.
The nonlinearity row is the change of the memory cell's finite-gain error
between the two ends of the swing over 12, the bow of an evenly changing
gain from its least-squares line. The gain_mismatch rows take the MiM
mismatch of 0.061 % for a group of two units from the caparray_mc
testbench of the primitive library, scaled by the square root of the area
and by the square root of 2 for two cells. The gain_match row is zero by
symmetry, because the four cells are drawn alike. The area row is the
drawn unit area times the routing factor. The script also predicts the
noise and the gain_match row with the CBF of memory cell 1 halved.


5. Results
==========

5.1 Sizes
---------

The sizes below are those of ``make sizing``, as written in
``design/slice_params.spice``. Every figure of this section is taken from
``design/sizing_report.txt``, which the same run generates.

=====================  ======================================================
Quantity               Value
=====================  ======================================================
vsw                    0.40 V
vcm                    0.5 x vdd
CBF                    19 MiM units, 1052 fF at tt, 908 fF at fast_hot
CH                     4 MiM units, 221 fF at tt
Transconductor         2103 nA full scale, 1578 nA bias, nfet 2 and pfet 2
                       units of L 1.00 um in series
Memory-cell amplifier  38 uA, nfet 12 and pfet 12 units of L 0.15 um,
                       level shift 6 MiM units
Hold buffer            24 uA, nfet 8 and pfet 10 units of L 0.50 um,
                       level shift 6 MiM units
Boot capacitor         10 MiM units, auxiliary devices 1 unit each
nfet switches          Multiplexer 1, write 4, dump 1, virtual-ground reset
                       9 and hold virtual ground 3 units
Bootstrapped switches  Output reset 6, read 4, flip 4 and output 8 units
Refresh gates          1 unit
=====================  ======================================================

Section 4 of ``design/sizing_report.txt`` gives the worst on-resistance of
each switch, all at slow_hot but for the refresh gate at slow_cold.

5.2 Predicted figures
---------------------

The amplifiers are predicted as below by corner.

================================  =====  ========  ========  =========  =========
Figure                            tt     slow_hot  fast_hot  slow_cold  fast_cold
================================  =====  ========  ========  =========  =========
CH read settling, ns              5.66   7.61      5.71      5.92       4.39
Output settling, ns               18.38  19.70     20.85     15.92      16.85
Memory-cell gm/C, MHz             278    233       257       308        345
Hold gm/C, MHz                    98     87        89        112        114
Memory-cell open-loop gain        80     125       50        120        46
Hold open-loop gain               2524   1930      2392      2858       3322
Memory-cell gain error, %         1.646  1.085     2.624     1.117      2.782
Hold gain error, %                0.286  0.285     0.331     0.244      0.297
Memory-cell noise, nV/rtHz        8.69   9.12      9.50      7.82       8.38
Bootstrapped gate-source, V       1.63   1.47      1.74      1.47       1.74
================================  =====  ========  ========  =========  =========

The transconductor is predicted as below.

===========================  =====  ========  ========  =========  =========
Figure                       tt     slow_hot  fast_hot  slow_cold  fast_cold
===========================  =====  ========  ========  =========  =========
Output noise, pA/rtHz        0.770  0.792     0.805     0.735      0.746
Output resistance, Mohm      5.8    5.6       5.7       5.7        5.7
Compliance low, V            0.22   0.25      0.24      0.19       0.18
Compliance high, V           1.52   1.29      1.65      1.35       1.71
Input full scale, mV peak    71     81        77        62         59
===========================  =====  ========  ========  =========  =========

5.3 Noise
---------

The output noise by term is given below, in mV rms. The budget at
fast_hot, with the kit's low capacitance and 10 % estimate error, is
0.445 mV against 0.6 mV.

=========  =====  ========  ========  =========  =========
Term       tt     slow_hot  fast_hot  slow_cold  fast_cold
=========  =====  ========  ========  =========  =========
input      0.164  0.146     0.198     0.136      0.184
reset      0.067  0.068     0.079     0.055      0.064
amplifier  0.194  0.185     0.205     0.182      0.210
write      0.056  0.054     0.069     0.044      0.058
hold       0.175  0.174     0.211     0.141      0.171
buffer     0.147  0.151     0.162     0.132      0.143
total      0.353  0.341     0.404     0.307      0.367
=========  =====  ========  ========  =========  =========

5.4 Supply
----------

The supply current at tt and 1.80 V is given below by consumer. Section
9.1 of ``design/sizing_report.txt`` splits the clock current by line.

=========================  ======
Consumer                   uA
=========================  ======
Memory-cell amplifiers     152.0
Hold buffers               48.0
Bias                       12.2
Bootstrapped switches      20.7
Clock lines                49.6
Total                      282.5
=========================  ======

5.5 Slice rows
--------------

The noise row is predicted by the totals of Section 5.3, and the cell rows
cell_read and hold_settling by the settling of Section 5.2. The other
slice rows that the script predicts are given below with their worst
corner. All rows are met by prediction.

=============  =========  =========  ============
Row            Predicted  Limit      Worst corner
=============  =========  =========  ============
power          0.509 mW   0.6 mW     tt, 1.8 V
area           28770 um2  40000 um2  all
delay          0.058 ns   1.5 ns     slow_hot
nonlinearity   0.0074 %   0.5 %      fast_cold
gain_mismatch  0.028 %    1 %        tt
gain_match     0 %        1 %        all
=============  =========  =========  ============

With the CBF of memory cell 1 halved, the predicted noise is 0.477, 0.448
and 0.560 mV at tt, slow_hot and fast_hot, and the gain_match row reads
49.8 to 49.9 %.


6. Predictions against simulation
=================================

The figures that signoff measures on the extracted cells are given beside
the script's predictions in Tokmere Slice Cells, Section 7. The margins of
Section 4.3 and the compliance factor of Section 4.1 are calibrated on
those testbenches.

``tests/python/test_amplifier.py`` simulates the memory-cell amplifier of
``design/feasibility/amplifier.spice`` at the kept sizes at slow_hot with
the loads that the script assumes. Its gain-bandwidth, input noise density
and read settling must each agree with the script's within a factor of
1.5, so that an error of a factor of 2 fails.


7. Read feasibility study
=========================

``make feasibility`` runs ``design/feasibility/read.sp`` with the sizes of
``design/slice_params.spice`` at tt, slow_hot and fast_hot, and writes
``design/feasibility/read_report.txt``. The deck holds one memory cell and
one hold stage with the telescopic amplifiers of
``design/feasibility/amplifier.spice``, five bootstrapped switches of
``design/feasibility/boot_switch.spice`` and transistor-level bias
replicas. It writes samples of -200, +200 and -200 mV, so that CH and the
output step by 400 mV in both directions. It is a schematic-level study
and not a signoff run.

Each corner runs with the 8 ns read and 25 ns slot, and with a 30 ns read
and 60 ns slot for the final values. Both timings run again with an ideal
source in place of the memory cell, which gives the hold stage alone. The
report gives the settling of CH and of the output to 0.4 mV, the static
gain error and offset of the chain and of the hold stage alone, the supply
by consumer and the drain margin of each amplifier device. It judges the
settling against 8 and 25 ns, and each bootstrapped switch against 0.2 ns
above 1.951 V for any terminal pair. At fast_hot, diagnostic runs leave the
hold stage open between its slot and its next read, where the design holds
it in reset, and make one switch ideal at a time.


8. Limitations
==============

The sizing does not predict the droop, pattern, noise_model, model_gain
and model_delay rows, because they need the slice testbenches and the
Verilog-A model. Its other limits are listed below.

- The nodes outside the drawn cells take the estimates of Section 4.5
  until the slice is laid out. These are the virtual grounds, outputs and
  CH plates outside the amplifier cells, the summation nodes and the clock
  lines.
- Extracted wiring is scaled with the units of a candidate. The proportion
  held for drawn level-shift arrays of 6 to 12 units, which bound the
  search, and a design far from the drawn one is judged on scaled wiring
  until the next pass extracts it.
- The noise density at 10 MHz is used as white noise over the whole band,
  although part of it is flicker noise.
- The unit tables are made with the source at the rail, so the body effect
  of the cascodes is not in the sizing.
- The level-shift refresh gate of one unit is slowest at slow_cold. The
  sizing does not judge how long the park refresh must last to settle the
  level-shift capacitors through it.
