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
corners of the slice specification. The tables are listed below.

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

Small-signal figures are taken at the unit's terminals from ``.ac`` runs, so
they include the model's series resistance and overlap capacitance. The
nfet's drain noise at 10 MHz holds a large flicker part (13.9, 5.7 and 3.8
times 4kT gm at L 0.15, 0.50 and 1.00 um at tt), and the sizing uses that
density as white noise over the whole band.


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
as one device of their summed length.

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
least 85 % of vdd across the largest switch's gate. Each clock line charges
its gates and 30 fF of wire once a toggle, and its buffer draws twice that.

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
