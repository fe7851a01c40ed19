# -----------------------------------------------------------------------------
# run.tcl : generator operating points over the 27 points
# -----------------------------------------------------------------------------
# usage: tclsh study/generator/run.tcl FOLDER ISLAND PREP NREP [--codes]
#        ISLAND, PREP and NREP are the netlists of portil_island, portil_prep
#        and portil_nrep, schematic or extracted; every other cell is its
#        schematic. --codes adds operating points at codes 0, 16 and 31.
#        Each run's device voltages are checked.
#        tclsh study/generator/run.tcl --point POINT_FOLDER
#        tclsh study/generator/run.tcl --compare POINT_FOLDER

set study_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $study_root benches generator.tcl]
source [file join $study_root study loops run.tcl]

namespace eval study {
    variable root     $::study_root
    variable parallel 7
    variable cells {
        portil_abbg portil_dac portil_dac_mirror portil_servo_n portil_servo_p portil_iref
        portil_loops portil_loop_p portil_loop_n portil_ap portil_an portil_limit_p
        portil_limit_n portil_hold
    }
    variable limits {
        inv1_vout_error_mv     {-10 10}
        inv1_current_error_pct {-10 10}
        inv4_current_error_pct {-15 15}
        generator_current_ua   {{} 4}
    }
}

proc study::netlist {path islands} {
    variable root
    variable cells
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk $::env(PDK_ROOT)
    }
    set files [list $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice {*}$islands]
    foreach cell $cells {
        lappend files [file join $root designs abbg $cell.spice]
    }
    set channel [open $path w]
    puts $channel [ngspice::includes $files]
    close $channel
}

# Names of the rows' figures in FIGURES that miss their limits
proc study::misses {figures} {
    variable limits
    set missed {}
    dict for {name bounds} $limits {
        lassign $bounds low high
        if {![dict exists $figures $name]} {
            lappend missed $name
            continue
        }
        set value [dict get $figures $name]
        if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
            lappend missed $name
        }
    }
    return $missed
}

# Device voltages of the run in FOLDER, as {violations worst_thin_terminal_v}
proc study::voltages {folder netlist} {
    set devices [voltage::devices [list [file join $folder op.sp] {*}[replica::included $netlist]]]
    set found [voltage::check $devices [voltage::read_raw [file join $folder op.raw]]]
    list [llength [dict get $found violations]] $found
}

# The check's VDS of each bias sink's thick cascode against the difference
# of the two node voltages that the op bench prints for it
proc study::compare {folder} {
    set rows [ngspice::read_table [file join $folder op] [join $generator::columns] 1]
    foreach name $generator::columns value [lindex $rows 0] {
        set printed($name) $value
    }
    set devices [voltage::devices [list [file join $folder op.sp] {*}[replica::included [file join $folder netlist.spice]]]]
    set vectors [voltage::read_raw [file join $folder op.raw]]
    set lines {}
    foreach {path drain source} {xabbg.xc.xkp biasp sinkp xabbg.xc.xkn biasn sinkn} {
        set device [lsearch -inline -index 0 $devices $path]
        if {$device eq ""} {
            error "study::compare: no device $path"
        }
        set found [voltage::check [list $device] $vectors]
        dict with found thick_drain {
            lappend lines [format "%s: check VDS %.6f V, printed %.6f - %.6f = %.6f V" \
                $path $value $printed($drain) $printed($source) [expr {$printed($drain) - $printed($source)}]]
        }
    }
    join $lines \n
}

# =============================================================================
# Point
# =============================================================================

proc study::point {folder} {
    set codes 0
    source [file join $folder point.tcl]
    set corner [dict create process $process temperature $temperature vdd $supply vddbb 3.3 \
        header [file join $folder header.spice] netlist [file join $folder netlist.spice] folder $folder]
    set line [replica::line $corner]
    set iref [programming::programmed [dict get $line code] [dict get $line iin]]

    set output [generator::deck $corner $line]
    set rows [ngspice::read_table $output [join $generator::columns] 1]
    set result [generator::figures [lindex $rows 0] $iref]
    lassign [voltages $folder [dict get $corner netlist]] count found
    dict set result voltage_violations $count
    dict set result voltage_worst [dict remove $found violations]

    # DAC codes at the same IIN, each its own folder
    if {$codes} {
        foreach code {0 16 31} {
            set run [file join $folder code_$code]
            file mkdir $run
            dict set corner folder $run
            dict set line code $code
            try {
                generator::deck $corner $line
                lassign [voltages $run [dict get $corner netlist]] count found
                dict set result code_${code}_violations $count
                dict set result code_${code}_worst [dict remove $found violations]
                dict set result code_${code}_listed [lrange [dict get $found violations] 0 4]
            } on error message {
                dict set result code_${code}_violations "no run: $message"
            }
        }
    }
    set channel [open [file join $folder result.tcl] w]
    puts $channel [list set result $result]
    close $channel
}

# =============================================================================
# Tables
# =============================================================================

proc study::tables {results} {
    set lines {}
    lappend lines "| Point | Vout error (mV) | inv_1 (%) | inv_4 (%) | Generator (uA) | VDD (uA) | VDDBB (uA) | VSSBB (uA) | I(DP)/64 IREF | I(DN)/64 IREF | DAC out (V) | DAC ref (V) | Sink thin drains (V) | Sink drains (V) | Over limits | Misses |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set rows [dict create]
    set met 0
    foreach entry $results {
        lassign $entry point figures
        set missed [misses $figures]
        if {![llength $missed]} {
            incr met
        }
        lassign [split $point _] process temperature supply
        foreach name [dict keys $study::limits] {
            dict lappend rows "$name $process $temperature" [expr {$name ni $missed}]
        }
        set cells [list $point]
        foreach {name format} {inv1_vout_error_mv %.2f inv1_current_error_pct %.2f inv4_current_error_pct %.2f
                generator_current_ua %.3f vdd_current_ua %.3f vddbb_current_ua %.3f vssbb_current_ua %.3f
                dp_feed_ratio %.4f dn_feed_ratio %.4f dac_output_v %.3f dac_reference_v %.3f} {
            lappend cells [loops::number [dict get $figures $name] $format]
        }
        lappend cells [format "%.3f, %.3f" [dict get $figures sink_p_thin_drain_v] [dict get $figures sink_n_thin_drain_v]]
        lappend cells [format "%.3f, %.3f" [dict get $figures sink_p_drain_v] [dict get $figures sink_n_drain_v]]
        lappend cells [dict get $figures voltage_violations]
        lappend cells [expr {[llength $missed] ? [join $missed {, }] : "none"}]
        lappend lines "| [join $cells { | }] |"
    }
    set whole 0
    dict for {row flags} $rows {
        if {[lsearch -exact $flags 0] < 0} {
            incr whole
        }
    }
    lappend lines "" "Points met: $met of [llength $results]. DC rows met: $whole of [dict size $rows]."

    # code runs, where they were made
    set coded {}
    foreach entry $results {
        lassign $entry point figures
        if {![dict exists $figures code_0_violations]} {
            continue
        }
        set cells [list $point]
        foreach code {0 16 31} {
            lappend cells [dict get $figures code_${code}_violations]
        }
        set listed {}
        foreach code {0 16 31} {
            if {[dict exists $figures code_${code}_listed]} {
                foreach item [dict get $figures code_${code}_listed] {
                    lassign $item path model quantity value
                    lappend listed "$code: $path $quantity [format %.3f $value]"
                }
            }
        }
        lappend cells [join $listed {; }]
        lappend coded "| [join $cells { | }] |"
    }
    if {[llength $coded]} {
        lappend lines "" "| Point | Over limits, code 0 | Code 16 | Code 31 | First listed |" "|---|---|---|---|---|" {*}$coded
    }
    join $lines \n
}

# =============================================================================
# Study
# =============================================================================

proc study::main {arguments} {
    variable parallel
    if {[lindex $arguments 0] eq "--point"} {
        if {[catch {point [lindex $arguments 1]} message]} {
            puts stderr "[lindex $arguments 1]: $message"
            return 1
        }
        return 0
    }
    if {[lindex $arguments 0] eq "--compare"} {
        if {[catch {compare [file normalize [lindex $arguments 1]]} found]} {
            puts stderr $found
            return 1
        }
        puts $found
        return 0
    }
    set codes 0
    if {[lindex $arguments end] eq "--codes"} {
        set codes 1
        set arguments [lrange $arguments 0 end-1]
    }
    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh run.tcl FOLDER ISLAND PREP NREP \[--codes\]"
        return 2
    }
    set folder [file normalize [lindex $arguments 0]]
    set islands [lmap path [lrange $arguments 1 end] {file normalize $path}]
    if {[catch {ngspice::includes $islands} message]} {
        puts stderr $message
        return 1
    }
    file mkdir $folder

    set points {}
    foreach process $loops::processes {
        foreach temperature $loops::grid {
            foreach supply $loops::supplies {
                set point [file join $folder ${process}_${temperature}_$supply]
                file mkdir $point
                loops::header [file join $point header.spice] $process $temperature $supply
                netlist [file join $point netlist.spice] $islands
                set channel [open [file join $point point.tcl] w]
                puts $channel [list set process $process]
                puts $channel [list set temperature $temperature]
                puts $channel [list set supply $supply]
                puts $channel [list set codes $codes]
                close $channel
                file delete [file join $point result.tcl]
                lappend points $point
            }
        }
    }

    lassign [loops::batch $folder $points [info script] $parallel] results missing
    set channel [open [file join $folder tables.md] w]
    puts $channel [tables $results]
    close $channel
    return [expr {$missing ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [study::main $argv]
}
