# -----------------------------------------------------------------------------
# startup.tcl : startup bench of the generator, run by signoff
# -----------------------------------------------------------------------------

namespace eval startup {
    variable here [file dirname [file normalize [info script]]]

    # Run length by process and temperature, in seconds. Each run also
    # starts with the supplies ramped from 0 V over the rise time.
    variable lengths {
        tt {-20 200e-6 27 200e-6 110 200e-6}
        ss {-20 200e-6 27 200e-6 110 200e-6}
        ff {-20 200e-6 27 200e-6 110 200e-6}
    }
    # The largest step is a ten-thousandth of the run: at a two-thousandth,
    # the floating node between two off devices of a logic gate jumped to
    # -1.85 V in one step at ff 110 C 0.88 V, which the check then read.
    variable rise    1e-6
    variable samples 2000
    variable steps   10000

    # body range of the island's bulks, Portil Architecture, section 3
    variable forward_p 0.1
    variable reverse_p 1.95
    variable forward_n 0.3
    variable reverse_n 1.95

    variable columns {time vdd vbulkp vbulkn en iref ibp ibn
        ap_vcn ap_vcp ap_rg ap_g an_vcn an_vcp an_rg an_g}

    # amplifier bias nodes and their names in the operating point
    variable bias {
        ibp    xabbg.ibp
        ibn    xabbg.ibn
        ap_vcn xabbg.xl.xp.xa.vcn
        ap_vcp xabbg.xl.xp.xa.vcp
        ap_rg  xabbg.xl.xp.xa.rg
        ap_g   xabbg.xl.xp.xa.g
        an_vcn xabbg.xl.xn.xa.vcn
        an_vcp xabbg.xl.xn.xa.vcp
        an_rg  xabbg.xl.xn.xa.rg
        an_g   xabbg.xl.xn.xa.g
    }
}

source [file join $startup::here generator.tcl]
source [file join $startup::here settling.tcl]

# =============================================================================
# Inputs
# =============================================================================

# Run length in seconds for the process and temperature of CORNER
proc startup::length {corner} {
    variable lengths
    set process [dict get $corner process]
    set temperature [dict get $corner temperature]
    if {![dict exists $lengths $process]} {
        error "startup::length: no run length for process \"$process\""
    }
    foreach {row length} [dict get $lengths $process] {
        if {$row == $temperature} {
            return $length
        }
    }
    error "startup::length: no run length for $process at $temperature C"
}

# Final values of the bulks, IREF and each bias node, from the closed-loop
# operating point that the op bench wrote to FOLDER. IREF is the DN feed
# over 64 there, where DN sits at VREF as the P reference's drain does.
proc startup::finals {folder} {
    variable bias
    set rows [ngspice::read_table [file join $folder op] [join $generator::columns] 1]
    if {[llength $rows] != 1} {
        error "startup::finals: [file join $folder op] has [llength $rows] rows, expected 1"
    }
    foreach name $generator::columns value [lindex $rows 0] {
        set op($name) $value
    }
    set vectors [voltage::read_raw [file join $folder op.raw]]
    set finals [dict create vbulkp $op(vbulkp) vbulkn $op(vbulkn) iref [expr {$op(dnfeed) / 64.0}]]
    dict for {name node} $bias {
        if {![dict exists $vectors $node]} {
            error "startup::finals: the operating point has no node $node"
        }
        dict set finals $name [lindex [dict get $vectors $node] 0]
    }
    return $finals
}

# =============================================================================
# Figures
# =============================================================================

# Settle time in microseconds of ROWS against FINAL from t = 0, or the run
# LENGTH in microseconds with a note when the rows have not settled
proc startup::settle {name rows final length} {
    try {
        return [expr {1e6 * [settling::settle_time $rows $final 0]}]
    } trap {SETTLING STEP} {} {
        puts [format "note: %s stays at its final value %.6g from the start" $name $final]
        return 0.0
    } trap {SETTLING UNSETTLED} {message options} {
        puts [format "note: %s not settled by %.6g us, ends %.6g from its final value %.6g, band %.6g" \
            $name [expr {1e6 * $length}] [dict get $options -distance] $final [dict get $options -band]]
        return [expr {1e6 * $length}]
    }
}

# Figures of the startup table TABLE, a dict of column name to rows
# {time value}, against FINALS, for a run of LENGTH seconds
proc startup::figures {table finals length} {
    variable bias
    variable forward_p
    variable reverse_p
    variable forward_n
    variable reverse_n
    foreach name {vbulkp vbulkn iref} {
        if {![dict exists $finals $name]} {
            error "startup::figures: no final value of $name"
        }
    }
    foreach name {vdd vbulkp vbulkn en iref} {
        if {![dict exists $table $name]} {
            error "startup::figures: no waveform $name"
        }
        if {[llength [dict get $table $name]] != [llength [dict get $table vdd]]} {
            error "startup::figures: waveform $name has [llength [dict get $table $name]] rows, vdd has [llength [dict get $table vdd]]"
        }
    }
    if {!([dict get $finals iref] > 0)} {
        error "startup::figures: final IREF [dict get $finals iref] A is not positive"
    }
    set end [lindex [dict get $table vbulkp] end 0]
    if {abs($end - $length) > 1e-3 * $length} {
        error [format "startup::figures: the run ends at %.6g s, not at its length %.6g s" $end $length]
    }

    set figures [dict create]
    foreach name {vbulkp vbulkn} {
        dict set figures ${name}_settle_us [settle $name [dict get $table $name] [dict get $finals $name] $length]
    }
    dict set figures bulk_settle_us [settling::later [dict get $figures vbulkp_settle_us] [dict get $figures vbulkn_settle_us]]

    # IREF, enable and each bias node
    try {
        dict set figures iref_99_us [expr {1e6 * [settling::reach_time [dict get $table iref] [dict get $finals iref] 0.99]}]
    } trap {SETTLING UNREACHED} {} {
        puts [format "note: IREF never reaches 99%% of %.6g A within %.6g us" [dict get $finals iref] [expr {1e6 * $length}]]
        dict set figures iref_99_us [expr {1e6 * $length}]
    }
    lassign [settling::extremes [dict get $table iref] 0] low high
    dict set figures iref_peak_ratio [expr {$high / [dict get $finals iref]}]
    set enable {}
    foreach row [dict get $table en] vdd [dict get $table vdd] {
        if {[lindex $row 1] > 0.5 * [lindex $vdd 1]} {
            if {$enable eq ""} {
                set enable [lindex $row 0]
            }
        } else {
            set enable {}
        }
    }
    dict set figures enable_us [expr {$enable eq "" ? 1e6 * $length : 1e6 * $enable}]
    if {$enable eq ""} {
        puts [format "note: the enable is not high at the end of the run, %.6g us" [expr {1e6 * $length}]]
    }

    # approach of each bulk: from the enable to 90% of its way to the final
    # value; the rest of its settle time is the linear tail
    foreach name {vbulkp vbulkn} {
        set rows {}
        if {$enable ne ""} {
            foreach row [dict get $table $name] {
                if {[lindex $row 0] >= $enable} {
                    lappend rows $row
                }
            }
        }
        if {[llength $rows] < 2} {
            dict set figures ${name}_approach_us [expr {1e6 * $length}]
            continue
        }
        try {
            set reached [settling::reach_time $rows [dict get $finals $name] 0.9]
            dict set figures ${name}_approach_us [expr {1e6 * ($reached - $enable)}]
        } trap {SETTLING UNREACHED} {} {
            dict set figures ${name}_approach_us [expr {1e6 * $length}]
        } trap {SETTLING STEP} {} {
            dict set figures ${name}_approach_us 0.0
        }
    }

    dict for {name node} $bias {
        if {[dict exists $table $name] && [dict exists $finals $name]} {
            dict set figures ${name}_settle_us [settle $name [dict get $table $name] [dict get $finals $name] $length]
        }
    }

    # bulks against each other and against the body range
    set gap {}
    set forward {}
    set reverse {}
    foreach p [dict get $table vbulkp] n [dict get $table vbulkn] vdd [dict get $table vdd] {
        set supply [lindex $vdd 1]
        set vp [lindex $p 1]
        set vn [lindex $n 1]
        set values [list [expr {$vp - $vn}] \
            [expr {min($vp - ($supply - $forward_p), $forward_n - $vn)}] \
            [expr {min($supply + $reverse_p - $vp, $vn + $reverse_n)}]]
        if {$gap eq ""} {
            lassign $values gap forward reverse
        } else {
            set gap [expr {min($gap, [lindex $values 0])}]
            set forward [expr {min($forward, [lindex $values 1])}]
            set reverse [expr {min($reverse, [lindex $values 2])}]
        }
    }
    lassign [settling::extremes [dict get $table vbulkp] 0] plow phigh
    lassign [settling::extremes [dict get $table vbulkn] 0] nlow nhigh
    dict set figures vbulkp_low_v $plow
    dict set figures vbulkp_high_v $phigh
    dict set figures vbulkn_low_v $nlow
    dict set figures vbulkn_high_v $nhigh
    dict set figures bulk_gap_min_v $gap
    dict set figures forward_margin_v $forward
    dict set figures reverse_margin_v $reverse
    return $figures
}

# =============================================================================
# Bench
# =============================================================================

# Runs the power-up transient at CORNER and returns the table of its
# waveforms as a dict of column name to rows {time value}, and the
# device-voltage check of every point of it. With REMOVAL, IIN falls to
# nothing at that time.
proc startup::run {corner line length {removal {}}} {
    variable here
    variable rise
    variable samples
    variable steps
    variable columns
    set folder [dict get $corner folder]
    set output [file join $folder startup.txt]
    set deck [file join $folder startup.sp]
    set raw [file join $folder startup.raw]
    set values [list @HEADER@ [dict get $corner header] @NETLIST@ [dict get $corner netlist] \
        @IIN@ [format %.6e [dict get $line iin]] @VSSBB@ $generator::vssbb @RISE@ [format %.4e $rise] \
        @OUTPUT@ $output @RAW@ $raw \
        @STEP@ [format %.4e [expr {$length / $samples}]] @FINISH@ [format %.6e $length] \
        @MAXSTEP@ [format %.4e [expr {$length / $steps}]] \
        @REMOVAL@ [expr {$removal eq "" ? "" : [format " %.6e {iin} %.6e 0" $removal [expr {$removal + $rise}]]}] \
        {*}[generator::code $line] {*}[replica::selection $corner]]

    # The P reference units, whose drain the DAC's output and its servo hold
    # at VREF, and the nets that the voltage check reads, found in the deck
    # as filled. IREF is read on the reference rather than on a feed,
    # because a feed's drain is the loop's and moves once the hold lets go. Only those nets are saved, which keeps the raw file
    # to a tenth of a full save.
    ngspice::fill [file join $here startup.sp] $deck [list {*}$values @REFERENCE@ 0 @SAVE@ ""]
    set files [list $deck {*}[replica::included [dict get $corner netlist]]]
    set devices [voltage::devices $files]
    set feed [generator::feed $devices xabbg.xc xabbg.iout]
    set nets {}
    foreach device $devices {
        foreach net [lrange $device 2 end] {
            if {$net ni $voltage::ground} {
                dict set nets $net 1
            }
        }
    }
    set saved [lmap net [dict keys $nets] {format v(%s) $net}]
    ngspice::fill [file join $here startup.sp] $deck [list {*}$values @REFERENCE@ $feed \
        @SAVE@ [join [list {*}$saved {*}[string map {+ " "} $feed]]]]
    ngspice::batch [list $deck] 1

    set rows [ngspice::read_table $output [join $columns] 10]
    set table [dict create]
    foreach name [lrange $columns 1 end] index [lrange [lsearch -all $columns *] 1 end] {
        dict set table $name [lmap row $rows {list [lindex $row 0] [lindex $row $index]}]
    }
    list $table [voltage::check $devices [voltage::read_raw $raw]]
}

# Figures of the voltage check's result FOUND: the count of violations and
# the least margin of each class of device
proc startup::voltages {found} {
    set figures [dict create device_voltage_violations [llength [dict get $found violations]]]
    foreach class $voltage::classes {
        if {[dict exists $found $class]} {
            dict set figures ${class}_margin_v [dict get $found $class margin]
        }
    }
    foreach violation [lrange [dict get $found violations] 0 9] {
        lassign $violation path model quantity value limit point
        puts [format "note: over its limits: %s %s %s %.6g against %s at point %d" $path $model $quantity $value $limit $point]
    }
    return $figures
}

proc startup::main {} {
    try {
        set corner [replica::corner [array get ::env]]
        set line [replica::line $corner]
        set length [length $corner]
        generator::deck $corner $line
        set finals [finals [dict get $corner folder]]
        lassign [run $corner $line $length] table found
        replica::print [dict merge [figures $table $finals $length] [voltages $found]]
    } on error message {
        puts stderr "startup bench: $message"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [startup::main]
}
