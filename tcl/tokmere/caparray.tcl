# ===========================================================================
# caparray.tcl  Common-centroid capacitor array with a dummy ring
# ===========================================================================

namespace eval tokmere {
    # Stubs lie this far either side of a unit's centre, the top plate's
    # outward, so that no top-plate stub crosses its own bottom line
    variable caparray_stub_offset 2.0
    variable caparray_line_width  0.30
    variable caparray_band_gap    1.00
}

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

# Group numbers along the core row, outermost first: 1 2 ... K K ... 2 1.
proc tokmere::caparray_order {groups} {
    if {![regexp {^[0-9]+$} $groups]} {
        error "tokmere::caparray_order: groups '$groups' is not a whole number"
    }

    # Read as decimal, because Tcl takes 010 for octal
    scan $groups %d groups
    if {$groups < 2} {
        error "tokmere::caparray_order: groups $groups is below the minimum of 2"
    }
    set order {}
    for {set group 1} {$group <= $groups} {incr group} {
        lappend order $group
    }
    for {set group $groups} {$group >= 1} {incr group -1} {
        lappend order $group
    }
    return $order
}

# Box of side size centred on (x, y), as x0 y0 x1 y1.
proc tokmere::caparray_square {x y size} {
    set half [expr {$size / 2.0}]
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Every shape of the array in cell um. Grid columns 0 and last, row 0 and
# the top row hold the dummy ring. The core row lies under the top row, and
# the routing channel of one or more rows lies between it and row 0.
#
# The channel holds two bands. Bottom-plate lines on metal 2 hang from the
# vias under the core row, innermost group first, and top-plate lines on
# metal 4 stand on the channel floor, outermost group lowest, so that the
# nested spans let every stub reach its line without crossing another line
# of its layer.
proc tokmere::caparray_plan {groups} {
    variable caparray_stub_offset
    variable caparray_line_width
    variable caparray_band_gap
    set order  [tokmere::caparray_order $groups]
    set groups [expr {[llength $order] / 2}]
    set unit   [tokmere::mim_plan]
    set pitch  [dict get $unit pitch]
    set margin [dict get $unit margin]
    set plate  [dict get $unit plate]
    set side   [dict get $unit side]

    # Vias, stubs and line slots
    set via2        [expr {[tokmere::rule via2.size] + 2 * [tokmere::rule m2.via2.enclose]}]
    set via3        [expr {[tokmere::rule via3.size] + 2 * [tokmere::rule m3.via3.enclose]}]
    set tab_over    [expr {[tokmere::rule m3.via2.enclose] - [tokmere::rule m2.via2.enclose]}]
    set m2_over     [expr {[tokmere::rule m2.via2.enclose.end] - [tokmere::rule m2.via2.enclose]}]
    set line_space  [tokmere::rule_max m2.space m4.space]
    set line_pitch  [expr {$caparray_line_width + $line_space}]
    set band        [expr {$groups * $line_pitch - $line_space}]
    set rim         [expr {$margin - $plate}]
    set bridge      [expr {[tokmere::rule via3.size] \
                           + 2 * [tokmere::rule_max m3.via3.enclose.end m4.via3.enclose]}]

    # The via2 tile ends at the plate's edge, which keeps its cut 0.18 um
    # from the capm, where capm.8 asks for 0.14 um
    set via_top     $plate
    set m2_top      [expr {$via_top - $via2 - $line_space}]

    # Channel rows: the top lines keep the unit margin above the floor
    set channel_rows 1
    while {$channel_rows * $pitch + $m2_top - $band - ($margin + $band)
           < $caparray_band_gap - 1e-9} {
        incr channel_rows
    }
    set columns [expr {2 * $groups + 2}]
    set rows    [expr {$channel_rows + 3}]
    set core_y  [expr {($channel_rows + 1) * $pitch}]

    # Core units, the left half mirrored into the right
    set units {}
    set column 0
    foreach group $order {
        incr column
        set x [expr {$column * $pitch}]
        set middle [expr {$x + $pitch / 2.0}]
        set outward [expr {$column <= $groups ? -1 : 1}]
        lappend units [dict create group $group column $column x $x y $core_y \
            top_x    [expr {$middle + $outward * $caparray_stub_offset}] \
            bottom_x [expr {$middle - $outward * $caparray_stub_offset}]]
    }

    # Lines: slot 0 of each band holds the innermost group
    set half4 [expr {$caparray_line_width / 2.0}]
    set half2 [expr {$via2 / 2.0 + $m2_over}]
    set half3 [expr {$via2 / 2.0 + $tab_over}]
    set lines [dict create]
    set centroids [dict create]
    for {set group 1} {$group <= $groups} {incr group} {
        set left  [lindex $units [expr {$group - 1}]]
        set right [lindex $units end-[expr {$group - 1}]]
        set slot  [expr {$groups - $group}]
        set m2_y1 [expr {$core_y + $m2_top - $slot * $line_pitch}]
        set m4_y0 [expr {$pitch + $margin + ($group - 1) * $line_pitch}]
        dict set lines $group top [list \
            [expr {[dict get $left top_x] - $half4}] $m4_y0 \
            [expr {[dict get $right top_x] + $half4}] [expr {$m4_y0 + $caparray_line_width}]]
        dict set lines $group bottom [list \
            [expr {[dict get $left bottom_x] - $half2}] [expr {$m2_y1 - $caparray_line_width}] \
            [expr {[dict get $right bottom_x] + $half2}] $m2_y1]
        dict set centroids $group [list \
            [expr {([dict get $left x] + [dict get $right x] + $pitch) / 2.0}] \
            [expr {$core_y + $pitch / 2.0}]]
    }

    # Stubs: metal 4 from the top plate, and a metal-3 tab with via2 and
    # metal 2 from the bottom plate; each reaches half the rim into its plate
    set via_y1 [expr {$core_y + $via_top}]
    set via_y0 [expr {$via_y1 - $via2}]
    set stubs {}
    foreach unit $units {
        set group    [dict get $unit group]
        set top_x    [dict get $unit top_x]
        set bottom_x [dict get $unit bottom_x]
        lappend stubs [dict create group $group \
            top    [list [expr {$top_x - $half4}] [lindex [dict get $lines $group top] 1] \
                         [expr {$top_x + $half4}] [expr {$core_y + $margin + $caparray_line_width}]] \
            tab    [list [expr {$bottom_x - $half3}] [expr {$via_y0 - $tab_over}] \
                         [expr {$bottom_x + $half3}] [expr {$core_y + $plate + $rim / 2.0}]] \
            via    [list [expr {$bottom_x - $via2 / 2.0}] $via_y0 [expr {$bottom_x + $via2 / 2.0}] $via_y1] \
            bottom [list [expr {$bottom_x - $half2}] [lindex [dict get $lines $group bottom] 1] \
                         [expr {$bottom_x + $half2}] $via_y1]]
    }

    # Dummy ring in order around the grid, from the lower left
    set ring {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend ring [list $column 0]
    }
    for {set row 1} {$row < $rows} {incr row} {
        lappend ring [list [expr {$columns - 1}] $row]
    }
    for {set column [expr {$columns - 2}]} {$column >= 0} {incr column -1} {
        lappend ring [list $column [expr {$rows - 1}]]
    }
    for {set row [expr {$rows - 2}]} {$row >= 1} {incr row -1} {
        lappend ring [list 0 $row]
    }
    set dummies [lmap cell $ring {
        list [expr {[lindex $cell 0] * $pitch}] [expr {[lindex $cell 1] * $pitch}]
    }]

    # Bridges join each dummy to the next on both plates, with a via3 in
    # the gap between the two units
    set m3_reach [expr {$plate + $rim / 2.0}]
    set m4_reach [expr {$margin + $rim / 2.0}]
    set half     [expr {$bridge / 2.0}]
    set bridges {}
    foreach cell $ring next [concat [lrange $ring 1 end] [lrange $ring 0 0]] {
        lassign $cell column row
        lassign $next next_column next_row
        if {$row == $next_row} {
            set x  [expr {max($column, $next_column) * $pitch}]
            set y  [expr {($row + 0.5) * $pitch}]
            set m3 [list [expr {$x - $m3_reach}] [expr {$y - $half}] [expr {$x + $m3_reach}] [expr {$y + $half}]]
            set m4 [list [expr {$x - $m4_reach}] [expr {$y - $half}] [expr {$x + $m4_reach}] [expr {$y + $half}]]
        } else {
            set x  [expr {($column + 0.5) * $pitch}]
            set y  [expr {max($row, $next_row) * $pitch}]
            set m3 [list [expr {$x - $half}] [expr {$y - $m3_reach}] [expr {$x + $half}] [expr {$y + $m3_reach}]]
            set m4 [list [expr {$x - $half}] [expr {$y - $m4_reach}] [expr {$x + $half}] [expr {$y + $m4_reach}]]
        }
        lappend bridges [dict create m3 $m3 m4 $m4 via [tokmere::caparray_square $x $y $via3]]
    }

    return [dict create groups $groups order $order pitch $pitch side $side \
        columns $columns rows $rows channel_rows $channel_rows core_y $core_y \
        width [expr {$columns * $pitch}] height [expr {$rows * $pitch}] \
        units $units centroids $centroids lines $lines stubs $stubs \
        dummies $dummies bridges $bridges]
}

# ---------------------------------------------------------------------------
# Array cell
# ---------------------------------------------------------------------------

# Draw the array, save it and write its subcircuit. Ports TOP1 BOT1 ...
# TOPK BOTK DUM; group 1 is the outermost pair of the core row.
proc tokmere::capacitor_array {name groups} {
    tokmere::check_cell_name tokmere::capacitor_array $name
    set plan   [tokmere::caparray_plan $groups]
    set groups [dict get $plan groups]

    tokmere::new_cell $name
    set index 0
    foreach unit [dict get $plan units] {
        tokmere::instance tok_mim_unit unit[incr index] [dict get $unit x] [dict get $unit y]
    }
    set index 0
    foreach dummy [dict get $plan dummies] {
        tokmere::instance tok_mim_unit dummy[incr index] {*}$dummy
    }

    # Metals before vias, so that no via is painted over
    foreach stub [dict get $plan stubs] {
        tokmere::rect m4   {*}[dict get $stub top]
        tokmere::rect m3   {*}[dict get $stub tab]
        tokmere::rect m2   {*}[dict get $stub bottom]
        tokmere::rect via2 {*}[dict get $stub via]
    }
    foreach bridge [dict get $plan bridges] {
        tokmere::rect m3   {*}[dict get $bridge m3]
        tokmere::rect m4   {*}[dict get $bridge m4]
        tokmere::rect via3 {*}[dict get $bridge via]
    }

    # Lines and ports
    for {set group 1} {$group <= $groups} {incr group} {
        tokmere::pin TOP$group m4 {*}[dict get $plan lines $group top]
        tokmere::pin BOT$group m2 {*}[dict get $plan lines $group bottom]
    }
    tokmere::pin DUM m4 {*}[dict get [lindex [dict get $plan bridges] 0] m4]

    # One device a unit, top plate first; the dummies are shorted on DUM
    set size [format %g [dict get $plan side]]
    set device "sky130_fd_pr__cap_mim_m3_1 W=$size L=$size"
    set lines {}
    set index 0
    foreach unit [dict get $plan units] {
        set group [dict get $unit group]
        lappend lines "XC[incr index] TOP$group BOT$group $device"
    }
    set index 0
    foreach dummy [dict get $plan dummies] {
        lappend lines "XD[incr index] DUM DUM $device"
    }

    tokmere::finish_cell $name tokmere::capacitor_array $lines
    return $name
}
