.. ===========================================================================
.. design_review.rst  Findings of the design review and their tests
.. ===========================================================================

==============================
Tokmere Design Review Findings
==============================


1. Scope
========

This document is the project's table of the findings R1 to R10 of the design
review of the plan, and of a second set of four cases found by reading the
Tokmere architecture. Each entry gives the failing case, the fix in the
design, the test or run that covers it and its status. The reference design
is the one described in A 1.2-mW/Channel Pitch-Matched Transceiver ASIC
Employing a Boxcar-Integration-Based RX Micro-Beamformer for High-Resolution
3-D Ultrasound Imaging.


2. Findings R1 to R10
=====================

The findings of the design review of the plan are listed in the table below,
most serious first. The status is the one at step 1 of the order of work,
which covers the leaf cells, the build, CI and ``signoff/primitives.toml``.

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
     - Every switch that acts within a frame is an nfet_01v8 on a node near
       vsw (about 0.45 V), where 1 um measured 2.2 kohm at slow_cold. The
       read is a charge transfer through the virtual-ground side, and the
       hold outputs are multiplexed by amplifier enable.
     - On-resistance tables at every corner in step 3. Delay and pattern
       rows at slow_cold in steps 5 and 6.
     - Unit finger and four-unit row in place. Tables and rows pending.
   * - R2, a folded-cascode amplifier cannot settle the read within the
       power row
     - Settling to 0.1 % in 10 ns with 0.83 pF of load and a feedback factor
       of 0.82 needs 0.70 mS. A 40 uA folded cascode gives about 180 uS at
       slow_hot, and reaching the target costs about 155 uA an amplifier.
     - High
     - Inverter-based current-reuse amplifiers with capacitive level
       shifters, as in the reference design (Section IV-B, Fig. 7(b)),
       sized from the slow_hot read first. The read takes 8 ns of the
       12.5 ns slot.
     - Settling prediction of the sizing script against simulation in
       step 3. Power and pattern rows in steps 5 and 6.
     - Pending, not run yet.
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
       droop testbench measures in park, as amended by section 3.3.
     - Droop row, droop testbench of step 5.
     - Pending, not run yet.
   * - R5, the stress thresholds contradicted the corner supplies
     - The fast corners put vdd at 1.98 V, above the 1.95 V maximum of the
       1.8 V devices, and vddh at 5.5 V, equal to the gate rating. A
       shifter node reached 5.53 to 5.79 V.
     - High
     - vdd corners at the kit's own 1.60 V and 1.95 V library supplies.
       vddh is a regulated rail of 4.75 to 5.25 V. The stress limits are
       unchanged.
     - Both stress rows at every corner and the ``thin_oxide_switch``
       fault.
     - Supplies in place. Stress rows pending, step 7.
   * - R6, the transmit-to-receive change overstressed the receive pin
     - With the 1 pF element left at 10 V and the gate raised to vddh after
       the clamp released, the receive pin reached 3.2 V at slow_cold and
       4.1 V at fast_hot.
     - Medium
     - A transmit, discharge and receive sequence. In receive the gate is
       limited so that the switch cannot pass more than 1.8 V.
     - Transmit testbench over the whole sequence, both stress rows and
       ``rx_peak``, in step 7.
     - Pending, not run yet.
   * - R7, the transient noise sources left out the hold stages
     - A source in series with a cell's reference cannot leave reset charge
       on a shorted CBF, and nothing stood for the hold stages. With CH of
       200 fF at 85 C about 0.27 mV was missing, so a reading of 0.75 mV
       was about 0.80 mV.
     - Medium
     - A reference pin with its trnoise source for each memory cell and
       each hold stage. Each source is sized so that a reset-and-hold
       transient reproduces the sampled variance from .noise, and the total
       is checked by hand at one corner.
     - Hand check in the sizing comparison of step 3. ``noise_model`` row in
       steps 5 and 6.
     - Pending, not run yet.
   * - R8, the noise budget was sized at the wrong corner
     - A 10 um MiM unit measured 234, 206 and 180 fF at high, nominal and
       low capacitance, and the low value occurs at fast_hot, at the same
       85 C as slow_hot. The budget sized at slow_hot reached 0.72 to
       0.79 mV at fast_hot. A 100-sample estimate has about 7 % error.
     - Medium
     - CBF sized at fast_hot with the low capacitance, including the hold
       stage and the error of the estimate. Low-noise current sources in
       the transconductor.
     - Sizing tests of step 3. Noise row at fast_hot in steps 5 and 6.
     - Pending, not run yet.
   * - R9, the quarter-width write-switch estimate was wrong
     - The plan expected under 0.5 ns at tt for a quarter-width switch, but
       a 1/2 um gate measured 9.8 kohm, about 1.2 ns on the summation node.
       A switch of fewer than four units cannot be quartered.
     - Low
     - Write switches of at least four units. The delay testbench reports
       each node and cell pair at every corner.
     - ``quarter_switch`` faults against the nonlinearity and delay rows.
       Delay and pattern rows in steps 5 and 6.
     - Unit finger and four-unit row in place. Rows and faults pending.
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
     - Pending, not run yet.


2.1 Status at step 1
--------------------

The nfet unit finger ``tok_nfet_unit`` has a width of 1.0 um and is the
switch of every vsw node (R1, R9). Its gate pad allows four or more units on
one gate line. The four-unit row cell ``tok_nfet_row4`` in
``signoff/primitives.toml`` shows this and passes drc, lvs and pex. The
on-resistance tables belong to step 3, and the delay and pattern rows belong
to steps 5 and 6.

The wall time of every signoff run and of CI is reported from step 1 on
(R3). The CPU table per testbench belongs to step 5.

The corner supplies of R5 are written in the locked specifications
``signoff/primitives.limits.toml``, ``signoff/slice.limits.toml`` and
``signoff/trswitch.limits.toml``, which every signoff run reads. The stress
rows themselves belong to step 7 and stay pending until then.

The tests of R2, R4, R6, R7, R8 and R10 belong to the later steps named in
the table. They are not run yet.


3. Second review of the plan
============================

Reading the Tokmere architecture gave the four cases below. Each was checked
by hand calculation only, and nothing was simulated. All four hold for the
plan as written. None of the four parts is built yet, so each case has a
rule written for its part and a pending row that stays open until the part
and its test exist.

The cases are summarised in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 32 12 48

   * - Case
     - Part
     - Holds
     - Pending row
   * - 3.1
     - Transmit/receive switch, off state
     - Yes
     - ``tokmere:misses:review_tr_gate_stress``
   * - 3.2
     - Programmed delay of the summation nodes
     - Yes
     - ``tokmere:misses:review_delay_sense``
   * - 3.3
     - Park state of the slice
     - Yes
     - ``tokmere:misses:review_park_hold``
   * - 3.4
     - Sampled noise of the write switches
     - Yes
     - ``tokmere:misses:review_write_noise``


3.1 Off state of the transmit/receive switch
--------------------------------------------

The plan isolates the receive pin with one thick-oxide NMOS whose gate is at
0 V during transmit. When the transducer pin is at 10 V, that device has 10 V
between gate and drain. The binding ``thick_oxide_stress`` row allows at most
5.5 V between the gate and any terminal. The 10.5 V drain rating that the
design review of the plan found sound does not cover the gate.

The switch is now two thick-oxide devices in series. The gate of the
transducer-side device is held at vddh, so that the node between the devices
cannot rise above vddh less a threshold voltage. Only the gate of the
receive-side device is switched, and it also carries the limited receive
level of R6. Both devices are sized together for the on-resistance row. The
test is the pending row ``tokmere:misses:review_tr_gate_stress``.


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

The total exceeds the 0.8 mV limit of the noise row. The sizing budget of
step 3 now adds the noise of the write switch and of the amplifier sampled
at each write opening to the CBF budget. The term is derived by .noise in
the write state and carried into the transient noise sources. The test is
the pending row ``tokmere:misses:review_write_noise``.
