Bootstrapped switch testbench
* ===========================================================================
* boot_switch.sp  Bootstrapped switch resistance, injection, leakage and stress
* ===========================================================================

* IN is the driven side and OUT the held side of every switch. The held
* capacitors are 0.25 pF.
.param hold_cap = 0.25p
.param probe    = 10m

Vdd      vdd      0        {vdd}

* ---------------------------------------------------------------------------
* On-resistance and charge injection
* ---------------------------------------------------------------------------

* One 10 ns cycle a level, 0.45 to 1.30 V in 50 mV steps: the switch is off
* for 4 ns, which recharges the boot capacitor, and on for 6 ns. IN moves to
* the next level 0.5 ns before the switch turns on.
Von_l    on_l     0        pulse(0 {vdd} 4n 0.1n 0.1n 5.9n 10n 18)
Vonb_l   onb_l    0        pulse({vdd} 0 4n 0.1n 0.1n 5.9n 10n 18)
Vin_l    in_l     0        pwl(0 0.45 13.5n 0.45 13.6n 0.50 23.5n 0.50 23.6n 0.55 33.5n 0.55
+                              33.6n 0.60 43.5n 0.60 43.6n 0.65 53.5n 0.65 53.6n 0.70 63.5n 0.70
+                              63.6n 0.75 73.5n 0.75 73.6n 0.80 83.5n 0.80 83.6n 0.85 93.5n 0.85
+                              93.6n 0.90 103.5n 0.90 103.6n 0.95 113.5n 0.95 113.6n 1.00
+                              123.5n 1.00 123.6n 1.05 133.5n 1.05 133.6n 1.10 143.5n 1.10
+                              143.6n 1.15 153.5n 1.15 153.6n 1.20 163.5n 1.20 163.6n 1.25
+                              173.5n 1.25 173.6n 1.30)

* The probe source holds OUT 10 mV below IN, and its current is the switch's
Xron3    in_l     ron3     on_l     onb_l    vdd      0        tok_boot_read
Vron3    in_l     ron3     {probe}
Xron9    in_l     ron9     on_l     onb_l    vdd      0        tok_boot_reset
Vron9    in_l     ron9     {probe}

Xinj3    in_l     inj3     on_l     onb_l    vdd      0        tok_boot_read
Cinj3    inj3     0        {hold_cap}
Xinj9    in_l     inj9     on_l     onb_l    vdd      0        tok_boot_reset
Cinj9    inj9     0        {hold_cap}

* ---------------------------------------------------------------------------
* Stress, 25 ns slots
* ---------------------------------------------------------------------------

* On for 25 ns of every 50 ns from 10 ns. IN steps by 400 mV 5 ns after
* each turn-on and 5 ns after each turn-off, so that every turn-on also
* finds the held side 400 mV away. The levels run from 0.5 to 1.3 V.
*
* Every step of IN takes 0.1 ns, as when another switch resets the node.
* A step slowed to about 1 ns holds G a few millivolts below ground for the
* whole step at the fast corners, through the gate-drain capacitance of the
* off switch device, and the stress row counts that time.
Von_s    on_s     0        pulse(0 {vdd} 10n 0.1n 0.1n 24.9n 50n 4)
Vonb_s   onb_s    0        pulse({vdd} 0 10n 0.1n 0.1n 24.9n 50n 4)
Vin_s    in_s     0        pwl(0 0.5 15n 0.5 15.1n 0.9 40n 0.9 40.1n 1.3 65n 1.3 65.1n 0.9
+                              75n 0.9 75.1n 1.3 90n 1.3 90.1n 0.9 115n 0.9 115.1n 0.5
+                              140n 0.5 140.1n 0.9 165n 0.9 165.1n 1.3 190n 1.3 190.1n 0.9)

Xst3     in_s     st3      on_s     onb_s    vdd      0        tok_boot_read
Cst3     st3      0        {hold_cap}
Xst9     in_s     st9      on_s     onb_s    vdd      0        tok_boot_reset
Cst9     st9      0        {hold_cap}

* ---------------------------------------------------------------------------
* Leakage
* ---------------------------------------------------------------------------

* Each switch tracks IN from 2 to 12 ns, then holds while IN moves 0.85 V
* away at 15 ns, once from above and once from below
Von_k    on_k     0        pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 1 1)
Vonb_k   onb_k    0        pulse({vdd} 0 2n 0.1n 0.1n 9.9n 1 1)
Vin_kh   in_kh    0        pwl(0 1.3 15n 1.3 15.1n 0.45)
Vin_kl   in_kl    0        pwl(0 0.45 15n 0.45 15.1n 1.3)

Xleak3h  in_kh    leak3h   on_k     onb_k    vdd      0        tok_boot_read
Cleak3h  leak3h   0        {hold_cap}
Xleak3l  in_kl    leak3l   on_k     onb_k    vdd      0        tok_boot_read
Cleak3l  leak3l   0        {hold_cap}
Xleak9h  in_kh    leak9h   on_k     onb_k    vdd      0        tok_boot_reset
Cleak9h  leak9h   0        {hold_cap}
Xleak9l  in_kl    leak9l   on_k     onb_k    vdd      0        tok_boot_reset
Cleak9l  leak9l   0        {hold_cap}

* Held sides start at their first IN level, or 400 mV from it on the
* stress switches, so that no turn-on finds a larger step than the stress
* transient's
.ic v(inj3)=0.45 v(inj9)=0.45 v(st3)=0.9 v(st9)=0.9
.ic v(leak3h)=1.3 v(leak9h)=1.3 v(leak3l)=0.45 v(leak9l)=0.45

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

.control
* Short transient, every device's nodes written for the stress script. The
* 20 ps step resolves the 0.2 ns allowance of the stress row.
tran 10p 215n 0 20p
set filetype=binary
write boot_switch.raw

* On-resistance near the end of each on-phase, and the injection as the
* change of the held side from before the turn-off to 3 ns after it
let probe3 = v(in_l) - v(ron3)
let probe9 = v(in_l) - v(ron9)
let index = 0
let ron_w3_ohm = 0
let ron_w9_ohm = 0
let inject_w3_mv = 0
let inject_w9_mv = 0
while index < 18
    let on_end = 10n * index + 9.5n
    let before = 10n * index + 9.95n
    let after = 10n * index + 13n
    let mv = 450 + 50 * index
    set tag = "$&mv"
    meas tran step_i3 find i(vron3) at=$&on_end
    meas tran step_i9 find i(vron9) at=$&on_end
    meas tran step_v3 find probe3 at=$&on_end
    meas tran step_v9 find probe9 at=$&on_end
    let ron3 = abs(step_v3 / step_i3)
    let ron9 = abs(step_v9 / step_i9)
    echo "ron_w3_{$tag}mv_ohm = $&ron3"
    echo "ron_w9_{$tag}mv_ohm = $&ron9"
    if ron3 > ron_w3_ohm
        let ron_w3_ohm = ron3
    end
    if ron9 > ron_w9_ohm
        let ron_w9_ohm = ron9
    end

    meas tran step_b3 find v(inj3) at=$&before
    meas tran step_a3 find v(inj3) at=$&after
    meas tran step_b9 find v(inj9) at=$&before
    meas tran step_a9 find v(inj9) at=$&after
    let inject3 = 1000 * (step_a3 - step_b3)
    let inject9 = 1000 * (step_a9 - step_b9)
    echo "inject_w3_{$tag}mv_mv = $&inject3"
    echo "inject_w9_{$tag}mv_mv = $&inject9"
    if abs(inject3) > inject_w3_mv
        let inject_w3_mv = abs(inject3)
    end
    if abs(inject9) > inject_w9_mv
        let inject_w9_mv = abs(inject9)
    end

    let index = index + 1
end
print ron_w3_ohm ron_w9_ohm inject_w3_mv inject_w9_mv

* Leakage over 2 us of hold. The default gmin of 1 pS across each junction
* moves a held node by 30 to 90 uV in 2 us, twenty times the devices' own
* leakage, so this transient runs with 1 fS.
option gmin=1e-15
tran 1n 2020n
meas tran step_k3h_0 find v(leak3h) at=20n
meas tran step_k3h_1 find v(leak3h) at=2020n
meas tran step_k3l_0 find v(leak3l) at=20n
meas tran step_k3l_1 find v(leak3l) at=2020n
meas tran step_k9h_0 find v(leak9h) at=20n
meas tran step_k9h_1 find v(leak9h) at=2020n
meas tran step_k9l_0 find v(leak9l) at=20n
meas tran step_k9l_1 find v(leak9l) at=2020n
let leak_w3_mv = 1000 * max(abs(step_k3h_1 - step_k3h_0), abs(step_k3l_1 - step_k3l_0))
let leak_w9_mv = 1000 * max(abs(step_k9h_1 - step_k9h_0), abs(step_k9l_1 - step_k9l_0))
let leak_mv = max(leak_w3_mv, leak_w9_mv)
print leak_w3_mv leak_w9_mv leak_mv
.endc
.end
