.. ===========================================================================
.. primitives.rst  Leaf cells of the layout-primitive library
.. ===========================================================================

=========================
Tokmere Primitive Library
=========================


1. Overview
===========

The primitive library holds the hand-drawn leaf cells from which every
Tokmere block is tiled. Each leaf is drawn by explicit coordinates in one
script under ``tcl/leaf/``, through the ``tokmere`` package in
``tcl/tokmere/``. ``make layout`` writes every cell to ``build/mag/``. Each
cell has a schematic under ``spice/leaf/`` that is written apart from its
layout, and every port is a label on metal in the cell itself.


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


6. Signoff
==========

``signoff/primitives.toml`` lists all 24 cells. ``signoff run`` judges drc,
lvs and pex for each of them. Signoff refuses lvs for a cell whose schematic
holds no device, which is the case for the eight guard-ring segments. Their
lvs item stays open in ``signoff/pending`` as a tool row, and ``make
tap-check`` stands in. That check loads each segment in Magic and fails
unless the segment has exactly one port, the port's net reaches a contacted
tap, and no device layer is drawn.
