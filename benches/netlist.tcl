# -----------------------------------------------------------------------------
# netlist.tcl : inverter probe in the island netlist
# -----------------------------------------------------------------------------

namespace eval run {}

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
