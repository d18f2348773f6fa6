# ===========================================================================
# footprints.tcl  Unit footprints for the sizing script
# ===========================================================================

# Prints one line a unit: name, pitch and height in um. The sizing script
# reads these, so its area figures follow the drawn leaf cells.
lappend auto_path [file join [file dirname [info script]]]
package require tokmere

foreach {family length} {
    nfet 0.15  nfet 0.50  nfet 1.00
    pfet 0.15  pfet 0.50  pfet 1.00
} {
    set plan [tokmere::finger_plan $family $length]
    puts [format "%s %.2f %.3f %.3f" $family $length [dict get $plan pitch] [dict get $plan height]]
}
set pitch [dict get [tokmere::mim_plan] pitch]
puts [format "mim 0.00 %.3f %.3f" $pitch $pitch]
