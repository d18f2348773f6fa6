.. ===========================================================================
.. primitives.rst  Cells and procedures of the layout-primitive library
.. ===========================================================================

=========================
Tokmere Primitive Library
=========================


1. Overview
===========

The primitive library holds the hand-drawn leaf cells from which every
Tokmere block is tiled, and the procedures that tile them. Each leaf is
drawn by explicit coordinates in one script under ``tcl/leaf/``, through the
``tokmere`` package in ``tcl/tokmere/``. ``make layout`` writes every cell
to ``build/mag/``. Each leaf has a schematic under ``spice/leaf/`` that is
written apart from its layout, and every port is a label on metal in the
cell itself.

The tiling procedures build mirrors, common-centroid pairs, capacitor arrays
and guard rings from the leaf cells only, and never stretch a unit. Each
writes ``build/mag/NAME.mag`` and ``build/spice/NAME.spice``, whose
subcircuit lists the intended devices with its ports read from the layout's
labels in port order. ``layout/primitives.tcl`` builds one reference
instance of each, and the testbenches of section 10 measure them.


2. MOS unit fingers
===================

Each MOS family has one finger of fixed width. The gate length is a drawing
parameter, and a cell at another length than the family's default carries
the length in its name (``tok_nfet_unit_l0p50`` is 0.50 um). The families
are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 10 16 26

   * - Cell
     - Device
     - W (um)
     - Default L (um)
     - Drawn lengths (um)
   * - ``tok_nfet_unit``
     - nfet_01v8
     - 1.00
     - 0.15
     - 0.15, 0.50, 1.00
   * - ``tok_pfet_unit``
     - pfet_01v8 in n-well
     - 2.00
     - 0.15
     - 0.15, 0.50, 1.00
   * - ``tok_nfet_hv_unit``
     - nfet_g5v0d10v5
     - 2.00
     - 0.50
     - 0.50
   * - ``tok_pfet_hv_unit``
     - pfet_g5v0d10v5 in n-well
     - 2.00
     - 0.50
     - 0.50

Every unit has the ports listed below, all on metal 1.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Port
     - Shape
   * - D
     - Drain column over the right-hand contact row, 0.26 um wide, the
       height of the diffusion, wide enough for a via1.
   * - G
     - Gate pad above the diffusion, inside the cell. A metal-1 line drawn
       across the pads of abutted units joins their gates.
   * - S
     - Source column over the left-hand contact row, as D.
   * - B
     - Body rail over the contacted tap strip at the bottom. It spans the
       whole pitch, so abutted units share one rail.

The units tile with themselves by abutment on the pitch and height below.
Each unit carries its own diffusion and its own body tap, so a lone unit
passes DRC and LVS. The side margin is half the diffusion spacing, or the
n-well enclosure of the diffusion where the unit has a well. The thick-oxide
tap strip is 0.47 um high, because a narrower one has its HVI grown in the
GDS and leaves notches between abutted units.

.. list-table::
   :header-rows: 1
   :widths: 30 12 18 18

   * - Cell
     - L (um)
     - Pitch (um)
     - Height (um)
   * - ``tok_nfet_unit``
     - 0.15
     - 0.990
     - 2.215
   * - ``tok_nfet_unit_l0p50``
     - 0.50
     - 1.340
     - 2.215
   * - ``tok_nfet_unit_l1p00``
     - 1.00
     - 1.840
     - 2.215
   * - ``tok_pfet_unit``
     - 0.15
     - 1.080
     - 3.440
   * - ``tok_pfet_unit_l0p50``
     - 0.50
     - 1.430
     - 3.440
   * - ``tok_pfet_unit_l1p00``
     - 1.00
     - 1.930
     - 3.440
   * - ``tok_nfet_hv_unit``
     - 0.50
     - 1.370
     - 3.375
   * - ``tok_pfet_hv_unit``
     - 0.50
     - 1.730
     - 3.680


3. Switch and capacitor units
=============================

``tok_switch_unit`` is a transmission gate of one nfet finger (W 1.00 um)
and one pfet finger (W 2.00 um) at L 0.15 um, on a pitch of 1.080 um and a
height of 5.615 um. The nfet lies at the bottom over its p-tap rail, and the
pfet is mirrored above it under its n-tap rail, so that both gate pads face
each other in the middle. Its ports are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Layer
     - Function
   * - A
     - metal 2
     - Source column of both fingers
   * - B
     - metal 2
     - Drain column of both fingers
   * - EN
     - metal 1
     - nfet gate, asserted high
   * - ENB
     - metal 1
     - pfet gate, asserted low
   * - VDD
     - metal 1
     - n-well rail at the top
   * - VSS
     - metal 1
     - Substrate rail at the bottom

``tokmere::switch_split`` draws the same two fingers with the rails, gates
and pitch of ``tok_switch_unit``, for a switch whose terminals must not
couple. Each source and drain has one contact at the end of its finger, B
at the lower end and A at the upper end, and the metal-2 column of A runs
outside the unit's left edge. B is left as two pads that the caller joins.
The amplifiers draw their refresh gate from GP to OUT this way. In a flat
Magic extraction of each cell alone with coupling capacitances, A couples to
B by 0.84 fF in ``tok_switch_unit`` and by 0.04 fF in the split unit. Its
ports besides EN, ENB, VDD and VSS are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Layer
     - Function
   * - A
     - metal 2
     - Upper source pad, joined to the nfet source pad
   * - BN
     - metal 2
     - nfet drain pad at the bottom
   * - BP
     - metal 2
     - pfet drain pad above the pfet gate pad

``tok_mim_unit`` is one cap_mim_m3_1 of 5.0 um by 5.0 um with its bottom
plate on metal 3 (port BOT) and its top plate on metal 4 (port TOP). Its
pitch of 6.480 um keeps each capacitor 1.34 um from a neighbour's bottom
plate, so that units with separate plates tile without further spacing.


4. Guard-ring segments
======================

The guard-ring segments are 0.48 um wide. An edge is 0.50 um long and a
corner is square, and the tap diffusion spans the whole segment, so that
abutted segments form an unbroken ring. Each segment has one contact and one
port on metal 1. The segments are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 30 14 22

   * - Cells
     - Tap
     - Port
     - Well
   * - ``tok_ptap_corner``, ``tok_ptap_edge``
     - p-tap
     - SUB
     - none
   * - ``tok_ntap_corner``, ``tok_ntap_edge``
     - n-tap
     - WELL
     - n-well, 0.18 um past the tap
   * - ``tok_ptap_hv_corner``, ``tok_ptap_hv_edge``
     - thick-oxide p-tap
     - SUB
     - none
   * - ``tok_ntap_hv_corner``, ``tok_ntap_hv_edge``
     - thick-oxide n-tap
     - WELL
     - n-well, 0.33 um past the tap

The n-well of an n-tap segment reaches past its pitch by the enclosure, and
abutted segments overlap it. Deep n-well is drawn by the ring procedure, not
by the segments.


5. Tiling cells
===============

The cells below prove that each unit tiles with itself on its own pitch.
They are signed off with the leaf cells.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Cell
     - Content
   * - ``tok_nfet_row4``
     - Four nfet units in parallel, with one metal-1 gate line and the
       sources and drains strapped on metal 2, the form of a write switch.
   * - ``tok_pfet_row4``
     - The same with four pfet units.
   * - ``tok_nfet_hv_row4``
     - The same with four thick-oxide nfet units.
   * - ``tok_pfet_hv_row4``
     - The same with four thick-oxide pfet units.
   * - ``tok_switch_row4``
     - Four switch units on shared EN, ENB, VDD and VSS lines, each with
       its own A and B.
   * - ``tok_mim_tile4``
     - Four capacitor units in 2 x 2, each with its own plates.


6. Mirrors and pairs
====================

``tokmere::mirror NAME FAMILY LENGTH INPUT_UNITS RATIO`` draws a 1:RATIO
current mirror of nfet or pfet units in one row. The INPUT_UNITS
diode-connected input units are spread evenly among INPUT_UNITS x RATIO
output units, symmetric about the middle of the row, so that both groups
share one centroid. One dummy unit stands at each end. A mirror whose input
and output counts are both odd cannot share a centroid and is refused.

``tokmere::pair NAME FAMILY LENGTH PATTERN`` draws a common-centroid pair
from a list of row strings of A and B, such as ``{ABBA}`` or ``{ABBA BAAB}``,
with a dummy unit at each end of every row. It refuses a pattern with other
letters, rows of unequal length, unequal counts of A and B, or centroids of
A and B that differ along either axis. The ports of both procedures are
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Procedure
     - Ports in order
     - Layer
   * - mirror, nfet
     - IN, OUT, VSS
     - IN and OUT on metal 3, VSS on metal 1
   * - mirror, pfet
     - IN, OUT, VDD
     - IN and OUT on metal 3, VDD on metal 1
   * - pair
     - DA, DB, GA, GB, S, B
     - B on metal 1, all others on metal 3

In each row, drains and sources off the rail are strapped on metal 2 across
the diffusion, and each gate net runs on a metal-2 bus above the row. Every
net rises on a metal-3 line 0.33 um wide at a row end, which joins the rows,
makes the mirror's diode connection and carries the port label. Sources on
the rail and all terminals of a dummy are tied to the body rail on metal 1.
The subcircuit lists one device per unit, dummies included, and signoff's
lvs drops the shorted dummies from both netlists.


7. Capacitor array
==================

``tokmere::capacitor_array NAME GROUPS`` draws GROUPS capacitor groups, at
least two, of two ``tok_mim_unit`` each in one core row, in the order
1 2 ... K K ... 2 1. The centroid of every group therefore lies at the
centre of the array. A closed ring of dummy units surrounds the core row and
a routing channel below it, and every unit lies on the pitch of 6.480 um.
Its ports are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Port
     - Layer
     - Function
   * - TOP1 to TOPK
     - metal 4
     - Top plates of groups 1 to K
   * - BOT1 to BOTK
     - metal 2
     - Bottom plates of groups 1 to K
   * - DUM
     - metal 4
     - Both plates of every dummy

Each group has one top-plate line on metal 4 and one bottom-plate line on
metal 2 in the channel, and each line spans only its own group's units.
Group 1 is the outermost pair and has the longest lines. The bottom-plate
lines hang from via2 tabs under the core row, and the top-plate lines lie in
a separate band, so that no line crosses another line of its own layer and
no group's top-plate line lies over its own bottom-plate line. Each unit's
top-plate stub lies on its outer side and its bottom-plate tab on its inner
side, so that no top-plate stub crosses its own group's bottom-plate line.
The channel is one row high for up to four groups and grows by one row when
the 1 um gap between the bands no longer fits. The lines end inside the
dummy ring, so a parent cell reaches them through the channel, where metal 3
may lie more than 0.6 um from the cell edge of either row of units.

The metal-3 tabs keep 1.34 um from every other capacitor, which only
Magic's rules check. The KLayout deck checks 0.5 um and passes over metal 3
that touches a capacitor, so the spacing is also held by a test of the plan
in ``tests/tcl/caparray.test``.


8. Guard rings
==============

``tokmere::guard_ring NAME CORE FAMILY DEEP`` places cell CORE inside a
closed ring of FAMILY corner and edge segments. The ring's opening is the
core's bounding box plus the gap below on every side, rounded up to whole
0.50 um edges, and the core sits in its middle. With DEEP 1 the core lies in
deep n-well, and an n-well frame from 1.03 um inside to 0.40 um outside the
deep n-well's edge closes the isolated p-well, so DEEP 1 needs an n-tap
family. The core and the ring must have the same oxide. The gap from the
core's box to the ring's tap is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Family
     - Gap, core without n-well (um)
     - Gap, core with n-well (um)
   * - ``ptap``
     - 0.270
     - 0.270
   * - ``ptap_hv``
     - 0.370
     - 0.430
   * - ``ntap``
     - 0.520
     - 1.450
   * - ``ntap_hv``
     - 0.760
     - 2.330

The cell's ports are the core's ports, labelled at the same places, followed
by the ring's port WELL (n-tap) or SUB (p-tap) on the lower-left corner. A
p-tap ring around a core with substrate taps, or a deep n-well ring around a
core with n-well, is on the net of one of the core's ports and adds no port.
The subcircuit holds the core's devices. In deep n-well the core's body is
an isolated p-well with a net of its own, and the substrate outside appears
in the extracted netlist only as capacitance.

9. Reference instances
======================

``layout/primitives.tcl`` builds one reference instance of each tiling
procedure, and ``signoff/primitives.toml`` signs each off with the leaf
cells. Mirrors and pairs use the unit lengths of the amplifiers of the
slice, L 0.15 um for the memory-cell amplifier and L 0.50 um for the hold
buffer and the bias. The instances are given in the table below, with the
area that signoff reports.

.. list-table::
   :header-rows: 1
   :widths: 24 18 8 30 20

   * - Cell
     - Device
     - L (um)
     - Arrangement
     - Area (um2)
   * - ``tok_mirror_n1x4``
     - nfet_01v8
     - 0.50
     - D BBABBBBABB D
     - 42.03
   * - ``tok_mirror_p1x4``
     - pfet_01v8
     - 0.50
     - D BBABBBBABB D
     - 64.39
   * - ``tok_pair_n_abba``
     - nfet_01v8
     - 0.15
     - D ABBA D
     - 26.70
   * - ``tok_pair_n_2d``
     - nfet_01v8
     - 0.50
     - D ABBA D below D BAAB D
     - 65.08
   * - ``tok_caparray4``
     - cap_mim_m3_1
     - 
     - 1 2 3 4 4 3 2 1, 24 dummies
     - 1572.2
   * - ``tok_ring_nfet_hv``
     - nfet_g5v0d10v5
     - 0.50
     - one unit in deep n-well, ``ntap_hv`` ring of 6 by 10 edges
     - 37.44

The mirrors and pairs are extracted with wire resistance (``parasitics =
"rc"``), because the drop along a shared rail is a systematic ratio error.
The capacitor array and the ring are extracted with capacitance only. The
ring's tap is 3.96 um by 5.96 um, and its n-well frame and outline are
5.20 um by 7.20 um. Its ports are D, G, S, B and WELL.


10. Testbenches
===============

The testbenches under ``benches/`` measure the rows of the locked primitive
specification on the extracted reference instances at the five corners, and
in 40 mismatch samples at tt. Each prints its figure once for every
instance or group, and signoff judges every value. They are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - Testbench
     - Figure
     - Method
   * - ``mirror``
     - ratio_error_pct
     - 10 uA into the input of each mirror, output held at the input's
       drain voltage by a follower, magnitude of I(OUT) / (4 I(IN)) - 1
   * - ``mirror_mc``
     - ratio_error_pct
     - The same for ``tok_mirror_n1x4`` alone, signed
   * - ``pair``
     - offset_mv
     - 20 uA tail, gate B at 0.9 V, both drains at vdd - 0.4 V, gate A
       swept over +-100 mV in 0.5 mV steps. Magnitude of the differential
       gate voltage at which both drain currents are equal.
   * - ``pair_mc``
     - offset_mv
     - The same for ``tok_pair_n_2d`` alone, signed
   * - ``caparray``
     - ratio_error_pct
     - All plates at vdd / 2 and the dummies at ground. One AC run at
       1 MHz for each group, with only its top plate driven. Each group's
       capacitance is the current into its own bottom plate, and the figure
       is the magnitude of its error against the mean of the four groups.
   * - ``caparray_mc``
     - ratio_error_pct
     - The same for group 1 alone, signed

Each measurement was checked against a hand calculation in
``tests/benches/bench_test.py``, which runs the testbench decks at tt on
circuits under ``tests/cases/benches/``. The cases are given in the table
below. The relative tolerance is 0.1 %, except 5 % for the pair offset.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Circuit
     - Expected by hand
   * - Mirror, strong and weak
     - 404 or 396 output units against 4 x 100 input units
     - 1.0 % (mirror), +1.0 % and -1.0 % (mirror_mc)
   * - Mirror, past the row
     - 404.2 output units against 4 x 100
     - 1.05 %
   * - Pair, A or B strong
     - 51 units on one side, 50 on the other, L 0.15 um
     - ln(51/50) / (gm/ID) = 0.836 mV, with gm/ID 23.70 /V from a second
       simulation of one side, negative for A strong in pair_mc
   * - Pair, past the row
     - 81 units against 80
     - between 0.5 and 0.6 mV
   * - Array, one group large
     - groups of 2, 2, 2, 3 units, and 3, 2, 2, 2
     - 11.11 % and 33.33 %, signed in caparray_mc
   * - Array, unit capacitance
     - two units of 5 um by 5 um
     - Ca (W + dw)(L + dw) x 2 = 106.09 fF, from the kit's nominal
       Ca 2.0 fF/um2 and dw 0.15 um
   * - Array, past the row
     - groups of 403, 400, 400, 400 units
     - 0.561 % and 0.187 %
   * - Missing or cut-off circuit file
     - absent file, subcircuit without .ends
     - the run fails and names the cause

11. Results
===========

The rows of the locked primitive specification were measured by
``signoff run signoff/primitives.toml`` in ``bash .ci/run`` on the tree of
this datasheet, on the extracted reference instances. The binding rows are
given in the table below with their worst value and corner.

.. list-table::
   :header-rows: 1
   :widths: 22 30 14 16 18

   * - Row
     - Figure
     - Limit
     - Worst
     - Corner
   * - mirror_error
     - mirror.ratio_error_pct
     - at most 1 %
     - 0.0031 %
     - slow_cold
   * - pair_offset
     - pair.offset_mv
     - at most 0.5 mV
     - 0.0029 mV
     - slow_cold
   * - cap_ratio
     - caparray.ratio_error_pct
     - at most 0.5 %
     - 0.023 %
     - fast_hot, fast_cold

The worst mirror is ``tok_mirror_n1x4`` and the worst pair is
``tok_pair_n_abba``. The worst capacitor group is group 1, the outermost,
whose longer lines add 0.02 fF more between its terminals than the mean. Its
error was predicted by hand from the wiring capacitance between each group's
terminals in the extracted netlist, 4.754, 4.725, 4.719 and 4.728 fF, as
+0.020, -0.006, -0.011 and -0.003 % at tt, and the testbench gave 0.0201,
0.0058, 0.0109 and 0.0034 %. Each group is 110.84 fF at tt, the 106.09 fF of
its two units and 4.75 fF of wiring.

The stretch rows are given in the table below. Each is the standard
deviation of 40 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 30 14 16 18

   * - Row
     - Figure
     - Limit
     - Measured
     - Status
   * - mirror_sigma
     - mirror_mc.ratio_error_pct
     - at most 1 %
     - 6.49 %
     - missed
   * - pair_sigma
     - pair_mc.offset_mv
     - at most 2 mV
     - 4.95 mV
     - missed
   * - cap_sigma
     - caparray_mc.ratio_error_pct
     - at most 0.2 %
     - 0.061 %
     - met

The three figures agree with Pelgrom's law by hand. The pair's 4.95 mV on
2 um2 a side gives a threshold coefficient of 7.0 mV um. The mirror's input
of 1 um2 and output of 4 um2 then differ by 5.53 mV, and at the input's
gm/ID of 12.09 /V this is 6.69 %, against 6.49 % measured. The kit gives a
MiM unit of 26.5 um2 a deviation of 0.47 % / 5.15 = 0.091 %, so a group of
two units against the mean of four groups has 0.091 / 1.41 x 0.866 =
0.056 %, against 0.061 % measured. A 40-sample deviation is uncertain by
about 11 %.

The mirror and pair rows are stretch rows, and the reference instances are
drawn at the sizes that the amplifiers will use, not for these rows. Both
figures fall as the square root of the gate area, so the mirror needs about
42 times its area and the pair about 6 times to meet them.


12. Guard-ring check
====================

``make ring-check`` runs ``tcl/checks/ring_check.tcl`` in Magic on every
built layout that holds a thick-oxide device, drawn in it or in a subcell.
The leaf units and four-unit rows of the thick-oxide families are left out,
because they are tiled inside rings and are never placed alone. The check
flattens each layout, reads its rectangles back, and fails unless deep
n-well lies under the whole of each thick-oxide device and a closed ring of
tap diffusion surrounds it. Enclosure is decided by flood-filling the area
free of tap from outside the bounding box, on a grid compressed to the
rectangle edges, so a gap of one 0.005 um grid step fails the check. A
missing, truncated or garbled file, a subcell that cannot be read, a layout
with no thick-oxide device and an empty file list all fail it.

Its cases in ``tests/checks/ring_check_test.sh`` are a clean ring, a ring
with one edge deleted, a ring one grid step short of closing, a device
outside deep n-well and one partly over it, two devices of which only the
second or only the first is unguarded, a layout with no device, a missing
subcell, a truncated, a garbled and a missing file, no files, a failing and
a passing layout in both orders, and the agreement of the device types that
the Makefile selects by with those that the check judges.

The planted fault ``open_guard_ring`` of ``signoff/primitives.toml`` applies
``tests/faults/open_guard_ring.patch``, which deletes one edge segment of
``tok_ring_nfet_hv``. The check must then report that the unit's device has
no closed tap ring around it.


13. Signoff
===========

``signoff/primitives.toml`` lists the 24 leaf and tiling cells and the six
reference instances. ``signoff run`` judges drc, lvs and pex for each of
them, the specification rows of section 11 and the planted fault of
section 12. Signoff refuses lvs for a cell whose schematic
holds no device, which is the case for the eight guard-ring segments. Their
lvs item stays open in ``signoff/pending`` as a tool row, and ``make
tap-check`` stands in. That check loads each segment in Magic and fails
unless the segment has exactly one port, the port's net reaches a contacted
tap, and no device layer is drawn.
