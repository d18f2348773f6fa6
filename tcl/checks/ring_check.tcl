# ===========================================================================
# ring_check.tcl  Deep n-well and closed tap ring of thick-oxide devices
# ===========================================================================

# Run in Magic with the .mag files in RING_CHECK_FILES. Each layout is
# flattened, and its rectangles are read back from the flattened file.

set tap_types    {psubdiff nsubdiff mvpsubdiff mvnsubdiff
                  psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}
set deep_types   {dnwell}
set device_types {mvnmos mvpmos mvnnmos nnmos mvnmosesd mvpmosesd mvvaractor
                  mvndiode mvndiodec mvpdiode mvpdiodec mvndiffres mvpdiffres}

# Lambda of sky130A in um; a file's magscale divides it into internal units
set lambda_um 0.01

# ---------------------------------------------------------------------------
# Rectangles of a flattened layout
# ---------------------------------------------------------------------------

# Rectangles of the check's layer groups in a saved Magic file, as a dict
# of tap, deep and device lists, with the um of one internal unit. Device
# rectangles carry their type as a fifth element.
proc read_rectangles {path} {
    global tap_types deep_types device_types lambda_um
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set rectangles [dict create tap {} deep {} device {} unit $lambda_um]
    set type {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                lassign $words - numerator denominator
                dict set rectangles unit [expr {$lambda_um * $numerator / double($denominator)}]
            }
            << {
                set type [lindex $words 1]
            }
            rect {
                lassign $words - x0 y0 x1 y1
                if {$type in $tap_types} {
                    dict lappend rectangles tap [list $x0 $y0 $x1 $y1]
                } elseif {$type in $deep_types} {
                    dict lappend rectangles deep [list $x0 $y0 $x1 $y1]
                } elseif {$type in $device_types} {
                    dict lappend rectangles device [list $x0 $y0 $x1 $y1 $type]
                }
            }
            tri {
                if {$type in [concat $tap_types $deep_types $device_types]} {
                    error "non-Manhattan $type is not checked"
                }
            }
            use {
                error "flattening left subcell [lindex $words 1] in place"
            }
        }
    }
    return $rectangles
}

# Devices as lists of touching device rectangles, ordered by their lower
# left corner.
proc group_devices {rectangles} {
    set count [llength $rectangles]
    for {set k 0} {$k < $count} {incr k} {
        set owner($k) $k
    }

    # Union of every pair that overlaps or shares an edge
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $rectangles $a] ax0 ay0 ax1 ay1
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $rectangles $b] bx0 by0 bx1 by1
            set x_overlap [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set y_overlap [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {$x_overlap >= 0 && $y_overlap >= 0 && $x_overlap + $y_overlap > 0} {
                set root_a $a
                while {$owner($root_a) != $root_a} { set root_a $owner($root_a) }
                set root_b $b
                while {$owner($root_b) != $root_b} { set root_b $owner($root_b) }
                set owner($root_b) $root_a
            }
        }
    }

    set groups [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set root $k
        while {$owner($root) != $root} { set root $owner($root) }
        dict lappend groups $root [lindex $rectangles $k]
    }
    set devices [dict values $groups]
    return [lsort -command compare_devices $devices]
}

proc device_corner {device} {
    set x0 [tcl::mathfunc::min {*}[lmap rectangle $device {lindex $rectangle 0}]]
    set y0 [tcl::mathfunc::min {*}[lmap rectangle $device {lindex $rectangle 1}]]
    return [list $x0 $y0]
}

proc compare_devices {a b} {
    lassign [device_corner $a] ax ay
    lassign [device_corner $b] bx by
    if {$ax != $bx} {
        return [expr {$ax < $bx ? -1 : 1}]
    }
    return [expr {$ay < $by ? -1 : ($ay > $by ? 1 : 0)}]
}

# ---------------------------------------------------------------------------
# Enclosure on the compressed grid
# ---------------------------------------------------------------------------

# Sorted distinct coordinates and the index of each.
proc grid_axis {values} {
    set axis [lsort -integer -unique $values]
    set index [dict create]
    set k 0
    foreach value $axis {
        dict set index $value $k
        incr k
    }
    return [list $axis $index]
}

# Each device as {device enclosed deep}: enclosed when a fill of the non-tap
# cells from outside the bounding box cannot reach it, deep when deep n-well
# covers all of it. The grid lines are the edges of all rectangles, so every
# cell is wholly tap or not, and a gap of one internal unit is a cell.
proc judge_devices {rectangles} {
    set taps    [dict get $rectangles tap]
    set deeps   [dict get $rectangles deep]
    set devices [group_devices [dict get $rectangles device]]
    set all [concat $taps $deeps [dict get $rectangles device]]

    # Grid lines, with a margin of one unit around everything
    set xs {}
    set ys {}
    foreach rectangle $all {
        lassign $rectangle x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set low_x  [expr {[tcl::mathfunc::min {*}$xs] - 1}]
    set high_x [expr {[tcl::mathfunc::max {*}$xs] + 1}]
    set low_y  [expr {[tcl::mathfunc::min {*}$ys] - 1}]
    set high_y [expr {[tcl::mathfunc::max {*}$ys] + 1}]
    lassign [grid_axis [concat $xs $low_x $high_x]] x_axis x_index
    lassign [grid_axis [concat $ys $low_y $high_y]] y_axis y_index
    set columns [expr {[llength $x_axis] - 1}]
    set rows    [expr {[llength $y_axis] - 1}]

    # Cells under tap and under deep n-well
    set cells [expr {$columns * $rows}]
    set tap  [lrepeat $cells 0]
    set deep [lrepeat $cells 0]
    foreach layer {tap deep} source [list $taps $deeps] {
        foreach rectangle $source {
            lassign $rectangle x0 y0 x1 y1
            for {set i [dict get $x_index $x0]} {$i < [dict get $x_index $x1]} {incr i} {
                for {set j [dict get $y_index $y0]} {$j < [dict get $y_index $y1]} {incr j} {
                    lset $layer [expr {$i * $rows + $j}] 1
                }
            }
        }
    }

    # Fill the non-tap cells from the lower-left cell, which is outside
    set reached [lrepeat $cells 0]
    lset reached 0 1
    set queue [list 0]
    while {[llength $queue] > 0} {
        set next {}
        foreach cell $queue {
            set i [expr {$cell / $rows}]
            set j [expr {$cell % $rows}]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set ni [expr {$i + $di}]
                set nj [expr {$j + $dj}]
                if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                    continue
                }
                set neighbour [expr {$ni * $rows + $nj}]
                if {![lindex $reached $neighbour] && ![lindex $tap $neighbour]} {
                    lset reached $neighbour 1
                    lappend next $neighbour
                }
            }
        }
        set queue $next
    }

    # Verdict of each device over its cells
    set verdicts {}
    foreach device $devices {
        set enclosed 1
        set covered  1
        foreach rectangle $device {
            lassign $rectangle x0 y0 x1 y1
            for {set i [dict get $x_index $x0]} {$i < [dict get $x_index $x1]} {incr i} {
                for {set j [dict get $y_index $y0]} {$j < [dict get $y_index $y1]} {incr j} {
                    set cell [expr {$i * $rows + $j}]
                    if {[lindex $reached $cell]} { set enclosed 0 }
                    if {![lindex $deep $cell]}   { set covered 0 }
                }
            }
        }
        lappend verdicts [list $device $enclosed $covered]
    }
    return $verdicts
}

# ---------------------------------------------------------------------------
# One layout
# ---------------------------------------------------------------------------

# Problems found in one layout file, the count of its thick-oxide devices
# and the count of those guarded, as {problems devices guarded}.
proc check_layout {path index folder} {
    # Readable Magic file
    if {![file readable $path]} {
        return [list [list "cannot read $path"] 0 0]
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[lindex [split $text \n] 0] ne "magic" || ![string match "*<< end >>*" $text]} {
        return [list [list "$path is not a complete Magic file"] 0 0]
    }

    # Whole hierarchy present
    set cell [file rootname [file tail $path]]
    magic::load [file rootname $path] -silent
    magic::select top cell
    magic::expand
    set missing {}
    set pending [list $cell]
    set seen {}
    while {[llength $pending] > 0} {
        set pending [lassign $pending name]
        if {$name in $seen} {
            continue
        }
        lappend seen $name
        if {"available" ni [magic::cellname flags $name]} {
            lappend missing $name
            continue
        }
        lappend pending {*}[magic::cellname list children $name]
    }
    if {$missing ne {}} {
        return [list [list "$cell: subcells [join $missing { }] cannot be read"] 0 0]
    }

    # Flattened copy, saved and read back; saving renames it to its path
    set flat ring_check_flat$index
    magic::flatten -nolabels $flat
    magic::load $flat -silent
    magic::save [file join $folder $flat]
    set saved [magic::cellname list self]
    set code [catch {read_rectangles [file join $folder $flat.mag]} rectangles]
    magic::load [file rootname $path] -silent
    magic::cellname delete $saved
    if {$code} {
        return [list [list "$cell: $rectangles"] 0 0]
    }
    if {[dict get $rectangles device] eq {}} {
        return [list [list "$cell holds no thick-oxide device"] 0 0]
    }

    # Both conditions for every device
    set unit [dict get $rectangles unit]
    set problems {}
    set guarded 0
    set verdicts [judge_devices $rectangles]
    foreach verdict $verdicts {
        lassign $verdict device enclosed covered
        lassign [device_corner $device] x y
        set place [format "%s device at (%.3f, %.3f) um" [lindex $device 0 4] \
                       [expr {$x * $unit}] [expr {$y * $unit}]]
        if {!$covered} {
            lappend problems "$cell: $place is not wholly over deep n-well"
        }
        if {!$enclosed} {
            lappend problems "$cell: $place has no closed tap ring around it"
        }
        if {$covered && $enclosed} {
            incr guarded
        }
    }
    return [list $problems [llength $verdicts] $guarded]
}

# ---------------------------------------------------------------------------
# All layouts
# ---------------------------------------------------------------------------

proc check_all {} {
    if {![info exists ::env(RING_CHECK_FILES)] || [llength $::env(RING_CHECK_FILES)] == 0} {
        puts "ring check: FAIL no layout files given"
        return 1
    }

    # Flattened copies go to a folder of this run, removed at the end
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $temporary ring_check_[pid]]
    file mkdir $folder

    set failed 0
    set index 0
    foreach path $::env(RING_CHECK_FILES) {
        incr index
        if {[catch {check_layout $path $index $folder} result]} {
            set result [list [list "[file tail $path]: $result"] 0 0]
        }
        lassign $result problems devices guarded
        set count "$guarded of $devices thick-oxide devices guarded"
        if {$problems eq {}} {
            puts "ring check: pass [file tail $path], $count"
            continue
        }
        incr failed
        foreach problem $problems {
            puts "ring check: FAIL $problem"
        }
        if {$devices > 0} {
            puts "ring check: FAIL [file tail $path], $count"
        }
    }
    file delete -force $folder

    set total [llength $::env(RING_CHECK_FILES)]
    puts "ring check: [expr {$total - $failed}] of $total layouts pass"
    return [expr {$failed > 0}]
}

# Magic exits with 0 after a script error, so a crash is reported as a failure
if {[catch {check_all} status]} {
    puts "ring check: FAIL $status"
    exit 1
}
exit $status
