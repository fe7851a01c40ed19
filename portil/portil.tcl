# -----------------------------------------------------------------------------
# portil.tcl : matched structures tiled from hand-drawn leaf cells
# -----------------------------------------------------------------------------

namespace eval portil {
    package provide portil 0.1

    namespace export row guard_ring dnw_island island_inside place track leaf_size

    variable leaf_dir [file join [file dirname [file normalize [info script]]] leaf]

    # unit leaf and its end dummy
    variable dummy_of {
        portil_nunit portil_ndummy
        portil_punit portil_pdummy
    }

    # rail centres of each leaf, nm from its origin
    variable tracks {
        portil_nunit  {S 220 D 1390 G 1830}
        portil_ndummy {B 1830}
        portil_punit  {S 220 D 1740 G 2180}
        portil_pdummy {B 2180}
    }

    # ring section, nm
    variable grid_nm        5
    variable ring_width     410
    variable ring_cut_inset 120
    variable ring_cut_gap   200
    variable ring_well      180
    variable ring_box_min   350

    # deep n-well island, nm from the deep n-well edge
    variable island_dnw_min      3000
    variable island_well_outside 500
    variable island_hole_inset   1300
    variable island_ntap_inset   605
    variable island_ptap_inset   1980
}

# =============================================================================
# Arguments
# =============================================================================

proc portil::fail {procedure argument message} {
    return -code error -errorcode [list PORTIL $argument] \
        "portil::$procedure: $argument $message"
}

proc portil::count_value {procedure argument value} {
    if {![string is integer -strict $value] || $value < 1} {
        fail $procedure $argument "must be a positive integer, not \"$value\""
    }
    return [expr {int($value)}]
}

# A box is {x0 y0 x1 y1} in um, on the 5 nm grid, returned in nm.
proc portil::box_value {procedure argument value} {
    variable grid_nm
    if {[catch {llength $value} size] || $size != 4} {
        fail $procedure $argument "must be four numbers {x0 y0 x1 y1}, not \"$value\""
    }
    set box {}
    foreach number $value {
        if {![string is double -strict $number]} {
            fail $procedure $argument "holds \"$number\", which is not a number"
        }
        set nm [expr {round($number * 1000.0)}]
        if {abs($nm - $number * 1000.0) > 1e-6 || $nm % $grid_nm != 0} {
            fail $procedure $argument "holds $number, which is off the $grid_nm nm grid"
        }
        lappend box $nm
    }
    lassign $box x0 y0 x1 y1
    if {$x1 == $x0 || $y1 == $y0} {
        fail $procedure $argument "is empty: $value"
    }
    if {$x1 < $x0 || $y1 < $y0} {
        fail $procedure $argument "is inverted: $value"
    }
    return $box
}

proc portil::leaf_file {procedure argument cell} {
    variable leaf_dir
    set path [file join $leaf_dir $cell.mag]
    if {![file readable $path]} {
        fail $procedure $argument "names leaf $cell, but $path cannot be read"
    }
    return $path
}

# =============================================================================
# Layout helpers
# =============================================================================

proc portil::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc portil::paint_nm {type x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $type
}

# Metal 1 to metal 2 via centred on X Y (nm)
proc portil::via {x y} {
    paint_nm via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
}

# Port NAME on a patch of LAYER (nm), numbered INDEX
proc portil::pin {name layer x0 y0 x1 y1 index} {
    paint_nm $layer $x0 $y0 $x1 $y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port $name make $index
}

# Place CELL with its origin at X Y (um) in the edit cell.
proc portil::place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    return $cell
}

# FIXED_BBOX of a leaf file, in nm
proc portil::leaf_box {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set numerator 1
    set denominator 1
    regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text -> x0 y0 x1 y1]} {
        error "portil: leaf $path has no FIXED_BBOX"
    }
    set box {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend box [expr {$value * 10 * $numerator / $denominator}]
    }
    return $box
}

# Open a new cell for drawing and return the cell that was open before.
proc portil::open_cell {cell} {
    set previous [cellname list self]
    cellname create $cell
    load $cell
    return $previous
}

proc portil::close_cell {previous} {
    if {$previous ne "" && $previous ne "(UNNAMED)"} {
        load $previous
    }
}

proc portil::exists {cell} {
    return [expr {[lsearch -exact [cellname list allcells] $cell] >= 0}]
}

# Rail centre of NET in leaf CELL, in um from the leaf origin
proc portil::track {cell net} {
    variable tracks
    if {![dict exists $tracks $cell]} {
        fail track CELL "names no known leaf: \"$cell\""
    }
    if {![dict exists $tracks $cell $net]} {
        fail track NET "names no rail of $cell: \"$net\" (rails: [dict keys [dict get $tracks $cell]])"
    }
    return [expr {[dict get $tracks $cell $net] / 1000.0}]
}

# Pitch and height of leaf CELL, in um
proc portil::leaf_size {cell} {
    lassign [leaf_box [leaf_file leaf_size CELL $cell]] x0 y0 x1 y1
    return [list [expr {($x1 - $x0) / 1000.0}] [expr {($y1 - $y0) / 1000.0}]]
}

# =============================================================================
# Row of units with an end dummy at each side
# =============================================================================

proc portil::row {cell count} {
    variable dummy_of

    if {![dict exists $dummy_of $cell]} {
        fail row CELL "names no known unit leaf: \"$cell\" (known: [dict keys $dummy_of])"
    }
    set count [count_value row COUNT $count]
    set dummy [dict get $dummy_of $cell]
    set unit_path  [leaf_file row CELL $cell]
    set dummy_path [leaf_file row CELL $dummy]

    set unit_box  [leaf_box $unit_path]
    set dummy_box [leaf_box $dummy_path]
    if {$unit_box ne $dummy_box} {
        error "portil::row: leaves $cell and $dummy differ in size ($unit_box, $dummy_box)"
    }
    lassign $unit_box x0 y0 x1 y1
    set pitch [expr {$x1 - $x0}]
    addpath [file dirname $unit_path]

    set name ${cell}_row$count
    if {[exists $name]} {
        return $name
    }

    set previous [open_cell $name]
    for {set slot 0} {$slot < $count + 2} {incr slot} {
        set leaf [expr {$slot == 0 || $slot == $count + 1 ? $dummy : $cell}]
        place $leaf [format %.3f [expr {$slot * $pitch / 1000.0}]] 0
    }
    close_cell $previous
    return $name
}

# =============================================================================
# Guard ring around a box
# =============================================================================

# Tap, local interconnect, metal 1 and contacts of a ring whose inner edge
# lies on the box X0 Y0 X1 Y1 (nm), painted into the edit cell.
proc portil::paint_ring {x0 y0 x1 y1 tap cut} {
    variable ring_width
    variable ring_cut_inset
    variable ring_cut_gap
    set r $ring_width
    set c $ring_cut_inset
    set g $ring_cut_gap

    foreach layer [list $tap locali metal1] {
        paint_nm $layer [expr {$x0 - $r}] [expr {$y0 - $r}] [expr {$x1 + $r}] $y0
        paint_nm $layer [expr {$x0 - $r}] $y1 [expr {$x1 + $r}] [expr {$y1 + $r}]
        paint_nm $layer [expr {$x0 - $r}] $y0 $x0 $y1
        paint_nm $layer $x1 $y0 [expr {$x1 + $r}] $y1
    }

    # contacts; the side strips stop short of the corner cuts
    set outer [expr {$c - $r}]
    set inner [expr {-$c}]
    foreach layer [list $cut viali] {
        paint_nm $layer [expr {$x0 + $outer}] [expr {$y0 + $outer}] [expr {$x1 - $outer}] [expr {$y0 + $inner}]
        paint_nm $layer [expr {$x0 + $outer}] [expr {$y1 + $c}] [expr {$x1 - $outer}] [expr {$y1 - $outer}]
        paint_nm $layer [expr {$x0 + $outer}] [expr {$y0 + $inner + $g}] [expr {$x0 + $inner}] [expr {$y1 - $inner - $g}]
        paint_nm $layer [expr {$x1 + $c}] [expr {$y0 + $inner + $g}] [expr {$x1 - $outer}] [expr {$y1 - $inner - $g}]
    }
}

# The ring cell has its origin at the lower-left corner of BOX, so it is
# placed at that corner. Its inner edge lies on BOX.
proc portil::guard_ring {box type} {
    variable ring_width
    variable ring_well
    variable ring_box_min

    switch -- $type {
        ptap    { set tap psubdiff; set cut psubdiffcont }
        ntap    { set tap nsubdiff; set cut nsubdiffcont }
        default { fail guard_ring TYPE "must be ptap or ntap, not \"$type\"" }
    }
    lassign [box_value guard_ring BOX $box] x0 y0 x1 y1
    set width  [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    if {$width < $ring_box_min || $height < $ring_box_min} {
        fail guard_ring BOX "is [expr {$width / 1000.0}] by [expr {$height / 1000.0}] um, under the [expr {$ring_box_min / 1000.0}] um a ring side needs for its contacts"
    }

    set name portil_ring_${type}_${width}x${height}
    if {[exists $name]} {
        return $name
    }

    set previous [open_cell $name]

    # well under an n+ ring
    if {$type eq "ntap"} {
        set w [expr {$ring_width + $ring_well}]
        paint_nm nwell -$w -$w [expr {$width + $w}] [expr {$height + $w}]
    }

    paint_ring 0 0 $width $height $tap $cut
    close_cell $previous
    return $name
}

# =============================================================================
# Deep n-well island
# =============================================================================

# BOX is the deep n-well. The n-well ring reaches past its edge and leaves a
# hole well inside it, which is the isolated p-well with its p+ ring. The
# cell's origin is BOX's lower-left corner.
proc portil::dnw_island {box} {
    variable ring_box_min
    variable island_dnw_min
    variable island_well_outside
    variable island_hole_inset
    variable island_ntap_inset
    variable island_ptap_inset

    lassign [box_value dnw_island BOX $box] x0 y0 x1 y1
    set width  [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    set least  [expr {max($island_dnw_min, 2 * $island_ptap_inset + $ring_box_min)}]
    if {$width < $least || $height < $least} {
        fail dnw_island BOX "is [expr {$width / 1000.0}] by [expr {$height / 1000.0}] um, under the [expr {$least / 1000.0}] um that the deep n-well and its two rings need"
    }

    set name portil_dnw_${width}x${height}
    if {[exists $name]} {
        return $name
    }

    set previous [open_cell $name]
    paint_nm dnwell 0 0 $width $height

    # n-well ring over the deep n-well edge
    set out  $island_well_outside
    set hole $island_hole_inset
    paint_nm nwell -$out -$out [expr {$width + $out}] $hole
    paint_nm nwell -$out [expr {$height - $hole}] [expr {$width + $out}] [expr {$height + $out}]
    paint_nm nwell -$out $hole $hole [expr {$height - $hole}]
    paint_nm nwell [expr {$width - $hole}] $hole [expr {$width + $out}] [expr {$height - $hole}]

    set n $island_ntap_inset
    paint_ring $n $n [expr {$width - $n}] [expr {$height - $n}] nsubdiff nsubdiffcont

    set p $island_ptap_inset
    paint_ring $p $p [expr {$width - $p}] [expr {$height - $p}] psubdiff psubdiffcont
    close_cell $previous
    return $name
}

# The part of island BOX inside its p+ ring, in the island cell's um
proc portil::island_inside {box} {
    variable island_ptap_inset
    lassign [box_value island_inside BOX $box] x0 y0 x1 y1
    set p $island_ptap_inset
    return [list [expr {$p / 1000.0}] [expr {$p / 1000.0}] \
        [expr {($x1 - $x0 - $p) / 1000.0}] [expr {($y1 - $y0 - $p) / 1000.0}]]
}
