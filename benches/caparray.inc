* ===========================================================================
* caparray.inc  Group capacitances of the reference capacitor array
* ===========================================================================

* Each group's top plate is driven alone while every other plate is held,
* so the current into its bottom plate gives the capacitance between its
* two terminals, wiring included. The plates sit at mid-rail, where the
* slice's capacitors work, and the dummies at ground.

Vtop1    top1    0        dc {vdd / 2} ac 0
Vbot1    bot1    0        {vdd / 2}
Vtop2    top2    0        dc {vdd / 2} ac 0
Vbot2    bot2    0        {vdd / 2}
Vtop3    top3    0        dc {vdd / 2} ac 0
Vbot3    bot3    0        {vdd / 2}
Vtop4    top4    0        dc {vdd / 2} ac 0
Vbot4    bot4    0        {vdd / 2}
Vdummy   dummy   0        0
Xarray   top1 bot1 top2 bot2 top3 bot3 top4 bot4 dummy tok_caparray4

* ---------------------------------------------------------------------------
* One run a group
* ---------------------------------------------------------------------------

.control
set frequency = 1meg
alter @vtop1[acmag] = 1
ac lin 1 $frequency $frequency
alter @vtop1[acmag] = 0
alter @vtop2[acmag] = 1
ac lin 1 $frequency $frequency
alter @vtop2[acmag] = 0
alter @vtop3[acmag] = 1
ac lin 1 $frequency $frequency
alter @vtop3[acmag] = 0
alter @vtop4[acmag] = 1
ac lin 1 $frequency $frequency

let scale = 1e15 / (2 * pi * $frequency)
let group1_ff = imag(ac1.vbot1#branch) * scale
let group2_ff = imag(ac2.vbot2#branch) * scale
let group3_ff = imag(ac3.vbot3#branch) * scale
let group4_ff = imag(ac4.vbot4#branch) * scale
let mean_ff = (group1_ff + group2_ff + group3_ff + group4_ff) / 4
.endc
