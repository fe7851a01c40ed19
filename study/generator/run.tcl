# -----------------------------------------------------------------------------
# run.tcl : generator operating points over the 27 points
# -----------------------------------------------------------------------------
# usage: tclsh study/generator/run.tcl FOLDER ISLAND PREP NREP [--codes]
#        ISLAND, PREP and NREP are the netlists of portil_island, portil_prep
#        and portil_nrep, schematic or extracted; every other cell is its
#        schematic. --codes adds operating points at codes 0, 16 and 31.
#        --startup adds the startup bench's power-up transient. Each run's
#        device voltages are checked. A point.tcl that sets length runs
#        its transient that long instead of the bench's length, and one
#        that sets removal takes IIN away at that time.
#        tclsh study/generator/run.tcl --point POINT_FOLDER
#        tclsh study/generator/run.tcl --compare POINT_FOLDER
#        tclsh study/generator/run.tcl --hold FOLDER
#        tclsh study/generator/run.tcl --tables FOLDER
#        tclsh study/generator/run.tcl --signoff build/signoff/abbg/spec/startup

set study_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $study_root benches startup.tcl]
source [file join $study_root study loops run.tcl]

namespace eval study {
    variable root     $::study_root
    variable parallel 7
    variable cells {
        portil_abbg portil_dac portil_dac_mirror portil_servo_n portil_servo_p portil_iref portil_startup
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
    set startup 0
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

    # power-up transient from the same operating point
    if {$startup} {
        try {
            if {![info exists length]} {
                set length [startup::length $corner]
            }
            set finals [startup::finals $folder]
            if {![info exists removal]} {
                set removal {}
            }
            lassign [startup::run $corner $line $length $removal] table found
            dict set result startup [dict merge [startup::figures $table $finals $length] [startup::voltages $found]]

            # the enable's last fall, for a run that takes IIN away
            if {$removal ne ""} {
                set fall {}
                set high 0
                foreach row [dict get $table en] vdd [dict get $table vdd] {
                    set now [expr {[lindex $row 1] > 0.5 * [lindex $vdd 1]}]
                    if {$high && !$now} {
                        set fall [lindex $row 0]
                    }
                    set high $now
                }
                dict set result enable_fall_us [expr {$fall eq "" ? "none" : 1e6 * ($fall - $removal)}]
            }
            dict set result startup_listed [lrange [dict get $found violations] 0 4]
        } on error message {
            dict set result startup "no run: $message"
        }
    }

    # DAC codes at the same IIN, and the programmed code without IIN, each
    # its own folder
    if {$codes} {
        set programmed [dict get $line code]
        set iin [dict get $line iin]
        foreach {name code current} [list 0 0 $iin 16 16 $iin 31 31 $iin absent $programmed 0.0] {
            set run [file join $folder code_$name]
            file mkdir $run
            dict set corner folder $run
            dict set line code $code
            dict set line iin $current
            try {
                generator::deck $corner $line [expr {$code == 0 || $current == 0 ? 0 : "{vdd}"}]
                set channel [open [file join $run op.log]]
                dict set result code_${name}_pseudo [regexp {Transient op started} [read $channel]]
                close $channel
                lassign [voltages $run [dict get $corner netlist]] count found
                dict set result code_${name}_violations $count
                dict set result code_${name}_worst [dict remove $found violations]
                dict set result code_${name}_listed [lrange [dict get $found violations] 0 4]
                set vectors [voltage::read_raw [file join $run op.raw]]
                foreach node {xabbg.en vbulkp vbulkn vdd} {
                    dict set result code_${name}_[lindex [split $node .] end] [lindex [dict get $vectors $node] 0]
                }
            } on error message {
                dict set result code_${name}_violations "no run: $message"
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
    lappend lines {*}[powered $results]

    # code runs, where they were made
    set coded {}
    foreach entry $results {
        lassign $entry point figures
        if {![dict exists $figures code_0_violations]} {
            continue
        }
        set cells [list $point]
        foreach code {0 16 31 absent} {
            set cell [dict get $figures code_${code}_violations]
            if {[dict exists $figures code_${code}_pseudo] && [dict get $figures code_${code}_pseudo]} {
                append cell " (pseudo-transient)"
            }
            lappend cells $cell
        }
        foreach code {0 absent} {
            if {[dict exists $figures code_${code}_en]} {
                lappend cells [format "%.3f, %.3f, %.3f" [dict get $figures code_${code}_en] \
                    [expr {[dict get $figures code_${code}_vbulkp] - [dict get $figures code_${code}_vdd]}] \
                    [dict get $figures code_${code}_vbulkn]]
            } else {
                lappend cells ""
            }
        }
        set listed {}
        foreach code {0 16 31 absent} {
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
        lappend lines "" "| Point | Over limits, code 0 | Code 16 | Code 31 | No IIN | EN, VBULKP - VDD, VBULKN at code 0 (V) | The same without IIN (V) | First listed |" "|---|---|---|---|---|---|---|---|" {*}$coded
    }
    join $lines \n
}

# Power-up table of RESULTS, the lines of the startup bench's figures
proc study::powered {results} {
    set lines {}
    set powered {}
    foreach entry $results {
        lassign $entry point figures
        if {![dict exists $figures startup]} {
            continue
        }
        set found [dict get $figures startup]
        if {![dict exists $found bulk_settle_us]} {
            lappend powered "| $point | $found ||||||||||||||||"
            continue
        }
        set slowest {}
        dict for {name node} $startup::bias {
            if {[dict exists $found ${name}_settle_us] && ($slowest eq ""
                    || [dict get $found ${name}_settle_us] > [lindex $slowest 1])} {
                set slowest [list $name [dict get $found ${name}_settle_us]]
            }
        }
        set cells [list $point]
        foreach {name format} {bulk_settle_us %.1f vbulkp_settle_us %.1f vbulkn_settle_us %.1f iref_99_us %.1f
                iref_peak_ratio %.2f enable_us %.1f} {
            lappend cells [format $format [dict get $found $name]]
        }
        lappend cells [format "%.1f (%s)" [lindex $slowest 1] [lindex $slowest 0]]
        foreach name {vbulkp_approach_us vbulkn_approach_us} {
            lappend cells [format %.1f [dict get $found $name]]
        }
        set later [expr {[dict get $found vbulkp_settle_us] >= [dict get $found vbulkn_settle_us] ? "vbulkp" : "vbulkn"}]
        set tail [expr {[dict get $found bulk_settle_us] - [dict get $found enable_us] - [dict get $found ${later}_approach_us]}]
        lappend cells [expr {$tail < 0 ? "not released" : [format %.1f $tail]}]
        lappend cells [format "%.3f to %.3f" [dict get $found vbulkp_low_v] [dict get $found vbulkp_high_v]]
        lappend cells [format "%.3f to %.3f" [dict get $found vbulkn_low_v] [dict get $found vbulkn_high_v]]
        foreach name {bulk_gap_min_v forward_margin_v reverse_margin_v} {
            lappend cells [format %.3f [dict get $found $name]]
        }
        lappend cells [dict get $found device_voltage_violations]
        lappend powered "| [join $cells { | }] |"
    }
    if {[llength $powered]} {
        lappend lines "" "| Point | Settle (us) | P (us) | N (us) | IREF 99% (us) | IREF peak | Enable (us) | Slowest bias (us) | P approach (us) | N approach (us) | Tail (us) | VBULKP (V) | VBULKN (V) | Least gap (V) | Forward margin (V) | Reverse margin (V) | Over limits |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|" {*}$powered
    }
    return $lines
}

# Figures that the startup bench printed into LOG, NAME = VALUE a line
proc study::printed {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![settling::number $value]} {
                error "$log: $name is not a number: $value"
            }
            dict set found $name $value
        }
    }
    foreach name {bulk_settle_us vbulkp_settle_us vbulkn_settle_us enable_us vbulkp_approach_us vbulkn_approach_us} {
        if {![dict exists $found $name]} {
            error "$log: no $name"
        }
    }
    return $found
}

# Startup bench figures of a signoff run: FOLDER holds a folder for each
# corner, named PROCESS_temp_T_vdd_V, with the bench's printed command.log
proc study::signoff {folder} {
    set results {}
    foreach process $loops::processes {
        foreach temperature $loops::grid {
            foreach supply $loops::supplies {
                set log [file join $folder ${process}_temp_${temperature}_vdd_$supply command.log]
                lappend results [list ${process}_${temperature}_$supply [dict create startup [printed $log]]]
            }
        }
    }
    join [powered $results] \n
}

# =============================================================================
# Study
# =============================================================================

# Hold from power-up and its release at every point of the grid, written
# to FOLDER/hold.md: the bulks' distance from their rails while held, the
# time from EN to the level shifter's flip, and their distance at 200 us
proc study::hold {folder} {
    variable root
    variable parallel
    set columns {held_p held_n release free_p free_n}
    set decks {}
    set points {}
    foreach process $loops::processes {
        foreach temperature $loops::grid {
            foreach supply $loops::supplies {
                set point [file join $folder hold_${process}_${temperature}_$supply]
                file mkdir $point
                loops::header [file join $point header.spice] $process $temperature $supply
                ngspice::fill [file join $root study generator hold.sp] [file join $point hold.sp] [list \
                    @HEADER@ [file join $point header.spice] \
                    @HOLD@ [file join $root designs abbg portil_hold.spice] @OUTPUT@ [file join $point hold]]
                lappend decks [file join $point hold.sp]
                lappend points $point
            }
        }
    }
    ngspice::batch $decks $parallel
    set lines [list "| Point | VBULKP - VDD held (mV) | VBULKN held (mV) | Release (us) | VBULKP - VDD at 200 us (mV) | VBULKN at 200 us (mV) |" \
        "|---|---|---|---|---|---|"]
    foreach point $points {
        lassign [lindex [ngspice::read_table [file join $point hold] $columns 1] 0] held_p held_n release free_p free_n
        lappend lines [format "| %s | %.3f | %.3f | %.3f | %.1f | %.1f |" [string range [file tail $point] 5 end] \
            [expr {1e3 * $held_p}] [expr {1e3 * $held_n}] [expr {1e6 * ($release - 20e-6)}] \
            [expr {1e3 * $free_p}] [expr {1e3 * $free_n}]]
    }
    set channel [open [file join $folder hold.md] w]
    puts $channel [join $lines \n]
    close $channel
}

proc study::main {arguments} {
    variable parallel
    if {[lindex $arguments 0] eq "--tables"} {
        set folder [lindex $arguments 1]
        set channel [open [file join $folder summary.txt]]
        set results [split [string trim [read $channel]] \n]
        close $channel
        set channel [open [file join $folder tables.md] w]
        puts $channel [tables $results]
        close $channel
        return 0
    }
    if {[lindex $arguments 0] eq "--hold"} {
        if {[catch {hold [file normalize [lindex $arguments 1]]} message]} {
            puts stderr $message
            return 1
        }
        return 0
    }
    if {[lindex $arguments 0] eq "--point"} {
        if {[catch {point [lindex $arguments 1]} message]} {
            puts stderr "[lindex $arguments 1]: $message"
            return 1
        }
        return 0
    }
    if {[lindex $arguments 0] eq "--signoff"} {
        if {[catch {signoff [lindex $arguments 1]} found]} {
            puts stderr $found
            return 1
        }
        puts $found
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
    set startup 0
    foreach option {--codes --startup} {
        set index [lsearch -exact $arguments $option]
        if {$index >= 0} {
            set [string range $option 2 end] 1
            set arguments [lreplace $arguments $index $index]
        }
    }
    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh run.tcl FOLDER ISLAND PREP NREP \[--codes\] \[--startup\]"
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
                puts $channel [list set startup $startup]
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
