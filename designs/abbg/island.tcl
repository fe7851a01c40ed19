# -----------------------------------------------------------------------------
# island.tcl : builds the deep n-well island with its arrays
# -----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root portil]
package require portil

set out [file normalize [expr {[info exists env(PORTIL_MAG)] ? $env(PORTIL_MAG) : [file join $root build mag]}]]
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.ref sky130_fd_sc_hd mag]

# =============================================================================
# Floorplan, nm
# =============================================================================

# deep n-well
set width       101350
set height      21000

# Array origins in one row, each reference on the outer side of its replica.
# The P arrays are 450 nm further apart because their n-wells need 1.27 um.
set array_pitch 24200
set well_pitch  24650
set nref_x      3000
set nrep_x      [expr {$nref_x + $array_pitch}]
set prep_x      [expr {$nrep_x + $array_pitch}]
set pref_x      [expr {$prep_x + $well_pitch}]

# the replica build's strap slots and ring edges
set replica_y   7000
set pitch       1200
set array_width 21600
set ring_outer  710
set ring_middle 505
set nrep_rows   8800
set prep_rows   10200
set strap_reach 1310
set slot_of     {S 7 D 8 G 9}

# load cell row: origin of the first tap and the cells along it
set row_x       [expr {$nrep_x + 11000}]
set row_y       2500
set row_cells   {
    sky130_fd_sc_hd__tap_1 0
    sky130_fd_sc_hd__inv_1 460
    sky130_fd_sc_hd__tap_1 1840
    sky130_fd_sc_hd__tap_1 3220
    sky130_fd_sc_hd__inv_4 3680
    sky130_fd_sc_hd__tap_1 5980
}
set taps        {0 1840 3220 5980}

# substrate ring, pins and the supply bar under the island
set substrate_gap 1000
set pin_edge      2600
set strap         260
set supply_drop   1000

proc um {nm} { return [format %.3f [expr {$nm / 1000.0}]] }

proc strap_x {origin net} {
    global pitch slot_of
    return [expr {$origin + [dict get $slot_of $net] * $pitch + $pitch / 2}]
}

proc vertical {x y0 y1} {
    global strap
    portil::paint_nm metal2 [expr {$x - $strap / 2}] $y0 [expr {$x + $strap / 2}] $y1
}

proc contact {type x y} {
    portil::paint_nm $type [expr {$x - 85}] [expr {$y - 85}] [expr {$x + 85}] [expr {$y + 85}]
}

# Drain, gate and bulk straps of the array at ORIGIN, all up to the top
# edge, with the bulk strap dropped onto its ring and the island ring at
# ISLAND_Y. A reference gets the same straps as its replica, pins or not,
# so that both drains see the same wiring.
proc top_straps {origin rows island_y top} {
    global replica_y strap_reach strap ring_middle
    set high [expr {$replica_y + $rows + $strap_reach}]
    foreach net {D G} {
        vertical [strap_x $origin $net] [expr {$high - $strap}] $top
    }
    set bulk [expr {$origin + 3000}]
    set ring_top [expr {$replica_y + $rows + $ring_middle}]
    vertical $bulk [expr {$ring_top - 160}] $top
    portil::via $bulk $ring_top
    portil::via $bulk $island_y
    return $bulk
}

# =============================================================================
# Island
# =============================================================================

proc island {} {
    global width height nref_x nrep_x prep_x pref_x replica_y array_width ring_outer
    global nrep_rows prep_rows strap_reach row_x row_y row_cells taps
    global substrate_gap pin_edge strap supply_drop created

    set dnw  [portil::dnw_island [list 0 0 [um $width] [um $height]]]
    set ring_box [list -$substrate_gap -$substrate_gap [expr {$width + $substrate_gap}] [expr {$height + $substrate_gap}]]
    set ring [portil::guard_ring [lmap value $ring_box {um $value}] ptap]
    set band $portil::ring_width
    set ntap_middle [expr {$portil::island_ntap_inset - $band / 2}]
    set ptap_inner  $portil::island_ptap_inset
    set ptap_middle [expr {$ptap_inner - $band / 2}]
    set top    [expr {$height + $substrate_gap + $pin_edge}]
    set bottom [expr {-$substrate_gap - $pin_edge}]

    cellname create portil_island
    load portil_island
    portil::place $dnw 0 0
    portil::place $ring [um -$substrate_gap] [um -$substrate_gap]
    foreach {cell x} [list portil_nrep $nref_x portil_nrep $nrep_x portil_prep $prep_x portil_prep $pref_x] {
        portil::place $cell [um $x] [um $replica_y]
    }
    foreach {cell offset} $row_cells {
        portil::place $cell [um [expr {$row_x + $offset}]] [um $row_y]
    }

    # load row: well and ground across the supply gap
    portil::paint_nm nwell [expr {$row_x + 2300}] [expr {$row_y + 1305}] [expr {$row_x + 3220}] [expr {$row_y + 2910}]
    portil::paint_nm metal1 [expr {$row_x + 2300}] [expr {$row_y - 240}] [expr {$row_x + 3220}] [expr {$row_y + 240}]

    # load row: body taps strapped in metal 1
    foreach tap $taps {
        contact viali [expr {$row_x + $tap + 230}] [expr {$row_y + 1985}]
        contact viali [expr {$row_x + $tap + 230}] [expr {$row_y + 535}]
    }
    set prep_corner [expr {$prep_x - $ring_outer}]
    portil::paint_nm metal1 $row_x [expr {$row_y + 1840}] [expr {$prep_corner + 400}] [expr {$row_y + 2130}]
    portil::paint_nm metal1 $prep_corner [expr {$row_y + 1840}] [expr {$prep_corner + 400}] [expr {$replica_y - 400}]
    portil::paint_nm metal1 $ptap_inner [expr {$row_y + 400}] [expr {$row_x + 6440}] [expr {$row_y + 670}]

    # N reference ring to the island p+ ring, N replica ring to the reference's
    set nrep_middle [expr {$replica_y + $nrep_rows / 2}]
    set nref_right  [expr {$nref_x + $array_width + $ring_outer}]
    portil::paint_nm metal1 [expr {$ptap_inner - $band}] [expr {$nrep_middle - 400}] [expr {$nref_x - $ring_outer + $band}] [expr {$nrep_middle + 400}]
    portil::paint_nm metal1 [expr {$nref_right - $band}] [expr {$nrep_middle - 400}] [expr {$nrep_x - $ring_outer + $band}] [expr {$nrep_middle + 400}]

    # load row ground to the N replica source strap
    set nrep_source [strap_x $nrep_x S]
    portil::paint_nm metal1 [expr {$nrep_source - 200}] [expr {$row_y - 240}] $row_x [expr {$row_y + 240}]
    portil::via $nrep_source $row_y

    # sources and load cell pins leave below
    set replica_low [expr {$replica_y - $strap_reach}]
    set substrate_low [expr {-$substrate_gap - $band / 2}]
    vertical $nrep_source $bottom $replica_low
    portil::via $nrep_source $substrate_low
    set prep_source [strap_x $prep_x S]
    vertical $prep_source $bottom $replica_low

    # N reference source onto the substrate ring, which is VSS
    set nref_source [strap_x $nref_x S]
    vertical $nref_source [expr {$substrate_low - 160}] $replica_low
    portil::via $nref_source $substrate_low

    # P reference source and gate on a VDD bar under the island, rising
    # between the P arrays
    set supply_y [expr {-$substrate_gap - $band - $supply_drop}]
    set pref_source [strap_x $pref_x S]
    set riser [expr {($prep_x + $array_width + $pref_x) / 2}]
    portil::paint_nm metal1 [expr {$prep_source - 160}] [expr {$supply_y - 150}] [expr {$pref_source + 160}] [expr {$supply_y + 150}]
    vertical $pref_source [expr {$supply_y - 160}] $replica_low
    foreach x [list $prep_source $riser $pref_source] {
        portil::via $x $supply_y
    }

    set cell_pins [list \
        A1    [expr {$row_x + 945}]  [expr {$row_y + 1190}] \
        Y1    [expr {$row_x + 1365}] [expr {$row_y + 1190}] \
        VPWR1 [expr {$row_x + 230}]  [expr {$row_y + 2720}] \
        A4    [expr {$row_x + 4370}] [expr {$row_y + 1190}] \
        Y4    [expr {$row_x + 5750}] [expr {$row_y + 1190}] \
        VPWR4 [expr {$row_x + 6210}] [expr {$row_y + 2720}]]
    set cell_x [dict create]
    foreach {name x y} $cell_pins {
        dict set cell_x $name $x
        if {![string match VPWR* $name]} {
            contact viali $x $y
            portil::paint_nm metal1 [expr {$x - 130}] [expr {$y - 175}] [expr {$x + 130}] [expr {$y + 175}]
        }
        portil::via $x $y
        vertical $x $bottom [expr {$y + 160}]
    }

    # drains, gates and bulks leave above
    set island_ptap [expr {$height - $ptap_middle}]
    set island_ntap [expr {$height - $ntap_middle}]
    top_straps $nref_x $nrep_rows $island_ptap $top
    set bulk_n [top_straps $nrep_x $nrep_rows $island_ptap $top]
    set bulk_p [top_straps $prep_x $prep_rows $island_ntap $top]
    top_straps $pref_x $prep_rows $island_ntap $top

    # gates joined above the substrate ring
    set gate_n [strap_x $nrep_x G]
    set gate_p [strap_x $prep_x G]
    set gate_y [expr {$height + $substrate_gap + 1300}]
    portil::paint_nm metal1 [expr {$gate_n - 160}] [expr {$gate_y - 150}] [expr {$gate_p + 160}] [expr {$gate_y + 150}]
    portil::via $gate_n $gate_y
    portil::via $gate_p $gate_y

    # Reference gates: N onto the substrate ring, P onto the riser. The P
    # bar comes from the left so that it crosses DPREF and the bulk strap as
    # the VREF bar crosses DP.
    portil::via [strap_x $nref_x G] [expr {$height + $substrate_gap + $band / 2}]
    set gate_pref [strap_x $pref_x G]
    vertical $riser [expr {$supply_y - 160}] [expr {$gate_y + 160}]
    portil::paint_nm metal1 [expr {$riser - 160}] [expr {$gate_y - 150}] [expr {$gate_pref + 160}] [expr {$gate_y + 150}]
    portil::via $riser $gate_y
    portil::via $gate_pref $gate_y

    # ports
    set index 1
    set port_x [dict merge [dict create \
        VBULKP $bulk_p VBULKN $bulk_n VDD $prep_source VSS $nrep_source VREF $gate_n \
        DP [strap_x $prep_x D] DN [strap_x $nrep_x D] \
        DPREF [strap_x $pref_x D] DNREF [strap_x $nref_x D]] $cell_x]
    foreach name {VBULKP VBULKN VDD VSS VREF DP DN DPREF DNREF A1 Y1 VPWR1 A4 Y4 VPWR4} {
        set x [dict get $port_x $name]
        set y [expr {$name in {VBULKP VBULKN VREF DP DN DPREF DNREF} ? $top - $strap : $bottom}]
        portil::pin $name metal2 [expr {$x - $strap / 2}] $y [expr {$x + $strap / 2}] [expr {$y + $strap}] $index
        incr index
    }

    lappend created $dnw $ring portil_island
}

# =============================================================================
# Build and save
# =============================================================================

# Magic goes on with status 0 after an error in a script, so the build
# catches its own errors and exits 1. The replicas come from the replica
# build and the kit cells are placed by reference, so neither is saved.
if {[catch {
    set created {}
    addpath $out
    addpath $kit
    load portil_nrep
    load portil_prep
    island

    foreach cell $created {
        load $cell
        save [file join $out $cell]
    }
} message]} {
    puts stderr "island.tcl: $message"
    exit 1
}
quit -noprompt
