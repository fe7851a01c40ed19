# -----------------------------------------------------------------------------
# portil.test : procedures and leaf cells of the portil package
# -----------------------------------------------------------------------------

namespace import tcltest::*

set scratch [tcltest::configure -tmpdir]

# =============================================================================
# Helpers
# =============================================================================

# Runs SCRIPT and returns its error message and the cells it added.
proc attempt {script} {
    set before [cellname list allcells]
    set code [catch {uplevel 1 $script} message]
    set added {}
    foreach cell [cellname list allcells] {
        if {$cell ni $before} {
            lappend added $cell
        }
    }
    return [list $code $message $added]
}

# Saves CELL under the scratch folder and returns its placements as
# {child x_um y_um} in the order of their x.
proc placements {cell} {
    set folder [file join $::scratch placements]
    file mkdir $folder
    set previous [cellname list self]
    load $cell
    save [file join $folder $cell]
    portil::close_cell $previous
    set channel [open [file join $folder $cell.mag]]
    set text [read $channel]
    close $channel
    set numerator 1
    set denominator 1
    regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator
    set found {}
    foreach {- child a b c d e f} [regexp -all -inline -line {^use (\S+) .*\ntimestamp \d+\ntransform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $text] {
        set scale [expr {0.01 * $numerator / $denominator}]
        lappend found [list $child [expr {$c * $scale}] [expr {$f * $scale}]]
    }
    return [lsort -real -index 1 $found]
}

# Extracts CELL and returns its SPICE device lines.
proc devices {cell} {
    set folder [file join $::scratch extract_$cell]
    file mkdir $folder
    set previous [cellname list self]
    load $cell
    extract path $folder
    extract all
    ext2spice lvs
    ext2spice -p $folder -o [file join $folder $cell.spice]
    portil::close_cell $previous
    set channel [open [file join $folder $cell.spice]]
    set lines [lsearch -all -inline -regexp [split [read $channel] \n] {^X}]
    close $channel
    return $lines
}

proc drc_errors {cell} {
    set previous [cellname list self]
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set found [drc listall why]
    portil::close_cell $previous
    return $found
}

# Paint types of CELL in a 10 nm square at X Y (um), sorted
proc types_at {cell x y} {
    set previous [cellname list self]
    load $cell
    box values ${x}um ${y}um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
    select clear
    select area
    set found [lsort [lindex [what -list] 0]]
    select clear
    portil::close_cell $previous
    return $found
}

# Copies the leaf folder without FILE and points the package at the copy.
proc leaf_copy_without {file} {
    set folder [file join $::scratch leaf_without_[file rootname $file]]
    file delete -force $folder
    file copy $portil::leaf_dir $folder
    file delete [file join $folder $file]
    return $folder
}

# =============================================================================
# portil::row
# =============================================================================

test row-unknown-cell {an unknown unit is refused and leaves no cell} -body {
    attempt { portil::row portil_qunit 4 }
} -match glob -result {1 {portil::row: CELL names no known unit leaf: "portil_qunit"*} {}}

test row-count-zero {count 0 is just under the limit} -body {
    attempt { portil::row portil_nunit 0 }
} -result {1 {portil::row: COUNT must be a positive integer, not "0"} {}}

test row-count-negative {a negative count is refused} -body {
    attempt { portil::row portil_nunit -3 }
} -result {1 {portil::row: COUNT must be a positive integer, not "-3"} {}}

test row-count-fraction {a fractional count is refused} -body {
    attempt { portil::row portil_nunit 1.5 }
} -result {1 {portil::row: COUNT must be a positive integer, not "1.5"} {}}

test row-count-text {a count that is not a number is refused} -body {
    attempt { portil::row portil_punit four }
} -result {1 {portil::row: COUNT must be a positive integer, not "four"} {}}

test row-count-missing {a missing count is refused} -body {
    attempt { portil::row portil_nunit }
} -match glob -result {1 {wrong # args: should be "portil::row cell count"} {}}

test row-count-one {count 1 gives a unit between two dummies} -body {
    set row [portil::row portil_nunit 1]
    list $row [placements $row]
} -result {portil_nunit_row1 {{portil_ndummy 0.0 0.0} {portil_nunit 1.2 0.0} {portil_ndummy 2.4 0.0}}}

test row-count-four {units at one pitch and in one orientation, dummies at the ends} -body {
    set found [placements [portil::row portil_punit 4]]
    set cells [lmap placement $found {lindex $placement 0}]
    set steps {}
    foreach left [lrange $found 0 end-1] right [lrange $found 1 end] {
        lappend steps [format %.3f [expr {[lindex $right 1] - [lindex $left 1]}]]
    }
    list $cells [lsort -unique $steps]
} -result {{portil_pdummy portil_punit portil_punit portil_punit portil_punit portil_pdummy} 1.200}

test row-unit-orientation {every placement is unrotated and unmirrored} -body {
    set row [portil::row portil_nunit 3]
    set folder [file join $::scratch placements]
    placements $row
    set channel [open [file join $folder $row.mag]]
    set transforms [regexp -all -inline -line {^transform (\S+) (\S+) \S+ (\S+) (\S+) \S+$} [read $channel]]
    close $channel
    lsort -unique [lmap {- a b d e} $transforms {list $a $b $d $e}]
} -result {{1 0 0 1}}

test row-missing-dummy-leaf {a missing dummy leaf file fails and leaves no cell} -setup {
    set saved $portil::leaf_dir
    set portil::leaf_dir [leaf_copy_without portil_ndummy.mag]
} -body {
    attempt { portil::row portil_nunit 7 }
} -cleanup {
    set portil::leaf_dir $saved
} -match glob -result {1 {portil::row: CELL names leaf portil_ndummy, but * cannot be read} {}}

test row-missing-unit-leaf {a missing unit leaf file fails and leaves no cell} -setup {
    set saved $portil::leaf_dir
    set portil::leaf_dir [leaf_copy_without portil_punit.mag]
} -body {
    attempt { portil::row portil_punit 7 }
} -cleanup {
    set portil::leaf_dir $saved
} -match glob -result {1 {portil::row: CELL names leaf portil_punit, but * cannot be read} {}}

# =============================================================================
# portil::guard_ring
# =============================================================================

test ring-unknown-type {an unknown ring type is refused} -body {
    attempt { portil::guard_ring {0 0 2 2} xtap }
} -result {1 {portil::guard_ring: TYPE must be ptap, ntap, mvptap or mvntap, not "xtap"} {}}

test ring-box-three-numbers {a box of three numbers is refused} -body {
    attempt { portil::guard_ring {0 0 2} ptap }
} -result {1 {portil::guard_ring: BOX must be four numbers {x0 y0 x1 y1}, not "0 0 2"} {}}

test ring-box-garbled {a box that is not numbers is refused} -body {
    attempt { portil::guard_ring {0 0 2 two} ptap }
} -result {1 {portil::guard_ring: BOX holds "two", which is not a number} {}}

test ring-box-empty {a box of zero width is refused} -body {
    attempt { portil::guard_ring {1 0 1 2} ptap }
} -result {1 {portil::guard_ring: BOX is empty: 1 0 1 2} {}}

test ring-box-inverted-x {a box with x1 left of x0 is refused} -body {
    attempt { portil::guard_ring {2 0 0 2} ntap }
} -result {1 {portil::guard_ring: BOX is inverted: 2 0 0 2} {}}

test ring-box-inverted-y {a box with y1 under y0 is refused} -body {
    attempt { portil::guard_ring {0 2 2 0} ptap }
} -result {1 {portil::guard_ring: BOX is inverted: 0 2 2 0} {}}

test ring-box-off-grid {a corner off the 5 nm grid is refused} -body {
    attempt { portil::guard_ring {0 0 2.002 2} ptap }
} -result {1 {portil::guard_ring: BOX holds 2.002, which is off the 5 nm grid} {}}

test ring-box-narrow {a box one grid step narrower than the minimum is refused} -body {
    attempt { portil::guard_ring {0 0 0.345 0.35} ptap }
} -result {1 {portil::guard_ring: BOX is 0.345 by 0.35 um, under the 0.35 um a ring side needs for its contacts} {}}

test ring-box-low {a box one grid step lower than the minimum is refused} -body {
    attempt { portil::guard_ring {0 0 0.35 0.345} ntap }
} -result {1 {portil::guard_ring: BOX is 0.35 by 0.345 um, under the 0.35 um a ring side needs for its contacts} {}}

test ring-missing-type {a missing type is refused} -body {
    attempt { portil::guard_ring {0 0 1 1} }
} -result {1 {wrong # args: should be "portil::guard_ring box type"} {}}

test ring-minimum-ptap {a p+ ring around the smallest box passes Magic's full rules} -body {
    set ring [portil::guard_ring {0 0 0.35 0.35} ptap]
    list $ring [drc_errors $ring]
} -result {portil_ring_ptap_350x350 {}}

test ring-minimum-ntap {an n+ ring around the smallest box passes Magic's full rules} -body {
    set ring [portil::guard_ring {0 0 0.35 0.35} ntap]
    list $ring [drc_errors $ring]
} -result {portil_ring_ntap_350x350 {}}

test ring-wide-ntap {an n+ ring around an unequal box passes Magic's full rules} -body {
    drc_errors [portil::guard_ring {-1 -0.5 4.2 1.35} ntap]
} -result {}

foreach {type tap cut well} {ptap psubdiff psubdiffcont {} ntap nsubdiff nsubdiffcont nwell} {
    test ring-closed-$type "the $type ring is contacted on every side and closed at the corners" -body {
        set ring [portil::guard_ring {0 0 3 1.5} $type]
        set found {}
        foreach {x y} {
            -0.205 0.75   3.205 0.75   1.5 -0.205   1.5 1.705
            -0.205 -0.205 3.205 -0.205 -0.205 1.705 3.205 1.705
        } {
            lappend found [types_at $ring $x $y]
        }
        foreach {x y} {-0.205 0.02 3.205 0.02 -0.205 1.47 3.205 1.47} {
            lappend found [types_at $ring $x $y]
        }
        lappend found [types_at $ring 1.5 0.75]
        lsort -unique $found
    } -result [lsort [list $well [lsort [concat $cut viali $well]] [lsort [concat $tap locali metal1 $well]]]]
}

# =============================================================================
# Leaf cells
# =============================================================================

test leaf-n-unit {the N unit is the inv_1 NMOS} -body {
    set line [lindex [devices portil_nunit] 0]
    list [llength [devices portil_nunit]] [lindex $line 5] [lsearch -inline $line w=*] [lsearch -inline $line l=*]
} -result {1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15}

test leaf-p-unit {the P unit is the inv_1 PMOS} -body {
    set line [lindex [devices portil_punit] 0]
    list [llength [devices portil_punit]] [lindex $line 5] [lsearch -inline $line w=*] [lsearch -inline $line l=*]
} -result {1 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15}

foreach dummy {portil_ndummy portil_pdummy} {
    test leaf-$dummy-off "the $dummy drain, gate and source are one net" -body {
        set line [lindex [devices $dummy] 0]
        llength [lsort -unique [lrange $line 1 3]]
    } -result 1
}

test leaf-sizes {units and dummies share a tile} -body {
    list [portil::leaf_size portil_nunit] [portil::leaf_size portil_ndummy] \
        [portil::leaf_size portil_punit] [portil::leaf_size portil_pdummy]
} -result {{1.2 2.2} {1.2 2.2} {1.2 2.55} {1.2 2.55}}

test track-unknown-net {a rail the leaf lacks is refused} -body {
    attempt { portil::track portil_ndummy S }
} -result {1 {portil::track: NET names no rail of portil_ndummy: "S" (rails: B)} {}}

test track-unknown-cell {a leaf without rails is refused} -body {
    attempt { portil::track portil_qunit S }
} -result {1 {portil::track: CELL names no known leaf: "portil_qunit"} {}}

# =============================================================================
# portil::dnw_island
# =============================================================================

test island-box-missing {a missing box is refused} -body {
    attempt { portil::dnw_island }
} -result {1 {wrong # args: should be "portil::dnw_island box"} {}}

test island-box-inverted {an inverted box is refused} -body {
    attempt { portil::dnw_island {6 0 0 6} }
} -result {1 {portil::dnw_island: BOX is inverted: 6 0 0 6} {}}

test island-box-garbled {a box that is not numbers is refused} -body {
    attempt { portil::dnw_island {0 0 six 6} }
} -result {1 {portil::dnw_island: BOX holds "six", which is not a number} {}}

test island-box-under-dnw {a box one grid step under the deep n-well minimum width is refused} -body {
    attempt { portil::dnw_island {0 0 2.995 6} }
} -result {1 {portil::dnw_island: BOX is 2.995 by 6.0 um, under the 4.31 um that the deep n-well and its two rings need} {}}

test island-box-under-rings {a box one grid step under the width the rings need is refused} -body {
    attempt { portil::dnw_island {0 0 6 4.305} }
} -result {1 {portil::dnw_island: BOX is 6.0 by 4.305 um, under the 4.31 um that the deep n-well and its two rings need} {}}

test island-minimum {the smallest island passes Magic's full rules} -body {
    set island [portil::dnw_island {0 0 4.31 4.31}]
    list $island [drc_errors $island]
} -result {portil_dnw_4310x4310 {}}

test island-wells {n-well reaches 0.5 um past the deep n-well and leaves a hole 1.3 um inside it} -body {
    set island [portil::dnw_island {0 0 8 6}]
    set found {}
    foreach {x y} {-0.515 3 -0.495 3 1.285 3 1.305 3 4 -0.495 4 4.685 4 4.705 4 6.485 4 6.505} {
        lappend found [lsearch -all -inline -regexp [types_at $island $x $y] {well}]
    }
    set found
} -result {{} nwell {dnwell nwell} dnwell nwell dnwell {dnwell nwell} nwell {}}

test island-rings {both rings are contacted on every side} -body {
    set island [portil::dnw_island {0 0 8 6}]
    set found {}
    foreach {x y} {0.4 3 7.6 3 4 0.4 4 5.6} {
        lappend found [lsearch -inline [types_at $island $x $y] *cont]
    }
    foreach {x y} {1.775 3 6.225 3 4 1.775 4 4.225} {
        lappend found [lsearch -inline [types_at $island $x $y] *cont]
    }
    set found
} -result {nsubdiffcont nsubdiffcont nsubdiffcont nsubdiffcont psubdiffcont psubdiffcont psubdiffcont psubdiffcont}

test island-inside {the inside box lies within the p+ ring} -body {
    portil::island_inside {0 0 8 6}
} -result {1.98 1.98 6.02 4.02}

test island-bodies {an N unit inside takes the p+ ring as body, apart from the n-well ring and the substrate} -body {
    set island [portil::dnw_island {0 0 8 8}]
    set row [portil::row portil_nunit 1]
    cellname create island_probe
    set previous [cellname list self]
    load island_probe
    portil::place $island 0 0
    portil::place $row 2.2 2.5
    box values 1.8um 4um 1.9um 4.1um
    label PWELL c metal1
    box values 0.45um 4um 0.5um 4.1um
    label NWELL c metal1
    flatten island_probe_flat
    portil::close_cell $previous
    set bodies {}
    foreach line [devices island_probe_flat] {
        lappend bodies [lindex $line 4]
    }
    lsort -unique $bodies
} -result {PWELL}
