# -----------------------------------------------------------------------------
# run.tcl : loops study over the 27 points of the range
# -----------------------------------------------------------------------------
# usage: tclsh study/loops/run.tcl FOLDER ISLAND PREP NREP [--ratios P N]
#            [--releases LENGTH] [--no-transients]
#        ISLAND, PREP and NREP are the netlists of portil_island, portil_prep
#        and portil_nrep, schematic or extracted. --ratios sets both bias
#        ratios in place of the programming table's. --releases adds a
#        release from the hold at every supply and ends each transient by
#        LENGTH seconds.
#        tclsh study/loops/run.tcl --voltage POINT_FOLDER
#        tclsh study/loops/run.tcl --tables FOLDER
#        tclsh study/loops/run.tcl --tolerance POINT_FOLDER ...

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches replica.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches settling.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] settle settle.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] checks voltage.tcl]

namespace eval loops {
    variable here      [file dirname [file normalize [info script]]]
    variable processes {tt ss ff}
    variable grid      {-20 27 110}
    variable supplies  {0.72 0.8 0.88}
    variable parallel  7
    variable linear    40
    variable longest   0.05
    variable shortest  1e-3
    variable limits {
        inv1_vout_error_mv     {-10 10}
        inv1_current_error_pct {-10 10}
        inv4_current_error_pct {-15 15}
        p_margin_deg           {60 {}}
        n_margin_deg           {60 {}}
    }
}

# =============================================================================
# Limits
# =============================================================================

# Names of the figures in FIGURES that miss their limits, in the order of
# the limits; a figure that is absent or no number fails
proc loops::misses {figures} {
    variable limits
    set found {}
    dict for {name bounds} $limits {
        if {![dict exists $figures $name]} {
            error "loops::misses: no figure $name"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value]} {
            error "loops::misses: $name \"$value\" is not a number"
        }
        lassign $bounds low high
        if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
            lappend found $name
        }
    }
    return $found
}

# =============================================================================
# Loop gain check
# =============================================================================

# Loop gain rows {frequency re im} from the return ratios of a current and
# a voltage injection at the same node, T = (Ti Tv - 1) / (Ti + Tv + 2)
proc loops::combine {current voltage} {
    if {[llength $current] != [llength $voltage] || ![llength $current]} {
        error "loops::combine: [llength $current] current rows against [llength $voltage] voltage rows"
    }
    set found {}
    foreach left $current right $voltage {
        lassign $left frequency ire iim
        lassign $right other vre vim
        if {abs($frequency - $other) > 1e-9 * $frequency} {
            error "loops::combine: frequency $frequency against $other"
        }
        lassign [settle::multiply [list $ire $iim] [list $vre $vim]] pre pim
        set top [list [expr {$pre - 1.0}] $pim]
        set bottom [list [expr {$ire + $vre + 2.0}] [expr {$iim + $vim}]]
        lappend found [list $frequency {*}[settle::divide $top $bottom]]
    }
    return $found
}

# Crossover and margin of the P loop at the point in FOLDER by the loop
# bench's test current, and by that combined with a test voltage
proc loops::voltage {folder} {
    variable here
    source [file join $folder point.tcl]
    set corner [dict create process $process temperature $temperature vdd $supply vddbb 3.3 \
        header [file join $folder header.spice] netlist [file join $folder netlist.spice] folder $folder]
    set iref [replica::iref $corner]
    set output [file join $folder voltage]
    ngspice::fill [file join $here voltage.sp] $output.sp [list \
        @HEADER@ [dict get $corner header] @NETLIST@ [dict get $corner netlist] \
        @IREF@ [format %.6e $iref] @VSSBB@ $replica::vssbb @SOURCES@ [file join $replica::here sources.sp] \
        @OUTPUT@ $output {*}[replica::selection $corner]]
    ngspice::batch [list $output.sp] 1
    set columns [dict get $replica::columns loop]
    set current [ngspice::read_table [file join $folder loop_p.txt] $columns 10]
    set voltage [ngspice::read_table ${output}_p.txt $columns 10]
    list [replica::margin $current] [replica::margin [combine $current $voltage]]
}

# Inverter output of the loops deck of the point in FOLDER at the default
# tolerance and again at abstol 1e-16, as {default tight} in volts
proc loops::tolerance {folder} {
    set deck [file join $folder loops.sp]
    set output [file join $folder loops]
    if {![file isfile $deck] || ![file isfile $output]} {
        error "loops::tolerance: no loops run in $folder"
    }
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set tight [file join $folder loops_abstol]
    set moved [string map [list "> $output\n" "> $tight\n" ">> $output\n" ">> $tight\n"] $text]
    if {$moved eq $text || ![regsub -line {^(\.param iref.*)$} $moved "\\1\n.option abstol=1e-16" text]} {
        error "loops::tolerance: $deck is not a loops deck"
    }
    set channel [open $tight.sp w]
    puts -nonewline $channel $text
    close $channel
    ngspice::batch [list $tight.sp] 1
    set columns [dict get $replica::columns loops]
    set found {}
    foreach path [list $output $tight] {
        lappend found [lindex [ngspice::read_table $path $columns 1] 0 0]
    }
    return $found
}

# =============================================================================
# Reference drains and drain window
# =============================================================================

# Largest distance of a reference drain from VREF at or after FROM, the last
# time at which it lies more than BAND from its value at the end of the run
# (FROM when it never does), and its distance from VREF at the end, from ROWS
# of {time drain vref}
proc loops::reference {rows from band} {
    foreach value [list $from $band] {
        if {![string is double -strict $value]} {
            error "loops::reference: \"$value\" is not a number"
        }
    }
    set largest {}
    set last $from
    set kept {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "loops::reference: row \"$row\" is not three numbers"
        }
        lassign $row time drain vref
        foreach value $row {
            if {![string is double -strict $value]} {
                error "loops::reference: row \"$row\" is not three numbers"
            }
        }
        if {$time < $from} {
            continue
        }
        set distance [expr {$drain - $vref}]
        if {$largest eq "" || abs($distance) > abs($largest)} {
            set largest $distance
        }
        lappend kept [list $time $drain]
    }
    if {$largest eq ""} {
        error "loops::reference: no samples at or after $from s"
    }
    set end [lindex $kept end 1]
    foreach sample $kept {
        lassign $sample time drain
        if {abs($drain - $end) > $band} {
            set last $time
        }
    }
    list $largest $last [expr {$end - $vref}]
}

# Largest drain window current of one amplifier as a share of 64 x IREF in
# percent, from the drain currents of its four followers
proc loops::window_share {currents iref} {
    if {[llength $currents] != 4} {
        error "loops::window_share: [llength $currents] follower currents, expected 4"
    }
    if {!([string is double -strict $iref] && $iref > 0)} {
        error "loops::window_share: IREF \"$iref\" is not a positive number"
    }
    set largest 0.0
    foreach current $currents {
        if {![string is double -strict $current]} {
            error "loops::window_share: current \"$current\" is not a number"
        }
        set largest [expr {max($largest, abs($current))}]
    }
    expr {100.0 * $largest / (64.0 * $iref)}
}

# Follower currents of both amplifiers at the operating point of the loops
# deck in FOLDER, as {p {four} n {four}}
proc loops::window_currents {folder} {
    set deck [file join $folder loops.sp]
    if {![file isfile $deck]} {
        error "loops::window_currents: no loops deck in $folder"
    }
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set output [file join $folder window]
    set names {}
    set values {}
    foreach side {p n} {
        foreach {device model} {xkli nfet_01v8 xklr nfet_01v8 xkui pfet_01v8_lvt xkur pfet_01v8_lvt} {
            lappend names ${side}_$device
            lappend values "\$&@m.xloops.x$side.xa.$device.msky130_fd_pr__$model\[id\]"
        }
    }
    set lines [list "echo \"[join $names]\" > $output" "echo \"[join $values]\" >> $output"]
    if {[string first "\nquit\n" $text] < 0} {
        error "loops::window_currents: $deck is not a loops deck"
    }
    set text [string map [list "\nquit\n" "\n[join $lines \n]\nquit\n"] $text]
    set channel [open $output.sp w]
    puts -nonewline $channel $text
    close $channel
    ngspice::batch [list $output.sp] 1
    set row [lindex [ngspice::read_table $output $names 1] 0]
    list p [lrange $row 0 3] n [lrange $row 4 7]
}

# =============================================================================
# One point
# =============================================================================

proc loops::header {path process temperature supply} {
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk $::env(PDK_ROOT)
    }
    set channel [open $path w]
    puts $channel "* $process $temperature C $supply V"
    puts $channel ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $process"
    puts $channel ".option gmin=1e-15"
    puts $channel ".temp $temperature"
    puts $channel ".param vdd=$supply"
    puts $channel ".param vddbb=3.3"
    close $channel
}

proc loops::netlist {path islands} {
    variable here
    set root [file dirname [file dirname $here]]
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk $::env(PDK_ROOT)
    }
    set files [list $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice {*}$islands]
    foreach cell {portil_loops portil_loop_p portil_loop_n portil_ap portil_an portil_limit_p portil_limit_n portil_hold} {
        lappend files [file join $root designs abbg $cell.spice]
    }
    set channel [open $path w]
    puts $channel [ngspice::includes $files]
    close $channel
}

# Transient of MODE (step or release) at CORNER, as a dict of settle times,
# peak amplifier currents, overshoots, passes and extremes of each bulk and
# drain
proc loops::transient {corner iref mode finish {seed {}}} {
    variable here
    set folder [dict get $corner folder]
    set output [file join $folder $mode]
    set edge [expr {$finish / 100.0}]
    set rise [expr {$finish / 1e5}]
    set vdd [dict get $corner vdd]
    if {$mode eq "step"} {
        set step [format %.6e [expr {6.4 * $iref}]]
        set source [join [list \
            "ven     en      0  {vdd}" \
            "vstep   step    0  dc 0 pulse(0 1 $edge $rise $rise 1e3 2e3)" \
            "bstepp  dp      0  i = $step * v(step) * tanh(v(dp) / 0.025)" \
            "bstepn  vdd     dn i = $step * v(step) * tanh((v(vdd) - v(dn)) / 0.025)"] \n]
        set final "alter vstep dc = 1\nalter vstep pulse = \[ 1 1 0 1e-9 1e-9 1 2 \]"
    } else {
        set source "ven     en      0  dc 0 pwl(0 0 $edge 0 [expr {$edge + $rise}] $vdd)"
        set final "alter ven dc = $vdd\nalter ven pwl = \[ 0 $vdd 1 $vdd \]"
    }

    # The operating point keeps a source's waveform unless both its dc value
    # and its waveform are altered. It starts from the loops bench's bulks.
    if {[llength $seed]} {
        append source "\n.nodeset"
        foreach node {vbulkp vbulkn dp dn dpref dnref} value $seed {
            append source " v($node)=$value"
        }
    }
    set deck [file join $folder $mode.sp]
    ngspice::fill [file join $here transient.sp] $deck [list \
        @HEADER@ [dict get $corner header] @NETLIST@ [dict get $corner netlist] \
        @IREF@ [format %.6e $iref] @VSSBB@ $replica::vssbb @SOURCES@ [file join $replica::here sources.sp] \
        @MODE@ $source @FINAL@ $final {*}[replica::selection $corner] \
        @STEP@ [format %.4e [expr {$finish / 4000.0}]] @FINISH@ [format %.4e $finish] \
        @MAXSTEP@ [format %.4e [expr {$finish / 1000.0}]] @OUTPUT@ $output]
    ngspice::batch [list $deck] 1

    set final [lindex [ngspice::read_table ${output}_final.txt {vbulkp vbulkn} 1] 0]
    set bulks [ngspice::read_table ${output}_tran.txt {time vbulkp vbulkn} 10]
    set found [dict create length $finish]
    foreach column {vbulkp vbulkn} value $final index {1 2} side {p n} {
        if {[catch {settle::step_time ${output}_tran.txt $column $value $edge} time]} {
            dict set found settle_$side unsettled
        } else {
            dict set found settle_$side $time
        }
        set rows [lmap row $bulks {list [lindex $row 0] [lindex $row $index]}]
        dict for {key figure} [settling::excursion $rows $value $edge] {
            dict set found ${column}_$key $figure
        }
    }
    set drains [ngspice::read_table ${output}_drain.txt {time dp dn dpref dnref vref} 10]
    foreach column {dp dn} index {1 2} {
        set values {}
        foreach row $drains {
            if {[lindex $row 0] >= $edge} {
                lappend values [lindex $row $index]
            }
        }
        dict set found ${column}_low [tcl::mathfunc::min {*}$values]
        dict set found ${column}_high [tcl::mathfunc::max {*}$values]
    }
    set peaks {0.0 0.0}
    foreach row [ngspice::read_table ${output}_current.txt {time ip in} 10] {
        if {[lindex $row 0] >= $edge} {
            lset peaks 0 [expr {max([lindex $peaks 0], abs([lindex $row 1]))}]
            lset peaks 1 [expr {max([lindex $peaks 1], abs([lindex $row 2]))}]
        }
    }
    foreach column {dpref dnref} index {3 4} side {p n} {
        set settle [dict get $found settle_$side]
        set from [expr {$edge + ($settle eq "unsettled" ? 80e-6 : $settle)}]
        set rows [lmap row $drains {list [lindex $row 0] [lindex $row $index] [lindex $row 5]}]
        lassign [reference $rows $from 1e-3] largest last end
        dict set found ${column}_after $largest
        dict set found ${column}_return [expr {$last - $edge}]
        dict set found ${column}_end $end
    }
    set devices [voltage::devices [list $deck {*}[replica::included [dict get $corner netlist]]]]
    set checked [voltage::check $devices [voltage::read_raw $output.raw instants]]
    dict set found violations [llength [dict get $checked violations]]
    foreach class $voltage::classes {
        if {[dict exists $checked $class]} {
            set entry [dict get $checked $class]
            dict set found worst_$class [list [dict get $entry margin] [dict get $entry path] \
                [dict get $entry quantity] [lindex $instants [dict get $entry point]]]
        }
    }
    dict set found peak_p [lindex $peaks 0]
    dict set found peak_n [lindex $peaks 1]
    return $found
}

# Loops, loop and transient figures of the point in FOLDER, written to its result.tcl
proc loops::point {folder} {
    variable linear
    variable longest
    variable shortest
    set transients 1
    set ratios {}
    set releases 0
    source [file join $folder point.tcl]
    set corner [dict create process $process temperature $temperature vdd $supply vddbb 3.3 \
        header [file join $folder header.spice] netlist [file join $folder netlist.spice] folder $folder]
    if {[llength $ratios]} {
        dict set corner ratio_p [lindex $ratios 0]
        dict set corner ratio_n [lindex $ratios 1]
    }
    set iref [replica::iref $corner]

    set output [replica::deck loops $corner $iref]
    set rows [ngspice::read_table $output [dict get $replica::columns loops] 1]
    set result [replica::loops_figures [lindex $rows 0] $iref]
    set voltages [dict create]
    foreach name [dict get $replica::columns loops] value [lindex $rows 0] {
        dict set voltages $name $value
    }

    dict for {side currents} [window_currents $folder] {
        dict set result window_${side}_pct [window_share $currents $iref]
    }

    set output [replica::deck loop $corner $iref]
    set slowest {}
    foreach loop {p n} {
        set rows [ngspice::read_table ${output}_$loop.txt [dict get $replica::columns loop] 10]
        try {
            lassign [replica::margin $rows] fc pm
        } trap {SETTLE CROSSOVER} {} {
            dict set result ${loop}_crossover_hz "no single crossing"
            dict set result ${loop}_margin_deg "no single crossing"
            continue
        }
        dict set result ${loop}_crossover_hz $fc
        dict set result ${loop}_margin_deg $pm
        set time [settle::linear_time $fc]
        if {$slowest eq "" || $time > $slowest} {
            set slowest $time
        }
    }
    if {$slowest eq ""} {
        set slowest $longest
    }
    dict set result linear_us [expr {1e6 * $slowest}]
    set channel [open [file join $folder result.tcl] w]
    puts $channel [list set result $result]
    close $channel

    # feed step at every point; release from the hold at 0.8 V only
    set finish [expr {min($longest, max($shortest, $linear * $slowest))}]
    set modes {}
    if {$transients} {
        lappend modes step
        if {$supply == 0.8 || $releases} {
            lappend modes release
        }
    }
    foreach mode $modes {
        set seed [lmap name {vbulkp vbulkn dp dn dpref dnref} {dict get $voltages $name}]
        set found [transient $corner $iref $mode $finish $seed]
        foreach side {p n} {
            set settle [dict get $found settle_$side]
            dict set result ${mode}_${side}_us [expr {$settle eq "unsettled" ? "unsettled" : 1e6 * $settle}]
            dict set result ${mode}_peak_${side}_na [expr {1e9 * [dict get $found peak_$side]}]
        }
        dict set result ${mode}_length_us [expr {1e6 * $finish}]
        foreach column {vbulkp vbulkn} {
            dict set result ${mode}_${column}_overshoot_mv [expr {1e3 * [dict get $found ${column}_overshoot]}]
            dict set result ${mode}_${column}_passes [dict get $found ${column}_passes]
        }
        foreach name {vbulkp_low vbulkp_high vbulkn_low vbulkn_high dp_low dp_high dn_low dn_high} {
            dict set result ${mode}_${name}_v [dict get $found $name]
        }
        dict set result ${mode}_violations [dict get $found violations]
        foreach class $voltage::classes {
            if {[dict exists $found worst_$class]} {
                dict set result ${mode}_worst_$class [dict get $found worst_$class]
            }
        }
        foreach name {dpref dnref} {
            dict set result ${mode}_${name}_after_mv [expr {1e3 * [dict get $found ${name}_after]}]
            dict set result ${mode}_${name}_return_us [expr {1e6 * [dict get $found ${name}_return]}]
            dict set result ${mode}_${name}_end_mv [expr {1e3 * [dict get $found ${name}_end]}]
        }
        set channel [open [file join $folder result.tcl] w]
        puts $channel [list set result $result]
        close $channel
    }
}

# =============================================================================
# Tables
# =============================================================================

proc loops::number {value format} {
    if {[string is double -strict $value]} {
        return [format $format $value]
    }
    return $value
}

# Markdown tables of RESULTS, a list of {point figures}, with the counts of
# points and rows met
proc loops::tables {results} {
    set lines {}
    lappend lines "| Point | Vout error (mV) | inv_1 (%) | inv_4 (%) | VDD (uA) | VDDBB (uA) | VSSBB (uA) | VBULKP (V) | VBULKN (V) | Junction (%) | P fc (Hz) | P pm | N fc (Hz) | N pm | Misses |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set rows [dict create]
    set met 0
    foreach entry $results {
        lassign $entry point figures
        if {[catch {misses $figures} missed]} {
            set missed [list $missed]
        }
        if {![llength $missed]} {
            incr met
        }
        lassign [split $point _] process temperature supply
        dict lappend rows "$process $temperature" [expr {[llength $missed] == 0}]
        set cells [list $point]
        foreach {name format} {inv1_vout_error_mv %.2f inv1_current_error_pct %.2f inv4_current_error_pct %.2f
                vdd_current_ua %.4f vddbb_current_ua %.4f vssbb_current_ua %.4f vbulkp_v %.3f vbulkn_v %.3f
                junction_share_pct %.3f p_crossover_hz %.4g p_margin_deg %.1f n_crossover_hz %.4g n_margin_deg %.1f} {
            lappend cells [number [dict get $figures $name] $format]
        }
        lappend cells [expr {[llength $missed] ? [join $missed {, }] : "none"}]
        lappend lines "| [join $cells { | }] |"
    }
    set whole 0
    dict for {row flags} $rows {
        if {[lsearch -exact $flags 0] < 0} {
            incr whole
        }
    }
    lappend lines "" "Points met: $met of [llength $results]. Whole rows met: $whole of [dict size $rows]."

    lappend lines "" "| Point | Step P (us) | Step N (us) | Linear (us) | Release P (us) | Release N (us) | Peak P (nA) | Peak N (nA) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach entry $results {
        lassign $entry point figures
        set cells [list $point]
        foreach name {step_p_us step_n_us linear_us release_p_us release_n_us release_peak_p_na release_peak_n_na} {
            lappend cells [expr {[dict exists $figures $name] ? [number [dict get $figures $name] %.4g] : ""}]
        }
        lappend lines "| [join $cells { | }] |"
    }

    # excursions, where the transients recorded them
    set header "| Point | Mode | Length (us) | Over P (mV) | Passes P | Over N (mV) | Passes N | VBULKP (V) | VBULKN (V) | DP (V) | DN (V) |"
    set excursions {}
    foreach entry $results {
        lassign $entry point figures
        foreach mode {release step} {
            if {![dict exists $figures ${mode}_length_us]} {
                continue
            }
            set cells [list $point $mode [number [dict get $figures ${mode}_length_us] %.4g]]
            foreach column {vbulkp vbulkn} {
                lappend cells [number [dict get $figures ${mode}_${column}_overshoot_mv] %.1f]
                lappend cells [dict get $figures ${mode}_${column}_passes]
            }
            foreach column {vbulkp vbulkn dp dn} {
                lappend cells [format "%.3f to %.3f" [dict get $figures ${mode}_${column}_low_v] [dict get $figures ${mode}_${column}_high_v]]
            }
            lappend excursions "| [join $cells { | }] |"
        }
    }
    if {[llength $excursions]} {
        lappend lines "" $header "|---|---|---|---|---|---|---|---|---|---|---|" {*}$excursions
    }

    # drain window at the operating point, reference drains after each release
    set windows {}
    foreach entry $results {
        lassign $entry point figures
        if {![dict exists $figures window_p_pct]} {
            continue
        }
        set cells [list $point [number [dict get $figures window_p_pct] %.2g] [number [dict get $figures window_n_pct] %.2g]]
        foreach name {dpref dnref} {
            foreach figure {after_mv end_mv return_us} format {%.1f %.1f %.4g} {
                set key release_${name}_$figure
                lappend cells [expr {[dict exists $figures $key] ? [number [dict get $figures $key] $format] : ""}]
            }
        }
        lappend windows "| [join $cells { | }] |"
    }
    if {[llength $windows]} {
        lappend lines "" "| Point | Window P (%) | Window N (%) | DPREF after (mV) | DPREF end (mV) | DPREF within 1 mV (us) | DNREF after (mV) | DNREF end (mV) | DNREF within 1 mV (us) |" \
            "|---|---|---|---|---|---|---|---|---|" {*}$windows
    }

    # device voltages over each transient
    set checks {}
    foreach entry $results {
        lassign $entry point figures
        foreach mode {release step} {
            if {![dict exists $figures ${mode}_violations]} {
                continue
            }
            set cells [list $point $mode [dict get $figures ${mode}_violations]]
            foreach class $voltage::classes {
                if {[dict exists $figures ${mode}_worst_$class]} {
                    lassign [dict get $figures ${mode}_worst_$class] margin path quantity instant
                    lappend cells [format "%.3f (%s %s, %.2f us)" $margin $path $quantity [expr {1e6 * $instant}]]
                } else {
                    lappend cells ""
                }
            }
            lappend checks "| [join $cells { | }] |"
        }
    }
    if {[llength $checks]} {
        lappend lines "" "| Point | Mode | Pairs over | Thin terminal margin (V) | Thin body margin (V) | Thick gate margin (V) | Thick drain margin (V) |" \
            "|---|---|---|---|---|---|---|" {*}$checks
    }
    join $lines \n
}

# =============================================================================
# Study
# =============================================================================

# Runs SCRIPT --point for each of POINTS, PARALLEL at a time, one tclsh a
# point and each ngspice at one thread, and returns {results missing}, the
# results as {point figures} from each point's result.tcl, also written to
# FOLDER/summary.txt
proc loops::batch {folder points script parallel} {
    set ::env(OMP_NUM_THREADS) 1
    set jobs [file join $folder jobs.txt]
    set channel [open $jobs w]
    puts $channel [join $points \n]
    close $channel
    catch {exec xargs -P $parallel -I POINT tclsh $script --point POINT < $jobs 2>@1} log
    if {[string trim $log] ne ""} {
        puts $log
    }

    set missing 0
    set results {}
    set summary [open [file join $folder summary.txt] w]
    foreach point $points {
        set path [file join $point result.tcl]
        if {![file isfile $path]} {
            puts stderr "no result for [file tail $point]"
            incr missing
            continue
        }
        source $path
        puts $summary [list [file tail $point] $result]
        lappend results [list [file tail $point] $result]
    }
    close $summary
    list $results $missing
}

proc loops::main {arguments} {
    variable processes
    variable grid
    variable supplies
    variable parallel
    if {[lindex $arguments 0] eq "--point"} {
        if {[catch {point [lindex $arguments 1]} message]} {
            puts stderr "[lindex $arguments 1]: $message"
            return 1
        }
        return 0
    }
    if {[lindex $arguments 0] eq "--voltage"} {
        if {[catch {voltage [file normalize [lindex $arguments 1]]} found]} {
            puts stderr $found
            return 1
        }
        lassign $found current combined
        puts [format "current: %.6g Hz %.2f degrees; combined: %.6g Hz %.2f degrees" {*}$current {*}$combined]
        return 0
    }
    if {[lindex $arguments 0] eq "--tolerance"} {
        foreach folder [lrange $arguments 1 end] {
            if {[catch {tolerance [file normalize $folder]} found]} {
                puts stderr $found
                return 1
            }
            lassign $found default tight
            puts [format "%s: y1 %.7f V at the default abstol, %.7f V at 1e-16, difference %.2f uV" \
                [file tail $folder] $default $tight [expr {1e6 * ($tight - $default)}]]
        }
        return 0
    }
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
    set transients 1
    set ratios {}
    set releases 0
    set length {}
    set index [lsearch -exact $arguments --releases]
    if {$index >= 0} {
        set length [lindex $arguments $index+1]
        set arguments [lreplace $arguments $index $index+1]
        if {![string is double -strict $length] || $length <= 0} {
            puts stderr "run.tcl: --releases takes the longest run in seconds, not \"$length\""
            return 2
        }
        set releases 1
    }
    set index [lsearch -exact $arguments --ratios]
    if {$index >= 0} {
        set ratios [lrange $arguments $index+1 $index+2]
        set arguments [lreplace $arguments $index $index+2]
        foreach ratio $ratios {
            programming::bits $ratio
        }
        if {[llength $ratios] != 2} {
            puts stderr "run.tcl: --ratios takes the P and N bias ratios"
            return 2
        }
    }
    if {[lindex $arguments end] eq "--no-transients"} {
        set transients 0
        set arguments [lrange $arguments 0 end-1]
    }
    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh run.tcl FOLDER ISLAND PREP NREP \[--ratios P N\] \[--releases LENGTH\] \[--no-transients\]"
        return 2
    }
    set folder [file normalize [lindex $arguments 0]]
    if {[catch {ngspice::includes [lrange $arguments 1 end]} message]} {
        puts stderr $message
        return 1
    }
    set islands [lmap path [lrange $arguments 1 end] {file normalize $path}]
    file mkdir $folder

    set points {}
    foreach process $processes {
        foreach temperature $grid {
            foreach supply $supplies {
                set point [file join $folder ${process}_${temperature}_$supply]
                file mkdir $point
                header [file join $point header.spice] $process $temperature $supply
                netlist [file join $point netlist.spice] $islands
                set channel [open [file join $point point.tcl] w]
                puts $channel [list set process $process]
                puts $channel [list set temperature $temperature]
                puts $channel [list set supply $supply]
                puts $channel [list set transients $transients]
                puts $channel [list set ratios $ratios]
                puts $channel [list set releases $releases]
                if {$releases} {
                    puts $channel [list set longest $length]
                }
                close $channel
                file delete [file join $point result.tcl]
                lappend points $point
            }
        }
    }

    lassign [batch $folder $points [info script] $parallel] results missing
    if {$missing} {
        return 1
    }
    set channel [open [file join $folder tables.md] w]
    puts $channel [tables $results]
    close $channel
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [loops::main $argv]
}
