# ===========================================================================
# pkgIndex.tcl  Package index of the tokmere layout library
# ===========================================================================

package ifneeded tokmere 0.1 [list apply {{dir} {
    foreach file {grid.tcl rules.tcl draw.tcl spice.tcl mos.tcl tile.tcl switch.tcl mim.tcl caparray.tcl tap.tcl ring.tcl
                  route.tcl stack.tcl channel.tcl amplifier.tcl} {
        source [file join $dir $file]
    }
    package provide tokmere 0.1
}} $dir]
