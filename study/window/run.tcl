# -----------------------------------------------------------------------------
# run.tcl : runs the island window study on a netlist
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] window.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches ngspice.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches netlist.tcl]

namespace eval run {
    variable here     [file dirname [file normalize [info script]]]
    variable step     0.005
    variable parallel 2
}

# =============================================================================
# Decks
# =============================================================================

proc run::common {point netlist folder} {
    lassign [window::split_point $point] corner temperature supply
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk $::env(PDK_ROOT)
    }
    list @PDK_ROOT@ $pdk @CORNER@ $corner @TEMPERATURE@ $temperature @SUPPLY@ $supply \
        @NETLIST@ $netlist @OUTPUT@ [file join $folder $point]
}

# =============================================================================
# Study
# =============================================================================

proc run::main {arguments} {
    variable step
    variable here
    variable parallel
    if {[llength $arguments] < 2} {
        puts stderr "usage: tclsh run.tcl RUN_FOLDER NETLIST..."
        return 2
    }
    set folder [file normalize [lindex $arguments 0]]
    set files [lmap path [lrange $arguments 1 end] {file normalize $path}]
    if {[catch {ngspice::includes $files} netlist]} {
        puts stderr $netlist
        return 1
    }
    file mkdir $folder
    lassign [probe $files] probe junction
    puts "inv_1 PMOS: @$probe, VPWR1 junction $junction"

    # sweeps
    set decks {}
    foreach point [window::points] {
        lassign [window::split_point $point] corner temperature supply
        lassign [window::body_range n $supply] nstart nend
        lassign [window::body_range p $supply] pstart pend
        set deck [file join $folder ${point}_sweep.sp]
        foreach suffix {sweep.log bias.log n.txt p.txt bias.txt} {
            file delete [file join $folder ${point}_$suffix]
        }
        ngspice::fill [file join $here sweep.sp] $deck [concat [common $point $netlist $folder] \
            @NSTART@ $nstart @NEND@ $nend @PSTART@ [format %.4f $pstart] @PEND@ [format %.4f $pend] \
            @STEP@ $step]
        lappend decks $deck
    }
    ngspice::batch $decks $parallel

    # bias runs where both loops reach IREF
    set decks {}
    foreach point [window::points] {
        lassign [window::split_point $point] corner temperature supply
        set bodies {}
        foreach side {n p} {
            set rows [window::read_sweep [file join $folder ${point}_$side.txt] $side $supply]
            lassign [window::crossing $rows $side $window::iref] status voltage
            lappend bodies $status $voltage
        }
        lassign $bodies nstatus nbody pstatus pbody
        if {$nstatus ne "ok" || $pstatus ne "ok"} {
            puts "$point: no bias run, IREF outside a sweep (N $nstatus, P $pstatus)"
            continue
        }
        set deck [file join $folder ${point}_bias.sp]
        ngspice::fill [file join $here bias.sp] $deck [concat [common $point $netlist $folder] \
            @VBULKN@ [format %.6f $nbody] @VBULKP@ [format %.6f $pbody] @PROBE@ $probe @JUNCTION@ $junction]
        lappend decks $deck
    }
    ngspice::batch $decks $parallel
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {run::main $argv} code]} {
        puts stderr $code
        exit 1
    }
    exit $code
}
