# -----------------------------------------------------------------------------
# island.tcl : builds the deep n-well island with its load cells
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
set width       52500
set height      21000

# replica origins, and the replica build's strap slots and ring edges
set nrep_x      3000
set prep_x      27200
set replica_y   7000
set pitch       1200
set ring_outer  710
set ring_middle 505
set nrep_rows   8800
set prep_rows   10200
set strap_reach 1310
set slot_of     {S 7 D 8 G 9}

# load cell row: origin of the first tap and the cells along it
set row_x       14000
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

# substrate ring and pins
set substrate_gap 1000
set pin_edge      2600
set strap         260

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

# =============================================================================
# Island
# =============================================================================

proc island {} {
    global width height nrep_x prep_x replica_y ring_outer ring_middle
    global nrep_rows prep_rows strap_reach row_x row_y row_cells taps
    global substrate_gap pin_edge strap created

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
    portil::place portil_nrep [um $nrep_x] [um $replica_y]
    portil::place portil_prep [um $prep_x] [um $replica_y]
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

    # N replica ring to the island p+ ring
    set nrep_middle [expr {$replica_y + $nrep_rows / 2}]
    portil::paint_nm metal1 [expr {$ptap_inner - $band}] [expr {$nrep_middle - 400}] [expr {$nrep_x - $ring_outer + $band}] [expr {$nrep_middle + 400}]

    # load row ground to the N replica source strap
    set nrep_source [strap_x $nrep_x S]
    portil::paint_nm metal1 [expr {$nrep_source - 200}] [expr {$row_y - 240}] $row_x [expr {$row_y + 240}]
    portil::via $nrep_source $row_y

    # sources and load cell pins leave below
    set replica_low [expr {$replica_y - $strap_reach}]
    vertical $nrep_source $bottom $replica_low
    portil::via $nrep_source [expr {-$substrate_gap - $band / 2}]
    set prep_source [strap_x $prep_x S]
    vertical $prep_source $bottom $replica_low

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
    set nrep_high [expr {$replica_y + $nrep_rows + $strap_reach}]
    set prep_high [expr {$replica_y + $prep_rows + $strap_reach}]
    foreach net {D G} {
        vertical [strap_x $nrep_x $net] [expr {$nrep_high - $strap}] $top
        vertical [strap_x $prep_x $net] [expr {$prep_high - $strap}] $top
    }

    set bulk_n [expr {$nrep_x + 3000}]
    set nrep_ring_top [expr {$replica_y + $nrep_rows + $ring_middle}]
    vertical $bulk_n [expr {$nrep_ring_top - 160}] $top
    portil::via $bulk_n $nrep_ring_top
    portil::via $bulk_n [expr {$height - $ptap_middle}]

    set bulk_p [expr {$prep_x + 3000}]
    set prep_ring_top [expr {$replica_y + $prep_rows + $ring_middle}]
    vertical $bulk_p [expr {$prep_ring_top - 160}] $top
    portil::via $bulk_p $prep_ring_top
    portil::via $bulk_p [expr {$height - $ntap_middle}]

    # gates joined above the substrate ring
    set gate_n [strap_x $nrep_x G]
    set gate_p [strap_x $prep_x G]
    set gate_y [expr {$height + $substrate_gap + 1300}]
    portil::paint_nm metal1 [expr {$gate_n - 160}] [expr {$gate_y - 150}] [expr {$gate_p + 160}] [expr {$gate_y + 150}]
    portil::via $gate_n $gate_y
    portil::via $gate_p $gate_y

    # ports
    set index 1
    set port_x [dict merge [dict create \
        VBULKP $bulk_p VBULKN $bulk_n VDD $prep_source VSS $nrep_source VREF $gate_n \
        DP [strap_x $prep_x D] DN [strap_x $nrep_x D]] $cell_x]
    foreach name {VBULKP VBULKN VDD VSS VREF DP DN A1 Y1 VPWR1 A4 Y4 VPWR4} {
        set x [dict get $port_x $name]
        set y [expr {$name in {VBULKP VBULKN VREF DP DN} ? $top - $strap : $bottom}]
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
