# ===========================================================================
# draw.tcl  Painting, pins and cell files in Magic
# ===========================================================================

namespace eval tokmere {
    # Placement of the shapes drawn next: offset and optional mirror in y
    variable place [dict create dx 0.0 dy 0.0 mirror 0]
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# Run a drawing body with its local origin at (dx, dy), mirrored in y if asked.
proc tokmere::placed {dx dy mirror body} {
    variable place
    set saved $place
    set place [dict create dx $dx dy $dy mirror $mirror]
    set code [catch {uplevel 1 $body} result options]
    set place $saved
    return -options $options $result
}

# Local rectangle to cell coordinates, snapped, as x0 y0 x1 y1.
proc tokmere::to_cell {x0 y0 x1 y1} {
    variable place
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "tokmere: empty rectangle $x0 $y0 $x1 $y1"
    }
    set dx [dict get $place dx]
    set dy [dict get $place dy]
    if {[dict get $place mirror]} {
        lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
    }
    set box {}
    foreach value [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                       [expr {$x1 + $dx}] [expr {$y1 + $dy}]] {
        lappend box [tokmere::snap $value]
    }
    return $box
}

# ---------------------------------------------------------------------------
# Painting
# ---------------------------------------------------------------------------

proc tokmere::rect {layer x0 y0 x1 y1} {
    magic::box values {*}[tokmere::to_cell $x0 $y0 $x1 $y1]
    magic::paint $layer
}

# Painted rectangle with a port label on it; ports are numbered in call order.
proc tokmere::pin {name layer x0 y0 x1 y1} {
    variable port_count
    tokmere::rect $layer $x0 $y0 $x1 $y1
    magic::label $name c $layer
    incr port_count
    magic::port make $port_count
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

# Start an empty cell in memory; a stale copy of the same name is discarded.
proc tokmere::new_cell {name} {
    variable port_count 0
    if {[lsearch -exact [magic::cellname list allcells] $name] >= 0} {
        magic::cellname delete $name
    }
    magic::cellname create $name
    magic::load $name -silent
    magic::units microns
    magic::snap internal
}

# Place a subcell with its origin at (x, y) in um, turned clockwise by
# 90 degrees if asked, which puts its upper-left corner at the origin.
proc tokmere::instance {cell name x y {rotated 0}} {
    magic::box values [tokmere::snap $x] [tokmere::snap $y] [tokmere::snap $x] [tokmere::snap $y]
    if {$rotated} {
        magic::getcell $cell 90 child 0 0
    } else {
        magic::getcell $cell child 0 0
    }
    magic::identify $name
}

# Label layer of a port of the cell in Magic's edit buffer.
proc tokmere::label_layer {port} {
    magic::goto $port
    magic::select area
    set layer {}
    foreach label [lindex [magic::what -list] 1] {
        if {[lindex $label 0] eq $port} {
            set layer [lindex $label 1]
        }
    }
    magic::select clear
    return $layer
}

# Check that a generated cell's name is a plain identifier.
proc tokmere::check_cell_name {procedure name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$procedure: '$name' is not a cell name"
    }
}

proc tokmere::save_cell {name folder} {
    file mkdir $folder
    magic::load $name -silent
    magic::select top cell
    magic::save [file join $folder $name]
}
