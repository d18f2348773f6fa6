.. ===========================================================================
.. design_review.rst  Findings of the design review and their tests
.. ===========================================================================

==============================
Tokmere Design Review Findings
==============================


1. Scope
========

This document is the project's table of the findings R1 to R33 of the design
review of the Tokmere plan. Section 2 gives R1 to R10. Section 3 gives the
four cases that the project found by reading the Tokmere architecture, and
Section 4 gives R11 to R22, of which R11 to R14 are those four cases.
Section 5 gives the status of R23 to R33. Each entry gives the failing
case, the severity, the fix in the design, the test or run that covers it
and its status.

The status of every finding is the one at step 3 of the order of work (the
Tokmere architecture, Section 13, Order of work). Step 3 adds the sizing
script, the device tables and the read feasibility run, which Section 2.1
lists. A finding covered by step 3 names the make target and its test or
printout, and Section 4.2 gives the figures of these runs. A finding that
is still pending names the later step that covers it. Section 4.4 gives
the status at step 4 of R15, R17, R18 and R22, whose cells step 4 adds.

Several findings replaced part of the fix of an earlier one. Each entry
gives the fix as it now stands in the design, and Section 4.3 lists the
changes. The reference design is the one described in A 1.2-mW/Channel
Pitch-Matched Transceiver ASIC Employing a Boxcar-Integration-Based RX
Micro-Beamformer for High-Resolution 3-D Ultrasound Imaging.


2. Findings R1 to R10
=====================

The findings of the first round, given in the section "Findings" of the
design review of the Tokmere plan, are listed in the table below, most
serious first.

.. list-table::
   :header-rows: 1
   :widths: 13 24 8 24 18 13

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covering test or run
     - Status
   * - R1, mid-rail switches do not conduct at the slow corners
     - A 5/10 um transmission gate at 0.9 V measured 1.45 kohm at tt and
       about 200 kohm at ss, -40 C, 1.62 V. The write path's R x C reached
       20 to 30 ns against the 1.5 ns delay row.
     - High
     - Every switch on a node near vsw (about 0.45 V) is an nfet_01v8,
       where 1 um measured 2.2 kohm at slow_cold. Every switch that acts
       within a frame on a mid-rail node is a bootstrapped nfet_01v8
       (R17), and the read is a voltage read (R18).
     - On-resistance tables at every corner in step 3. Delay and pattern
       rows at slow_cold in steps 5 and 6.
     - On-resistance covered by ``make tables`` (nfet unit near vsw,
       transmission-gate unit and bootstrapped nfet) and by the switch
       table of ``make sizing``. Rows pending, steps 5 and 6.
   * - R2, a folded-cascode amplifier cannot settle the read within the
       power row
     - Settling to 0.1 % in 10 ns with 0.83 pF of load and a feedback factor
       of 0.82 needs 0.70 mS. A 40 uA folded cascode gives about 180 uS at
       slow_hot, and reaching the target costs about 155 uA an amplifier.
     - High
     - Inverter-based current-reuse amplifiers with capacitive level
       shifters, as in the reference design (Section IV-B, Fig. 7(b)),
       telescopic since R15 and sized from the slow_hot read first. The
       read takes 8 ns of the 12.5 ns slot.
     - Settling prediction of the sizing script against simulation in
       step 3. Power and pattern rows in steps 5 and 6.
     - Covered by ``make sizing`` (read settling printout) and
       ``make feasibility`` (8 ns read). Rows pending, steps 5 and 6.
   * - R3, the slice testbenches do not fit the 60-minute CI
     - A deck of about 400 devices measured 84 s of CPU per simulated
       microsecond, 165 s with 0.5 ns trnoise sources and 13 s to parse the
       models. The first plan's testbenches came to about 7 h of CPU.
     - High
     - Noise row at tt, slow_hot and fast_hot over about 5 us with trnoise
       steps of 1 ns or more. One combined transient a corner, Monte Carlo
       transients of about 0.3 us, and ``make full`` for the long forms.
     - Wall time of every signoff run and of CI. CPU table per testbench in
       step 5.
     - Wall time reported. CPU table pending, step 5.
   * - R4, the droop row had no hold state
     - A frozen clock integrates the transconductor's static error, 40 mV
       over 2 us for an error of 1 % of full scale. Dropping all phases
       lets the summation nodes float and leak 7 to 109 mV/pF at fast_hot.
     - High
     - A park state, also used during transmit, opens every write switch
       and holds each summation node at vsw through its dump switch. The
       droop testbench measures in park, as amended by R13 (section 3.3).
     - Droop row, droop testbench of step 5.
     - Pending, step 5.
   * - R5, the stress thresholds contradicted the corner supplies
     - The fast corners put vdd at 1.98 V, above the 1.95 V maximum of the
       1.8 V devices, and vddh at 5.5 V, equal to the gate rating. A
       shifter node reached 5.53 to 5.79 V.
     - High
     - vdd corners at the kit's own 1.60 V and 1.95 V library supplies.
       vddh is a regulated rail of 4.75 to 5.25 V. The stress limits are
       unchanged. The transmit/receive switch holds no 1.8 V device (R19).
     - Both stress rows at every corner and the ``thin_oxide_switch``
       fault.
     - Supplies in place. Stress rows pending, step 7.
   * - R6, the transmit-to-receive change overstressed the receive pin
     - With the 1 pF element left at 10 V and the gate raised to vddh after
       the clamp released, the receive pin reached 3.2 V at slow_cold and
       4.1 V at fast_hot.
     - Medium
     - A transmit, discharge and receive sequence. The receive-side gate
       swings to vddh, and a discharge phase with the clamp on drains the
       element before the clamp is released (R16).
     - Transmit testbench over the whole sequence, both stress rows and
       ``rx_peak``, in step 7.
     - Pending, step 7.
   * - R7, the transient noise sources left out the hold stages
     - A source in series with a cell's reference cannot leave reset charge
       on a shorted CBF, and nothing stood for the hold stages. With CH of
       200 fF at 85 C about 0.27 mV was missing, so a reading of 0.75 mV
       was about 0.80 mV.
     - Medium
     - A reference pin with its trnoise source for each memory cell and
       each hold stage. Each source is sized so that a transient of its
       state reproduces the sampled variance from .noise, and acts in the
       state where its term arises (R20). The total is checked by hand at
       one corner.
     - Hand check in the sizing comparison. ``noise_model`` row in steps 5
       and 6.
     - Hold-stage terms covered by the noise budget of ``make sizing``.
       Hand check and row pending, steps 5 and 6.
   * - R8, the noise budget was sized at the wrong corner
     - A 10 um MiM unit measured 234, 206 and 180 fF at high, nominal and
       low capacitance, and the low value occurs at fast_hot, at the same
       85 C as slow_hot. The budget sized at slow_hot reached 0.72 to
       0.79 mV at fast_hot. A 100-sample estimate has about 7 % error.
     - Medium
     - CBF sized at fast_hot with the low capacitance, including the hold
       stage, the write-opening term of R14 and the 10 % error of a
       50-sample estimate. Low-noise current sources in the
       transconductor.
     - Sizing tests of step 3. Noise row at fast_hot in steps 5 and 6.
     - Covered by ``make sizing`` (fast_hot noise budget, tests in
       ``tests/python/test_sizing.py``). Row pending, steps 5 and 6.
   * - R9, the quarter-width write-switch estimate was wrong
     - The plan expected under 0.5 ns at tt for a quarter-width switch, but
       a 1/2 um gate measured 9.8 kohm, about 1.2 ns on the summation node.
       A switch of fewer than four units cannot be quartered.
     - Low
     - Write switches of at least four units. The delay testbench reports
       each node and cell pair at every corner.
     - ``quarter_switch`` faults against the nonlinearity and delay rows.
       Delay and pattern rows in steps 5 and 6.
     - Unit finger and four-unit row in place. Rows pending, steps 5 and
       6. Faults pending, step 6.
   * - R10, the read slot and the clock budget did not close
     - The 12.5 ns hold load for cell 1 overlapped that cell's reset and
       would capture a partly reset sample. Eight write phases each
       switching about 160 fF at 10 MHz draw about 23 uA against the 10 uA
       budgeted.
     - Low
     - The slot is split into read 8 ns, gap 0.5 ns, reset 3 ns and gap
       1 ns, and the hold load ends before the reset. The power budget
       carries 40 uA of clock drive.
     - Sizing of step 3. Pattern and power rows in steps 5 and 6.
     - Clock drive covered by the power printout of ``make sizing``, read
       slot by ``make feasibility``. Rows pending, steps 5 and 6.


2.1 Status at step 3
--------------------

Step 3 adds the three make targets in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Target
     - Content
     - Findings
   * - ``make tables``
     - gm/ID tables of the nfet and pfet unit fingers at L 0.15, 0.50 and
       1.00 um, and on-resistance tables of the nfet unit near vsw, the
       transmission-gate unit and a bootstrapped nfet, at the five corners,
       written under ``design/tables/``.
     - R1
   * - ``make sizing``
     - ``python/tokmere/sizing.py`` with its tests in
       ``tests/python/test_sizing.py``. It sizes the summing
       transconductor, both amplifiers, CBF, CH, the level-shift
       capacitors, the switches and the clock drive. It prints the noise
       budget term by term at fast_hot, the halved-CBF noise and gain_match
       figures, the switch table with node level and kind, the capacitor
       reset table, the power and the read settling.
     - R1, R2, R7, R8, R10, R14, R15, R17, R18, R21
   * - ``make feasibility``
     - ``python/tokmere/feasibility.py`` with a schematic-level ngspice deck
       of one memory cell and one hold stage, with transistor-level
       telescopic amplifiers and bootstrapped switches. It runs the 8 ns
       read and the power together, and prints the peaks and the time
       above 1.95 V of the bootstrapped switch.
     - R2, R10, R15, R18, R22

The nfet unit finger ``tok_nfet_unit`` has a width of 1.0 um and is the
switch of every vsw node (R1, R9). Its gate pad allows four or more units on
one gate line. The four-unit row cell ``tok_nfet_row4`` in
``signoff/primitives.toml`` shows this and passes drc, lvs and pex.

The wall time of every signoff run and of CI is reported from step 1 on
(R3). The CPU table per testbench belongs to step 5.

The corner supplies of R5 are written in the locked specifications
``signoff/primitives.limits.toml``, ``signoff/slice.limits.toml`` and
``signoff/trswitch.limits.toml``, which every signoff run reads. The stress
rows themselves belong to step 7 and stay pending until then.

The rows and testbenches of R2, R4, R6, R7, R8, R9 and R10 belong to the
later steps named in the table. They are not run yet.


3. Second review of the plan
============================

Reading the Tokmere architecture gave the four cases below. Each was checked
by hand calculation only, and nothing was simulated. All four hold for the
plan as written. The design review of the Tokmere plan gives the same four
cases as R11 to R14 in its section "Second review", and Section 4 holds
their entries.

Three of the four parts are not built yet, so each of those cases has a rule
written for its part and a pending row that stays open until the part and
its test exist. Case 3.4 is budgeted by the sizing script of step 3, and its
pending row is removed in this step. The cases are summarised in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 8 8 30 10 44

   * - Case
     - Finding
     - Part
     - Holds
     - Pending row
   * - 3.1
     - R11
     - Transmit/receive switch, off state
     - Yes
     - ``tokmere:misses:review_tr_gate_stress``
   * - 3.2
     - R12
     - Programmed delay of the summation nodes
     - Yes
     - ``tokmere:misses:review_delay_sense``
   * - 3.3
     - R13
     - Park state of the slice
     - Yes
     - ``tokmere:misses:review_park_hold``
   * - 3.4
     - R14
     - Sampled noise of the write switches
     - Yes
     - None, budgeted by ``make sizing``


3.1 Off state of the transmit/receive switch
--------------------------------------------

The plan isolates the receive pin with one thick-oxide NMOS whose gate is at
0 V during transmit. When the transducer pin is at 10 V, that device has 10 V
between gate and drain. The binding ``thick_oxide_stress`` row allows at most
5.5 V between the gate and any terminal. The 10.5 V drain rating that the
design review of the Tokmere plan found sound does not cover the gate.

The switch is now two thick-oxide devices in series. The gate of the
transducer-side device is held at vddh, so that the node between the devices
cannot rise above vddh less a threshold voltage. Only the gate of the
receive-side device is switched, between ground and vddh, because a limited
gate does not drain the element (R16). Both devices are sized together for
the on-resistance row. The test is the pending row
``tokmere:misses:review_tr_gate_stress``.


3.2 Sense of the programmed delay
---------------------------------

Cell 1 integrates node 1 from 0 to 25 ns and node 6 from 62.5 to 87.5 ns,
and its read takes both charges at once. A signal on node 1 is therefore
held longest, and a signal on node 6 is delayed least. This agrees with the
reference design, where the falling edge of the write clock sets the delay
of a channel (Section III-A). The plan defines the programmed delay as
12.5 ns x (j-1), which has the opposite sense. A user who aligns an echo
that reaches element A at 0 ns with one that reaches element B at 62.5 ns
would place the two echoes 125 ns apart with that definition.

The programmed delay of node j from input to output is now
12.5 ns x (6-j). The window start of node j stays 12.5 ns x (j-1). The
select-pin table, the delay testbench, the Verilog-A model and the
directivity target all use the signed delay. The test is the pending row
``tokmere:misses:review_delay_sense``.


3.3 Hold and refresh in park
----------------------------

The plan refreshes the level-shift capacitors of the amplifiers in park. The
refresh opens the amplifier loops and overwrites the held charge within
0.1 us. The droop row needs a held sample to stay within 2 mV over 2 us in
park, which a refresh in the same state prevents. The reference design
likewise resets its level shifters during transmit only and holds them
during receive (Section IV-B).

Park is now split into two states. A hold state of at least 2 us with the
refresh off comes first, followed by a refresh state with its own control
phase. The droop is measured from the start of the hold state. The test is
the pending row ``tokmere:misses:review_park_hold``.


3.4 Sampled noise of the write switches
---------------------------------------

Each write switch samples kT/C on its summation node when it opens. The node
capacitance follows from the delay of R9. Each cell takes twelve such
samples in a frame, because each of its six summation nodes brings in the
sample left when the node joined the cell and leaves one when its own switch
opens. The noise budget of the plan has no term for these samples. It follows
equation (6) in the Appendix of the reference design, which counts only the
reset kT/C of the boxcar integrator, while the sampling-switch kT/C appears
there only for the switched-capacitor beamformer of equation (4).

The hand calculation at 85 C is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 18 42

   * - Quantity
     - Value
     - Basis
   * - Summation-node capacitance
     - 0.12 pF
     - 1.2 ns / 9.8 kohm
   * - kT at 85 C
     - 4.94e-21 J
     -
   * - Charge of one sample
     - 0.024 fC rms
     - square root of kT x C
   * - Samples a cell and frame
     - 12
     - two for each of six nodes
   * - Charge of twelve samples
     - 0.084 fC rms
     - one sample x square root of 12
   * - Output voltage on CBF
     - 0.42 mV rms
     - CBF of 0.2 pF
   * - Output noise of the other terms
     - 0.70 mV rms
     -
   * - Total output noise
     - 0.82 mV rms
     - 0.70 mV and 0.42 mV in quadrature

The total exceeds the 0.8 mV limit of the noise row. The noise budget of
``make sizing`` now carries the noise of the write switch and of the
amplifier sampled at each write opening as a term of the CBF budget, and
``tests/python/test_sizing.py`` tests it (R14). The pending row
``tokmere:misses:review_write_noise`` is removed in step 3. The transient
noise sources of step 5 carry the term in the write state (R20), and the
noise row of steps 5 and 6 measures it.


4. Findings R11 to R22
======================

The design review of the Tokmere plan gives R11 to R22 in four later rounds.
R11 to R14 come from its section "Second review", which worked by hand
calculation, and are the cases of Section 3. R15 and R16 come from its
section "Feasibility runs", R17 to R21 from its section "Review of the
revised plan", and R22 from its section "Feasibility of the fixes". The findings are
listed in the table below in the order of their numbers.

.. list-table::
   :header-rows: 1
   :widths: 13 24 8 24 18 13

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covering test or run
     - Status
   * - R11, a single off switch has 10 V from gate to drain
     - With one thick-oxide NMOS between the transducer and the receive pin
       and its gate at ground, the 10 V pulse puts 10 V between gate and
       drain at every corner, against the 5.5 V gate rating. No size
       changes this.
     - High
     - Two nfet_g5v0d10v5 devices in series. The transducer-side gate is
       held at vddh, and only the receive-side gate is switched. Both are
       sized together for the on-resistance row. This is case 3.1.
     - ``thick_oxide_stress`` row of the transmit testbench at every
       corner.
     - Pending, step 7. Pending row
       ``tokmere:misses:review_tr_gate_stress``.
   * - R12, the programmed delay ran the wrong way
     - A cell integrates node 1 first and node 6 last and reads them
       together, so node 1 is delayed most. With the plan's delay of
       12.5 ns x (j-1), echoes that reach two elements 62.5 ns apart leave
       the slice 125 ns apart, and a delay row with the same reference
       still passes.
     - High
     - The delay of node j is 12.5 ns x (6-j) from input to output, in the
       select-pin table, the delay testbench, the Verilog-A model and the
       directivity target. This is case 3.2.
     - Delay row against the signed reference, and the directivity
       printout from the model.
     - Pending. Delay row in steps 5 and 6, model and directivity in step
       8. Pending row ``tokmere:misses:review_delay_sense``.
   * - R13, refresh in park overwrote the sample that the droop row holds
     - Refreshing a level-shift capacitor opens the amplifier's loop and
       overwrites CBF or CH within 0.1 us. A droop testbench that starts
       after the refresh sees driven nodes and passes, and one that stops
       the refresh tests a state that the slice does not have.
     - Medium
     - Park starts with a hold state of at least 2 us with refresh off,
       followed by a refresh state with its own phase. Droop is measured
       from the start of the hold state. This is case 3.3.
     - Droop row at fast_hot.
     - Pending, step 5. Pending row
       ``tokmere:misses:review_park_hold``.
   * - R14, the noise budget left out the charge sampled at write openings
     - Each opening write switch leaves kT times the summation-node
       capacitance as charge noise, which one cell loses and the next
       gains. Twelve openings a cell and frame take the slice over the noise
       row (section 3.4). The ``noise_model`` row checks only the held
       static case and cannot show this.
     - Medium
     - The write-opening term, with the amplifier noise sampled at each
       opening, is part of the CBF budget and is derived with .noise in the
       write state. The transient sources act during writing (R20). This is
       case 3.4.
     - Sizing tests and the noise row.
     - Covered by ``make sizing`` (write-opening term of the noise budget,
       tests in ``tests/python/test_sizing.py``). Noise row pending, steps
       5 and 6.
   * - R15, a plain inverter amplifier breaks the gain rows, and 35 uA does
       not settle the read
     - A plain inverter at L 0.15 um and 35 uA measured an open-loop gain of
       13 to 15 and a closed-loop gain error of 13 to 16 % at a feedback
       factor near 0.5. A 10 % spread of gain between cells then gives
       about 1.5 % of gain mismatch against the 1 % rows. The
       charge-transfer read at 35 uA settled in 10.7 ns at slow_hot.
     - High
     - Telescopic inverters, with an nfet and a pfet cascode on fixed bias
       between the two input devices. The amplifier currents are those of
       the voltage read of R18.
     - Amplifier benches of step 4 at every corner, and the gain_match,
       gain_mismatch and pattern rows.
     - Covered by ``make feasibility`` (telescopic amplifiers in the read)
       and the read settling of ``make sizing``. Benches pending, step 4,
       rows steps 5 and 6.
   * - R16, a limited receive gate does not drain the element, and the
       level shifter dips vddh
     - With the receive gate at 2.5 V the element still held 3.3 to 4.6 V
       50 ns after the pulse, and the on-resistance rose by 28 to 49 % at
       slow_hot. Switching the level shifter from a vddh rail of 100 ohm
       dipped it by 0.23 V, which raised the transducer-side gate-to-drain
       voltage to 5.40 V at slow_cold.
     - Medium
     - The receive-side gate swings to vddh. A discharge phase of at least
       10 ns with the clamp on drains the element. The testbench decouples
       vddh by 20 pF, and the level-shifter nodes carry about 20 fF.
     - Both stress rows and the receive-pin peak of the transmit testbench
       at every corner.
     - Pending, step 7.
   * - R17, a hold stage cannot be reset through its virtual-ground side
       when the outputs are shared
     - Each CH has one plate on the shared output, so a reset of hold 1
       while hold 2 drives the output stores hold 2's level in CH1. With
       cell 2 at +150 mV and cell 3 at -100 mV, hold 1 reads +50 mV, 37 %
       of full scale against the 2 % pattern tolerance. A memory-cell reset
       that only forces the virtual ground leaves the amplifier open.
     - High
     - Every switch that acts within a frame on a mid-rail node is a
       bootstrapped nfet_01v8 in an isolated p-well, with a gate-to-source
       voltage of about vdd at any level and its body as in R22. Every
       capacitor has both plates set to defined levels in its reset, or is
       overwritten by tracking.
     - Pattern row, with a different level in every cell and neighbouring
       cells of opposite sign.
     - Switch table and capacitor reset table covered by ``make sizing``.
       Bootstrapped switch pending, step 4. Pattern row pending, steps 5
       and 6.
   * - R18, the charge-transfer read did not fit the power row once the
       output load was counted
     - The charge-transfer read of R15 at 50 uA already missed the 8 ns
       read. With shared outputs the stage being read also drives the
       0.5 pF output, which raises its load from 0.46 to 0.66 pF and needs
       about 72 uA a hold amplifier, 0.62 mW for the slice.
     - High
     - A voltage read, as in the reference design. Each memory cell's
       amplifier drives its held output onto CH through a bootstrapped
       switch, and the hold buffer drives the output for its whole 25 ns
       slot. The gain from input charge to output is 1/CBF.
     - The 8 ns read and the power in one simulation, the read testbench
       of step 4, and the power and pattern rows.
     - Covered by ``make feasibility`` (8 ns read and power in one run),
       with the power and read settling of ``make sizing``. Read testbench
       pending, step 4, rows steps 5 and 6.
   * - R19, the fast-corner supply equals the stress limit of the 1.8 V
       devices
     - At the fast corners vdd is 1.95 V, the limit of the low-voltage
       stress row. An inverter chain driven with 1 ns and 200 ps edges
       peaked at 1.954 to 1.973 V on its first stage and 1.99 to 2.04 V on
       its third.
     - High
     - The transmit/receive switch block holds no 1.8 V device. The clamp
       is an nfet_g5v0d10v5, and the level shifter's input stage is
       thick-oxide and driven by the 1.8 V enable. The testbench loads the
       receive pin with the gate of an nfet_01v8.
     - Both stress rows at every corner and the ``thin_oxide_switch``
       fault.
     - Pending, step 7.
   * - R20, the transient noise sources did not act during writing
     - The sources on vsw1 to vsw4, vswh1 and vswh2 reach the virtual
       grounds only through reset switches, which are open during the write
       span and while a hold stage drives. The transient leaves out the
       write-opening charge of R14, the integrator noise sampled there and
       the hold buffer's noise, so a slice at 0.82 mV reads 0.70 mV.
     - Medium
     - Every noise term is carried by a source that acts in the state where
       the term arises. A term with no pin of its own is carried by an
       input-referred source derived from .noise in that state, with its
       derivation written down. The write-opening term is compared once
       with a transient of one summation node and one write switch.
     - Noise and ``noise_model`` rows, and that comparison.
     - Pending. Sources and comparison in step 5, rows in steps 5 and 6.
   * - R21, halving CBF could not fail the noise or gain rows with a
       charge-transfer read
     - A charge-transfer read gives an output of Q/CH, so halving CBF1
       leaves cell 1's gain unchanged and lowers its reset noise. The
       figures that the first round gave for this fault assumed an output
       of Q/CBF.
     - Medium
     - The voltage read of R18 puts CBF in the gain, so the fault doubles
       cell 1's gain and raises its input-referred noise at the output. The
       faulted noise and gain figures are predicted from the chosen read. A
       fault that is still not caught is listed as a miss.
     - ``halved_cap`` faults against the noise and gain_match rows.
     - Predictions covered by the halved-CBF printout of ``make sizing``.
       Faults pending, step 6.
   * - R22, a bootstrapped switch overstresses its devices unless its body
       and edges are designed for it
     - A first switch of nine devices took its control and cascode devices
       to 2.05 to 2.39 V for 30 to 170 ps on every edge at every corner. A
       body tied to ground puts 3.0 V from gate to body while on. A body
       tied to the driven side forward-biases when that side rises 0.6 V
       above the held side, which moved a held sample by 200 mV.
     - Medium
     - The body follows the source while the switch conducts and is
       switched where the driven side can rise that far. The stress script
       reads the slice's pattern transient. An own binding row allows no
       terminal pair above 1.95 V for longer than 0.2 ns, with the edge
       peaks printed.
     - That row and its planted fault, a body tied to ground.
     - First look covered by ``make feasibility`` (peaks and time above
       1.95 V). Stress script, row and fault pending, step 4.


4.1 Status at step 3
--------------------

Step 3 covers the budget of R14, the predictions of R21 and the switch and
capacitor reset tables of R17 with ``make sizing``. It covers the 8 ns read
and power of R18 with ``make feasibility``, which also gives the first
transistor-level run of the telescopic amplifiers of R15 and of the
bootstrapped switch of R22. The benches, rows and faults of R11 to R22
belong to the later steps named in the table, and they are not run yet.

The own stress row of R22 judges the slice's pattern transient, which exists
from step 5 on. It is an own check of the project, listed in the Tokmere
architecture, Section 9, Own checks, and is not a row of the locked slice
specification.


4.2 Figures of step 3
---------------------

The figures below come from ``make sizing`` (``design/sizing_report.txt``)
and ``make feasibility`` (``design/feasibility/read_report.txt``) at the
committed sizes. The Tokmere slice sizing datasheet, Sections 5 to 7, gives
them in full.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Finding
     - Figure
     - Run
   * - R1
     - nfet unit at vsw 0.50 V: 3330 ohm at slow_hot, the worst corner.
       Every mid-rail switch is bootstrapped, and only the park refresh
       gates are transmission gates.
     - ``make tables``, ``make sizing``
   * - R2, R15, R18
     - Memory-cell amplifier of 19 uA: CH settled to 0.4 mV in 5.34 ns at
       slow_hot and 3.16 ns at fast_hot, rising, against 8 ns. Output
       settled in 18.97 ns at fast_hot against 25 ns. Predicted slice
       power 0.341 mW at 1.8 V.
     - ``make feasibility``, ``make sizing``
   * - R8
     - Output noise at fast_hot with the kit's low capacitance 0.527 mV,
       0.580 mV with the 10 % estimate error, against the 0.6 mV budget.
     - ``make sizing``
   * - R14
     - Write-opening term 0.131 mV at fast_hot, with CBF of 9 MiM units.
     - ``make sizing``
   * - R17
     - Switch table and capacitor reset table printed. The hold stage is
       held in reset from its slot to its next read, which removes a
       +0.19 % gain error from refresh-gate leakage at fast_hot.
     - ``make sizing``, ``make feasibility``
   * - R21
     - Halved CBF of cell 1: noise 0.817 mV at fast_hot, gain_match 49.8 %.
     - ``make sizing``
   * - R22
     - Bootstrapped switches: largest edge peak 2.314 V at fast_hot, longest
       time above 1.951 V 0.082 ns, against 0.2 ns.
     - ``make feasibility``


4.3 Fixes changed by later findings
-----------------------------------

The later findings replaced parts of earlier fixes, as listed in the table
below. The entries of Sections 2 to 4 give the fixes as they now stand.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Finding
     - Changed by
     - Change
   * - R1
     - R17, R18
     - The charge-transfer read through the virtual-ground side and the
       hold outputs multiplexed by amplifier enable gave way to bootstrapped
       switches on mid-rail nodes and a voltage read.
   * - R2
     - R15
     - The inverter-based amplifiers are telescopic.
   * - R4
     - R13
     - Park starts with a hold state with refresh off, and droop is
       measured from its start.
   * - R5
     - R19
     - The transmit/receive switch holds no 1.8 V device, because the
       fast-corner vdd equals the stress limit.
   * - R6
     - R16
     - The receive-side gate swings to vddh instead of a limited level, and
       a discharge phase with the clamp on drains the element.
   * - R7
     - R20
     - Every noise source acts in the state where its term arises.
   * - R8
     - R14
     - The CBF budget includes the charge sampled at the write openings.
   * - R15
     - R18
     - The currents of the charge-transfer read, hold amplifiers at 50 uA
       each, gave way to the currents of the voltage read in the Tokmere
       architecture, Section 7, Sizing.
   * - R17
     - R22
     - The body of the bootstrapped switch follows its source while it
       conducts and is switched where the driven side can rise 0.6 V above
       the held side, instead of being tied to the source.
   * - R21
     - R18
     - The halved-CBF fault is judged with the voltage read, which puts
       CBF in the gain.


4.4 Status at step 4
--------------------

Step 4 adds the seven slice cells with their schematics, layouts and own
rows in ``signoff/slice.toml``. The runs that cover R15, R17, R18 and R22
are listed in the table below. Run A is ``signoff run signoff/slice.toml``
at commit c87e7b2, on the extracted cells at the five corners with the
planted fault ``body_to_ground``. Run B is ``make characterise`` on the
same layouts, and run C is ``make sizing``. The Tokmere Slice Cells
datasheet, Sections 4 to 8, gives their figures, traces and the misses of
the sizing.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Finding
     - Runs
     - Status
   * - R15
     - Amplifier testbenches amp_cell, amp_hold and bias in run A, with the
       rows cell_supply, hold_supply, cell_read, cell_gain_change,
       cell_gain_error, hold_settling, hold_nonlinearity and
       hold_gain_error. Open-loop gain, gain-bandwidth and noise in run B,
       predictions in run C.
     - Benches run. The gain rows are met, cell_gain_error with 2.44 % at
       fast_cold and hold_gain_error with 0.453 % at fast_hot, since the
       amplifier layouts keep OUT off GN and GP. hold_settling misses
       (33.26 ns at fast_hot against 25 ns) and prints without gating,
       with the records of three attempts. The re-sizing that meets it is
       ``tokmere:misses:sizing_wiring``. The gain_match, gain_mismatch and
       pattern rows stay pending, steps 5 and 6.
   * - R17
     - boot_switch testbench in run A, with the rows boot_ron_read,
       boot_ron_reset, boot_inject_read and boot_leak. The capacitor reset
       table in run C.
     - Switches drawn with eight boot capacitor units and three-unit
       discharge devices, and every switch row is met. The on-resistance
       is 489 and 169 ohm at slow_hot against 523 and 174 ohm. The reset
       table is printed, and the pattern row stays pending, steps 5
       and 6.
   * - R18
     - cell_read and the supply rows in run A, the power in run C.
     - The read settles in 9.20 ns at slow_hot against 8 ns and misses. It
       prints without gating, with the same records and miss as
       hold_settling. The supply rows are met, 16.52, 21.69 and 14.45 uA
       for the bias, the memory-cell amplifier and the hold buffer at
       fast_hot, and run C predicts 0.341 mW for the slice. The power row
       stays pending, steps 5 and 6.
   * - R22
     - boot_stress in run A, from the stress script on the boot_switch
       transient, and the planted fault ``body_to_ground``.
     - 0.158 ns above 1.951 V at fast_hot against 0.2 ns, met. The fault
       moves the switch device's body to the substrate, and boot_stress
       catches it at every corner with 24.44 to 24.77 ns above 1.951 V.


5. Findings R23 to R33
======================

The findings of the review of the slice cells and of the third review of
the plan are listed below with their status on the re-sized cells, and
after them a correction of the cell datasheet. Run A is
``signoff run signoff/slice.toml`` on the extracted cells at the five
corners with the planted fault ``body_to_ground``, and run B is
``make sizing``. The Tokmere Slice Cells datasheet gives their figures.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Finding
     - Fix and runs
     - Status
   * - R23
     - The hold testbench reads the gain, offset and linearity at the end
       of the 25 ns slot, and the longer slot only gives the settling
       figure its final value. Rows hold_gain_error and hold_nonlinearity
       in run A.
     - Met at every corner, 0.408 % at fast_hot against 0.6 % and
       0.0120 % at slow_cold against 0.10 %.
   * - R24
     - The sizing reads the wiring of every named node from the extracted
       cells, and ``make sizing`` iterates sizing, layout and extraction.
       Rows cell_read and hold_settling in run A, binding.
     - Met at every corner, 7.016 ns at slow_hot against 8 ns and 21.08 ns
       at fast_hot against 25 ns.
   * - R25
     - The budget table of the Tokmere Slice Cells datasheet, Section 4,
       and the derivation beside each own row in ``signoff/slice.toml``.
     - The shares add to at most each row, the supply shares to 299.8 uA.
       Every own row is met in run A.
   * - R26
     - The stress row on input edges of 0.1, 1 and 5 ns.
     - Open. The boot_switch testbench drives 0.1 ns edges only, listed as
       ``tokmere:misses:boot_slow_edges``.
   * - R27, R29
     - The CPU table of every testbench and the CI wall time.
     - The CPU table of the cells' testbenches is given in the Tokmere Slice
       Cells datasheet, Section 8. The own extraction and the slice
       testbenches belong to the slice.
   * - R28
     - The sizing takes the transconductor's noise from the stacks as drawn
       and predicts the noise with CBF of cell 1 halved in run B.
     - Predicted 0.560 mV at fast_hot with CBF halved, under the 0.8 mV row,
       so the noise half of the fault is not expected to be caught, listed
       as ``tokmere:misses:halved_cap_noise``. The gain_match row, 49.8 %
       predicted, is the gating catch. Both faults wait for the slice.
   * - R30, R31, R32
     - The pattern, write-switch and receive-start rows of the slice.
     - Open, with the slice testbenches.
   * - R33
     - An explicit supply limit for each consumer, adding to at most 300 uA.
     - The cell supply rows and the shares of the clock buffers add to
       299.8 uA, Tokmere Slice Cells, Section 4.1.
   * - Cell datasheet
     - Tokmere Slice Cells states that the switch supplies hold for exactly
       complementary ON and ONB, that run C reads the feasibility amplifier
       netlist, and that nonlinearity is taken against the slice's input
       charge.
     - Corrected, no new run.
