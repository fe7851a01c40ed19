# -----------------------------------------------------------------------------
# portil.tcl : matched structures tiled from hand-drawn leaf cells
# -----------------------------------------------------------------------------

namespace eval portil {
    package provide portil 0.1

    namespace export row abba mirror guard_ring dnw_island island_inside place track leaf_size pins tiles

    variable leaf_dir [file join [file dirname [file normalize [info script]]] leaf]

    # unit leaf and its end dummy
    variable dummy_of {
        portil_nunit      portil_ndummy
        portil_punit      portil_pdummy
        portil_dacunit    portil_dacdummy
        portil_thicknunit portil_thickndummy
        portil_thickpunit portil_thickpdummy
    }

    # rail and pad centres of each leaf, nm from its origin
    variable tracks {
        portil_nunit       {S 220 D 1390 G 1830}
        portil_ndummy      {B 1830}
        portil_punit       {S 220 D 1740 G 2180}
        portil_pdummy      {B 2180}
        portil_dacunit     {S 220 D 1450 G 2050}
        portil_dacdummy    {S 220}
        portil_thicknunit  {S 220 D 1950 G 2550}
        portil_thickndummy {S 220}
        portil_thickpunit  {S 220 D 2950 G 3550}
        portil_thickpdummy {S 220}
    }

    # Units whose drain and gate are pads inside the tile, so that each
    # can be strapped on its own; their dummies carry the source rail.
    variable padded {portil_dacunit portil_thicknunit portil_thickpunit}

    # metal 2 straps over a tile, nm; a via on a pad stays 30 nm inside
    # the pad's end, which is 70 nm inside the tile
    variable strap_first  230
    variable strap_pitch  400
    variable strap_width  260
    variable strap_end    160

    # buses beyond the tiles: room for a guard ring first, nm
    variable bus_room   1300
    variable bus_width  300
    variable bus_pitch  600

    # tiles and pin boxes of built structures, by cell
    variable structures {}

    # ring section, nm
    variable grid_nm        5
    variable ring_width     410
    variable ring_cut_inset 120
    variable ring_cut_gap   200
    variable ring_well      180
    variable ring_well_thick 330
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
# Paired structures: ABBA pairs and mirror arrays
# =============================================================================

# Place CELL at X Y (nm) under instance name ID.
proc portil::place_named {cell id x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $id
}

# Unit leaf, its dummy and its tile (nm) for a paired structure
proc portil::padded_leaf {procedure argument cell} {
    variable padded
    variable dummy_of
    if {$cell ni $padded} {
        fail $procedure $argument "names no unit leaf with drain and gate pads: \"$cell\" (known: $padded)"
    }
    set dummy [dict get $dummy_of $cell]
    set unit_box  [leaf_box [leaf_file $procedure $argument $cell]]
    set dummy_box [leaf_box [leaf_file $procedure $argument $dummy]]
    if {$unit_box ne $dummy_box} {
        error "portil::$procedure: leaves $cell and $dummy differ in size ($unit_box, $dummy_box)"
    }
    lassign $unit_box x0 y0 x1 y1
    return [list $dummy [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Number of straps that fit over a tile of PITCH nm
proc portil::strap_count {pitch} {
    variable strap_first
    variable strap_pitch
    return [expr {($pitch - 2 * $strap_first) / $strap_pitch + 1}]
}

proc portil::strap_x {column pitch index} {
    variable strap_first
    variable strap_pitch
    return [expr {$column * $pitch + $strap_first + $index * $strap_pitch}]
}

# Vertical metal 2 strap at X from Y0 to Y1 (via centres), with a via at each Y in VIAS
proc portil::strap {x y0 y1 vias} {
    variable strap_width
    variable strap_end
    set half [expr {$strap_width / 2}]
    paint_nm metal2 [expr {$x - $half}] [expr {min($y0, $y1) - $strap_end}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $strap_end}]
    foreach y $vias {
        via $x $y
    }
}

# Horizontal metal 1 bus from X0 to X1 centred on Y, with its pin at the left end
proc portil::bus {cell name x0 x1 y index} {
    variable bus_width
    variable structures
    set half [expr {$bus_width / 2}]
    paint_nm metal1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    set box [list $x0 [expr {$y - $half}] [expr {$x0 + $bus_width}] [expr {$y + $half}]]
    pin $name metal1 {*}$box $index
    dict set structures $cell pins $name [list metal1 {*}[lmap value $box {expr {$value / 1000.0}}]]
}

proc portil::structure {procedure cell key} {
    variable structures
    if {![dict exists $structures $cell $key]} {
        fail $procedure CELL "names no structure built in this session: \"$cell\""
    }
    return [dict get $structures $cell $key]
}

# Pins of a structure built by abba or mirror: NAME {LAYER X0 Y0 X1 Y1}, um
proc portil::pins {cell} {
    return [structure pins $cell pins]
}

# Box of the tiles of a structure built by abba or mirror, without its buses, um
proc portil::tiles {cell} {
    return [structure tiles $cell tiles]
}

# Straps and buses of a paired structure. UNITS holds {column row net
# strap pad} for each pad to strap, with the pad's height in its tile; the
# source rails of every row are strapped at the two end columns to bus S.
proc portil::strap_units {cell unit columns rows pitch height units nets} {
    variable bus_room
    variable bus_pitch
    variable structures
    set width [expr {$columns * $pitch}]
    set top   [expr {$rows * $height}]
    dict set structures $cell tiles [list 0.0 0.0 [expr {$width / 1000.0}] [expr {$top / 1000.0}]]
    set source [expr {round([track $unit S] * 1000)}]

    # one strap for each net and column, from its lowest pad to its bus
    set index 1
    foreach net $nets {
        set bus_y [expr {$top + $bus_room + $bus_pitch / 2 + ($index - 1) * $bus_pitch}]
        set straps {}
        foreach entry $units {
            lassign $entry column row entry_net strap_index pad
            if {$entry_net eq $net} {
                dict lappend straps [list $column $strap_index] [expr {$row * $height + $pad}]
            }
        }
        foreach key [dict keys $straps] {
            lassign $key column strap_index
            set vias [dict get $straps $key]
            set x [strap_x $column $pitch $strap_index]
            strap $x [tcl::mathfunc::min {*}$vias] $bus_y [concat $vias $bus_y]
        }
        bus $cell $net 0 $width $bus_y $index
        incr index
    }

    # sources
    set bus_y [expr {-$bus_room - $bus_pitch / 2}]
    set vias {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend vias [expr {$row * $height + $source}]
    }
    foreach column [list 0 [expr {$columns - 1}]] {
        set x [strap_x $column $pitch 0]
        strap $x $bus_y [lindex $vias end] [concat $bus_y $vias]
    }
    bus $cell S 0 $width $bus_y $index
}

# A B B A units with a dummy at each end, A's and B's drain and gate each
# strapped to a bus of its own above the row
proc portil::abba {cell_a cell_b count} {
    lassign [padded_leaf abba CELLA $cell_a] dummy_a pitch height
    lassign [padded_leaf abba CELLB $cell_b] dummy_b pitch_b height_b
    if {$pitch_b != $pitch || $height_b != $height} {
        fail abba CELLB "has a tile of [expr {$pitch_b / 1000.0}] by [expr {$height_b / 1000.0}] um, not the [expr {$pitch / 1000.0}] by [expr {$height / 1000.0}] um of $cell_a"
    }
    if {![string is integer -strict $count] || $count < 2 || $count % 2} {
        fail abba COUNT "must be an even number of units of each device, 2 or more, not \"$count\""
    }
    set count [expr {int($count)}]
    addpath [file dirname [leaf_file abba CELLA $cell_a]]

    set name [expr {$cell_a eq $cell_b ? "${cell_a}_abba$count" : "${cell_a}_${cell_b}_abba$count"}]
    if {[exists $name]} {
        return $name
    }

    set order {}
    for {set quad 0} {$quad < $count / 2} {incr quad} {
        lappend order A B B A
    }

    set previous [open_cell $name]
    place_named $dummy_a dummy_1 0 0
    set units {}
    set serial {A 0 B 0}
    set column 0
    foreach side $order {
        incr column
        set leaf [expr {$side eq "A" ? $cell_a : $cell_b}]
        dict incr serial $side
        place_named $leaf ${side}_[dict get $serial $side] [expr {$column * $pitch}] 0
        lappend units [list $column 0 D$side 0 [expr {round([track $leaf D] * 1000)}]]
        lappend units [list $column 0 G$side 1 [expr {round([track $leaf G] * 1000)}]]
    }
    set last [expr {[llength $order] + 1}]
    place_named $dummy_b dummy_2 [expr {$last * $pitch}] 0
    strap_units $name $cell_a [expr {$last + 1}] 1 $pitch $height $units {DA GA DB GB}
    close_cell $previous
    return $name
}

# Slots of a ROWS x COLUMNS grid in symmetric pairs about its centre, the
# nearest first, and the centre slot if there is one
proc portil::slot_pairs {columns rows} {
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set partner [list [expr {$columns - 1 - $column}] [expr {$rows - 1 - $row}]]
            set slot [list $column $row]
            if {$slot eq $partner} {
                continue
            }
            if {[lindex $slot 1] < [lindex $partner 1] || ([lindex $slot 1] == [lindex $partner 1] && [lindex $slot 0] < [lindex $partner 0])} {
                set dx [expr {2 * $column - ($columns - 1)}]
                set dy [expr {2 * $row - ($rows - 1)}]
                lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $row $column $slot $partner]
            }
        }
    }
    set centre {}
    if {$columns % 2 && $rows % 2} {
        set centre [list [expr {$columns / 2}] [expr {$rows / 2}]]
    }
    set sorted [lsort -integer -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $pairs]]]
    return [list [lmap pair $sorted {lrange $pair 3 4}] $centre]
}

# Group index of each slot of the grid that holds a unit, as a dict. Pairs
# of symmetric slots go to the group furthest behind its share, so every
# group spreads from the centre outward, and a group of odd count takes
# the centre slot.
proc portil::mirror_plan {ratios columns rows} {
    lassign [slot_pairs $columns $rows] pairs centre
    set left $ratios
    set plan {}
    if {$centre ne ""} {
        set index 0
        foreach count $ratios {
            if {$count % 2} {
                dict set plan $centre $index
                lset left $index [expr {$count - 1}]
                break
            }
            incr index
        }
    }

    set wanted [lmap count $left {expr {$count / 2}}]
    set total  [tcl::mathop::+ {*}$wanted]
    set given  [lmap count $left {expr {0}}]
    set step 0
    set queue $pairs
    while {$step < $total} {
        set best -1
        set best_lag 0
        set index -1
        foreach want $wanted got $given {
            incr index
            if {$got >= $want} {
                continue
            }
            set lag [expr {double($want) * ($step + 1) / $total - $got}]
            if {$best < 0 || $lag > $best_lag + 1e-9} {
                set best $index
                set best_lag $lag
            }
        }
        set queue [lassign $queue pair]
        foreach slot $pair {
            dict set plan $slot $best
        }
        lset given $best [expr {[lindex $given $best] + 1}]
        incr step
    }

    # single units left by a second odd group take one slot of a pair
    set index -1
    foreach count $left {
        incr index
        if {$count % 2} {
            set queue [lassign $queue pair]
            dict set plan [lindex $pair 0] $index
        }
    }
    return $plan
}

# Grid of slots for the units of RATIOS, odd on both sides where a group
# of odd count needs the centre
proc portil::mirror_grid {ratios} {
    set count [tcl::mathop::+ {*}$ratios]
    set odd 0
    foreach ratio $ratios {
        incr odd [expr {$ratio % 2}]
    }
    # each odd group past the first leaves one slot of a pair empty
    if {$odd > 1} {
        incr count [expr {$odd - 1}]
    }
    set columns [expr {int(ceil(sqrt($count)))}]
    if {$odd && $columns % 2 == 0} {
        incr columns
    }
    set rows [expr {($count + $columns - 1) / $columns}]
    if {$odd && $rows % 2 == 0} {
        incr rows
    }
    return [list $columns $rows]
}

# Two-dimensional common-centroid array of units in integer RATIOS, in a
# border of dummies, each group's drains strapped to bus D1, D2, ... and
# every gate to bus G
proc portil::mirror {cell ratios} {
    lassign [padded_leaf mirror CELL $cell] dummy pitch height
    if {[catch {llength $ratios} size] || $size == 0} {
        fail mirror RATIOS "must be a list of one or more positive integers, not \"$ratios\""
    }
    foreach ratio $ratios {
        if {![string is integer -strict $ratio] || $ratio < 1} {
            fail mirror RATIOS "holds \"$ratio\", which is not a positive integer"
        }
    }
    set ratios [lmap ratio $ratios {expr {int($ratio)}}]
    set straps [strap_count $pitch]
    if {[llength $ratios] + 1 > $straps} {
        fail mirror RATIOS "has [llength $ratios] groups, but a tile of $cell holds straps for [expr {$straps - 1}] and the gate"
    }
    addpath [file dirname [leaf_file mirror CELL $cell]]

    set name ${cell}_mirror_[join $ratios _]
    if {[exists $name]} {
        return $name
    }

    lassign [mirror_grid $ratios] columns rows
    set plan [mirror_plan $ratios $columns $rows]
    set groups [llength $ratios]
    set drain [expr {round([track $cell D] * 1000)}]
    set gate  [expr {round([track $cell G] * 1000)}]

    set previous [open_cell $name]
    set units {}
    set serial [lrepeat $groups 0]
    set dummies 0
    for {set row 0} {$row < $rows + 2} {incr row} {
        for {set column 0} {$column < $columns + 2} {incr column} {
            set slot [list [expr {$column - 1}] [expr {$row - 1}]]
            set x [expr {$column * $pitch}]
            set y [expr {$row * $height}]
            if {![dict exists $plan $slot]} {
                place_named $dummy dummy_[incr dummies] $x $y
                continue
            }
            set group [dict get $plan $slot]
            lset serial $group [expr {[lindex $serial $group] + 1}]
            place_named $cell D[expr {$group + 1}]_[lindex $serial $group] $x $y
            lappend units [list $column $row D[expr {$group + 1}] $group $drain]
            lappend units [list $column $row G $groups $gate]
        }
    }
    set nets {}
    for {set group 1} {$group <= $groups} {incr group} {
        lappend nets D$group
    }
    lappend nets G
    strap_units $name $cell [expr {$columns + 2}] [expr {$rows + 2}] $pitch $height $units $nets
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
    variable ring_well_thick
    variable ring_box_min

    set well $ring_well
    switch -- $type {
        ptap    { set tap psubdiff;   set cut psubdiffcont }
        ntap    { set tap nsubdiff;   set cut nsubdiffcont }
        mvptap  { set tap mvpsubdiff; set cut mvpsubdiffcont }
        mvntap  { set tap mvnsubdiff; set cut mvnsubdiffcont; set well $ring_well_thick }
        default { fail guard_ring TYPE "must be ptap, ntap, mvptap or mvntap, not \"$type\"" }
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
    if {$type in {ntap mvntap}} {
        set w [expr {$ring_width + $well}]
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
