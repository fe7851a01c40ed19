# -----------------------------------------------------------------------------
# run.tcl : runs the island window study on a netlist
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] window.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] ngspice.tcl]

namespace eval run {
    variable here     [file dirname [file normalize [info script]]]
    variable step     0.005
    variable parallel 2
}

# =============================================================================
# Inverter probe
# =============================================================================

# Subcircuits of the netlist FILES as a dict of name to {ports instances},
# each instance {name nodes model}
proc run::subcircuits {files} {
    set found [dict create]
    foreach path $files {
        set channel [open $path]
        set text [string tolower [read $channel]]
        close $channel

        set text [regsub -all {\n\+} $text { }]
        set current {}
        foreach line [split $text \n] {
            set fields [regexp -all -inline {[^\s=]+=[^\s]+|\S+} [string trim $line]]
            switch -glob -- [lindex $fields 0] {
                .subckt {
                    set current [lindex $fields 1]
                    set ports [lsearch -all -inline -not [lrange $fields 2 end] *=*]
                    dict set found $current [list $ports {}]
                }
                .ends {
                    set current {}
                }
                x* {
                    if {$current eq ""} {
                        continue
                    }
                    set nodes [lsearch -all -inline -not [lrange $fields 1 end] *=*]
                    set instance [list [lindex $fields 0] [lrange $nodes 0 end-1] [lindex $nodes end]]
                    set entry [dict get $found $current]
                    lset entry 1 [linsert [lindex $entry 1] end $instance]
                    dict set found $current $entry
                }
            }
        }
    }
    return $found
}

# Finds the pfet_01v8_hvt between VPWR1 and Y1 under portil_island and
# returns {path junction}: its ngspice device path below the island's
# instance PATH and the junction parameter (ibd or ibs) on its VPWR1 side.
proc run::probe {files {path xisland}} {
    set circuits [subcircuits $files]
    if {![dict exists $circuits portil_island]} {
        error "run::probe: no subcircuit portil_island in $files"
    }
    set ports [lindex [dict get $circuits portil_island] 0]
    set found {}
    walk $circuits portil_island [lmap port $ports {list $port $port}] $path found
    if {[llength $found] != 1} {
        error "run::probe: expected one pfet_01v8_hvt between VPWR1 and Y1, found [llength $found]"
    }
    return [lindex $found 0]
}

proc run::walk {circuits name nets path foundName} {
    upvar 1 $foundName found
    set nets [dict create {*}[concat {*}$nets]]
    foreach instance [lindex [dict get $circuits $name] 1] {
        lassign $instance instance_name nodes model
        set mapped {}
        foreach node $nodes {
            if {[dict exists $nets $node]} {
                lappend mapped [dict get $nets $node]
            } else {
                lappend mapped $path.$node
            }
        }
        if {$model eq "sky130_fd_pr__pfet_01v8_hvt"} {
            lassign $mapped drain gate source
            if {[lsort [list $drain $source]] eq {vpwr1 y1}} {
                set junction [expr {$drain eq "vpwr1" ? "ibd" : "ibs"}]
                lappend found [list m.$path.$instance_name.msky130_fd_pr__pfet_01v8_hvt $junction]
            }
        } elseif {[dict exists $circuits $model]} {
            set ports [lindex [dict get $circuits $model] 0]
            if {[llength $ports] != [llength $mapped]} {
                error "run::walk: $instance_name has [llength $mapped] nodes, $model has [llength $ports] ports"
            }
            set pairs {}
            foreach port $ports net $mapped {
                lappend pairs [list $port $net]
            }
            walk $circuits $model $pairs $path.$instance_name found
        }
    }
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
