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
Xron_read        in_l     ron_read         on_l     onb_l    vdd      0        tok_boot_read
Vron_read        in_l     ron_read         {probe}
Xron_reset       in_l     ron_reset        on_l     onb_l    vdd      0        tok_boot_reset
Vron_reset       in_l     ron_reset        {probe}

Xinject_read     in_l     inject_read      on_l     onb_l    vdd      0        tok_boot_read
Cinject_read     inject_read      0        {hold_cap}
Xinject_reset    in_l     inject_reset     on_l     onb_l    vdd      0        tok_boot_reset
Cinject_reset    inject_reset     0        {hold_cap}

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

Xstress_read     in_s     stress_read      on_s     onb_s    vdd      0        tok_boot_read
Cstress_read     stress_read      0        {hold_cap}
Xstress_reset    in_s     stress_reset     on_s     onb_s    vdd      0        tok_boot_reset
Cstress_reset    stress_reset     0        {hold_cap}

* ---------------------------------------------------------------------------
* Leakage
* ---------------------------------------------------------------------------

* Each switch tracks IN from 2 to 12 ns, then holds while IN moves 0.85 V
* away at 15 ns, once from above and once from below
Von_k    on_k     0        pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 1 1)
Vonb_k   onb_k    0        pulse({vdd} 0 2n 0.1n 0.1n 9.9n 1 1)
Vin_kh   in_kh    0        pwl(0 1.3 15n 1.3 15.1n 0.45)
Vin_kl   in_kl    0        pwl(0 0.45 15n 0.45 15.1n 1.3)

Xleak_read_high  in_kh    leak_read_high   on_k     onb_k    vdd      0        tok_boot_read
Cleak_read_high  leak_read_high   0        {hold_cap}
Xleak_read_low   in_kl    leak_read_low    on_k     onb_k    vdd      0        tok_boot_read
Cleak_read_low   leak_read_low    0        {hold_cap}
Xleak_reset_high in_kh    leak_reset_high  on_k     onb_k    vdd      0        tok_boot_reset
Cleak_reset_high leak_reset_high  0        {hold_cap}
Xleak_reset_low  in_kl    leak_reset_low   on_k     onb_k    vdd      0        tok_boot_reset
Cleak_reset_low  leak_reset_low   0        {hold_cap}

* Held sides start at their first IN level, or 400 mV from it on the
* stress switches, so that no turn-on finds a larger step than the stress
* transient's
.ic v(inject_read)=0.45 v(inject_reset)=0.45 v(stress_read)=0.9 v(stress_reset)=0.9
.ic v(leak_read_high)=1.3 v(leak_reset_high)=1.3 v(leak_read_low)=0.45 v(leak_reset_low)=0.45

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
let probe_read = v(in_l) - v(ron_read)
let probe_reset = v(in_l) - v(ron_reset)
let index = 0
let ron_read_ohm = 0
let ron_reset_ohm = 0
let inject_read_mv = 0
let inject_reset_mv = 0
while index < 18
    let on_end = 10n * index + 9.5n
    let before = 10n * index + 9.95n
    let after = 10n * index + 13n
    let mv = 450 + 50 * index
    set tag = "$&mv"
    meas tran step_i_read find i(vron_read) at=$&on_end
    meas tran step_i_reset find i(vron_reset) at=$&on_end
    meas tran step_v_read find probe_read at=$&on_end
    meas tran step_v_reset find probe_reset at=$&on_end
    let resistance_read = abs(step_v_read / step_i_read)
    let resistance_reset = abs(step_v_reset / step_i_reset)
    echo "ron_read_{$tag}mv_ohm = $&resistance_read"
    echo "ron_reset_{$tag}mv_ohm = $&resistance_reset"
    if resistance_read > ron_read_ohm
        let ron_read_ohm = resistance_read
    end
    if resistance_reset > ron_reset_ohm
        let ron_reset_ohm = resistance_reset
    end

    meas tran step_b_read find v(inject_read) at=$&before
    meas tran step_a_read find v(inject_read) at=$&after
    meas tran step_b_reset find v(inject_reset) at=$&before
    meas tran step_a_reset find v(inject_reset) at=$&after
    let injection_read = 1000 * (step_a_read - step_b_read)
    let injection_reset = 1000 * (step_a_reset - step_b_reset)
    echo "inject_read_{$tag}mv_mv = $&injection_read"
    echo "inject_reset_{$tag}mv_mv = $&injection_reset"
    if abs(injection_read) > inject_read_mv
        let inject_read_mv = abs(injection_read)
    end
    if abs(injection_reset) > inject_reset_mv
        let inject_reset_mv = abs(injection_reset)
    end

    let index = index + 1
end
print ron_read_ohm ron_reset_ohm inject_read_mv inject_reset_mv

* Leakage over 2 us of hold. The default gmin of 1 pS across each junction
* moves a held node by 30 to 90 uV in 2 us, twenty times the devices' own
* leakage, so this transient runs with 1 fS.
option gmin=1e-15
tran 1n 2020n
meas tran step_read_high_0 find v(leak_read_high) at=20n
meas tran step_read_high_1 find v(leak_read_high) at=2020n
meas tran step_read_low_0 find v(leak_read_low) at=20n
meas tran step_read_low_1 find v(leak_read_low) at=2020n
meas tran step_reset_high_0 find v(leak_reset_high) at=20n
meas tran step_reset_high_1 find v(leak_reset_high) at=2020n
meas tran step_reset_low_0 find v(leak_reset_low) at=20n
meas tran step_reset_low_1 find v(leak_reset_low) at=2020n
let leak_read_mv = 1000 * max(abs(step_read_high_1 - step_read_high_0), abs(step_read_low_1 - step_read_low_0))
let leak_reset_mv = 1000 * max(abs(step_reset_high_1 - step_reset_high_0), abs(step_reset_low_1 - step_reset_low_0))
let leak_mv = max(leak_read_mv, leak_reset_mv)
print leak_read_mv leak_reset_mv leak_mv
.endc
.end
