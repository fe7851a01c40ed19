# -----------------------------------------------------------------------------
# settle.tcl : loop figures from the settle study runs
# -----------------------------------------------------------------------------

namespace eval settle {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable columns {
        ac        {frequency transfer transfer admittance admittance}
        transient {time vbulkp vbulkn}
        final     {vbulkp vbulkn}
    }
    variable least_rows 10
    variable units      64
}

source [file join $settle::root benches ngspice.tcl]
source [file join $settle::root benches loopgain.tcl]
source [file join $settle::root benches settling.tcl]

# =============================================================================
# Reading
# =============================================================================

# Checks that the first column of ROWS read from PATH rises at every line.
proc settle::rising {caller path rows name} {
    set number 1
    set previous {}
    foreach row $rows {
        incr number
        set value [lindex $row 0]
        if {$previous ne "" && $value <= $previous} {
            error "settle::$caller: $path line $number $name $value does not rise above $previous"
        }
        set previous $value
    }
}

# Rows {f hre him yre yim} of an AC run
proc settle::read_ac {path} {
    variable columns
    variable least_rows
    set rows [ngspice::read_table $path [dict get $columns ac] $least_rows]
    set number 1
    foreach row $rows {
        incr number
        if {!([lindex $row 0] > 0)} {
            error "settle::read_ac: $path line $number frequency [lindex $row 0] is not positive"
        }
    }
    rising read_ac $path $rows frequency
    return $rows
}

# Rows {time vbulkp vbulkn} of a transient run
proc settle::read_transient {path} {
    variable columns
    variable least_rows
    set rows [ngspice::read_table $path [dict get $columns transient] $least_rows]
    rising read_transient $path $rows time
    return $rows
}

# Closed-loop operating point as a dict of vbulkp and vbulkn
proc settle::read_final {path} {
    variable columns
    set rows [ngspice::read_table $path [dict get $columns final] 1]
    if {[llength $rows] != 1} {
        error "settle::read_final: $path has [llength $rows] data rows, expected 1"
    }
    lassign [lindex $rows 0] vbulkp vbulkn
    dict create vbulkp $vbulkp vbulkn $vbulkn
}

# =============================================================================
# Transfer
# =============================================================================

# A positive H at the lowest frequency would close the loop as positive
# feedback and still read as a wide phase margin, so it is refused.
proc settle::negative_transfer {caller data} {
    if {[llength $data] < 2} {
        error "settle::$caller: needs at least 2 points, got [llength $data]"
    }
    lassign [lindex $data 0] frequency re
    if {!($re < 0)} {
        error "settle::$caller: H at $frequency Hz has real part $re, expected negative"
    }
}

# Low-frequency gain, the -3 dB point (edge), the frequency where the phase
# falls through 45 degrees (reading), and the pole and zero solved from
# both, as a dict. Zero and reading are empty when the phase never falls
# through 45 degrees, and the pole is then the edge.
proc settle::transfer {data} {
    negative_transfer transfer $data
    set frequencies {}
    set magnitudes {}
    set values {}
    foreach row $data {
        lassign $row frequency re im
        set magnitude [magnitude [list $re $im]]
        if {!($magnitude > 0)} {
            error "settle::transfer: |H| is zero at $frequency Hz"
        }
        lappend frequencies $frequency
        lappend magnitudes $magnitude
        lappend values [list $re $im]
    }

    # pole
    set gain0 [lindex $magnitudes 0]
    set target [expr {$gain0 / sqrt(2.0)}]
    set pole {}
    for {set index 1} {$index < [llength $data]} {incr index} {
        set right [lindex $magnitudes $index]
        if {$right <= $target} {
            set left [lindex $magnitudes $index-1]
            set fraction [expr {log($left / $target) / log($left / $right)}]
            set pole [between [lindex $frequencies $index-1] [lindex $frequencies $index] $fraction]
            break
        }
    }
    if {$pole eq ""} {
        error [format "settle::transfer: |H| never falls to gain0/sqrt(2) = %g V/V" $target]
    }

    # zero
    set phases [unwrapped $values 0.0]
    set zero {}
    for {set index 1} {$index < [llength $data]} {incr index} {
        set left [lindex $phases $index-1]
        set right [lindex $phases $index]
        if {$left > 45.0 && $right <= 45.0} {
            set fraction [expr {($left - 45.0) / ($left - $right)}]
            set zero [between [lindex $frequencies $index-1] [lindex $frequencies $index] $fraction]
            break
        }
    }

    # The -3 dB and 45 degree readings each carry some of the other root,
    # so both are solved again taking H as one pole and one right-half-plane
    # zero. The readings are kept for comparison with earlier runs.
    set reading $zero
    set edge $pole
    if {$zero ne ""} {
        if {!($reading > $edge)} {
            error [format "settle::transfer: phase falls through 45 degrees at %g Hz, not above the -3 dB point at %g Hz" $reading $edge]
        }
        for {set step 0} {$step < 200} {incr step} {
            set zero [expr {$reading * ($reading - $pole) / ($reading + $pole)}]
            set next [expr {$edge / sqrt(1.0 + 2.0 * ($edge / $zero) ** 2)}]
            if {abs($next - $pole) <= 1e-9 * $pole} {
                break
            }
            set pole $next
        }
        if {$step == 200 || !($zero > $pole)} {
            error [format "settle::transfer: no pole and zero fit the readings %g and %g Hz" $edge $reading]
        }

        # A further left-half-plane pole also turns the phase through 45
        # degrees but pulls the gain down, so a zero whose gain does not
        # match the run within 20% at the reading is not taken.
        set index [lsearch -real -sorted -increasing -bisect $frequencies $reading]
        set frequency [lindex $frequencies $index]
        set expected [expr {$gain0 * sqrt(1.0 + ($frequency / $zero) ** 2) / sqrt(1.0 + ($frequency / $pole) ** 2)}]
        if {abs([lindex $magnitudes $index] / $expected - 1.0) > 0.2} {
            set zero {}
            set pole $edge
        }
    }
    dict create gain0 $gain0 pole $pole zero $zero edge $edge reading $reading
}

# =============================================================================
# Loop gain
# =============================================================================

# Loop gain {f tre tim} broken at the input of a transconductor GM into
# the bulk, compensated by CAPACITANCE in series with RESISTANCE to ground
proc settle::loop {data gm resistance capacitance} {
    variable pi
    positive loop transconductance $gm
    positive loop capacitance $capacitance
    if {![string is double -strict $resistance] || $resistance < 0} {
        error "settle::loop: resistance must be zero or positive, not \"$resistance\""
    }
    negative_transfer loop $data

    set found {}
    foreach row $data {
        lassign $row frequency hre him yre yim
        set reactance [expr {-1.0 / (2.0 * $pi * $frequency * $capacitance)}]
        lassign [divide {1.0 0.0} [list $resistance $reactance]] cre cim
        set load [list [expr {$yre + $cre}] [expr {$yim + $cim}]]
        if {[magnitude $load] == 0} {
            error "settle::loop: bulk admittance is zero at $frequency Hz"
        }
        set gain [divide [multiply [list [expr {-$gm}] 0.0] [list $hre $him]] $load]
        lappend found [list $frequency {*}$gain]
    }
    return $found
}

# =============================================================================
# Choice of transconductance and resistance
# =============================================================================

# Whether candidate LEFT ranks ahead of RIGHT, each {time g r}. Equal times
# go to the smaller g, then the smaller r.
proc settle::ahead {left right} {
    lassign $left time g r
    lassign $right other_time other_g other_r
    expr {$time < $other_time
        || ($time == $other_time && ($g < $other_g || ($g == $other_g && $r < $other_r)))}
}

# Pair of normalised g and r whose slowest dataset settles soonest, with
# every dataset crossing once at a margin of at least MARGIN degrees
proc settle::choose {datasets gms resistances capacitance margin} {
    variable units
    positive choose capacitance $capacitance
    if {![string is double -strict $margin]} {
        error "settle::choose: margin must be a number, not \"$margin\""
    }
    if {![llength $datasets]} {
        error "settle::choose: no datasets"
    }
    if {![llength $gms] || ![llength $resistances]} {
        error "settle::choose: needs at least one g and one r"
    }
    foreach g $gms {
        positive choose g $g
    }
    foreach r $resistances {
        if {![string is double -strict $r] || $r < 0} {
            error "settle::choose: r must be zero or positive, not \"$r\""
        }
    }
    set names {}
    foreach dataset $datasets {
        if {[llength $dataset] != 3} {
            error "settle::choose: dataset is not {name data iref}"
        }
        lassign $dataset name data iref
        if {$name in $names} {
            error "settle::choose: dataset \"$name\" given twice"
        }
        lappend names $name
        positive choose "iref of $name" $iref
    }

    set best {}
    foreach g $gms {
        foreach r $resistances {
            set figures [dict create]
            set qualifies 1
            set worst {}
            set longest {}
            foreach dataset $datasets {
                lassign $dataset name data iref
                set loop [loop $data [expr {$g * $units * $iref}] [expr {$r / ($units * $iref)}] $capacitance]
                try {
                    set found [crossover $loop]
                } trap {SETTLE CROSSOVER} {} {
                    set qualifies 0
                    break
                }
                set fc [dict get $found fc]
                set pm [dict get $found pm]
                if {$pm < $margin} {
                    set qualifies 0
                    break
                }
                set time [linear_time $fc]
                if {$longest eq "" || $time > $longest} {
                    set worst $name
                    set longest $time
                }
                dict set figures $name [list $fc $pm $time]
            }
            if {!$qualifies} {
                continue
            }
            if {$best eq "" || [ahead [list $longest $g $r] [lrange $best 0 2]]} {
                set best [list $longest $g $r $worst $figures]
            }
        }
    }
    if {$best eq ""} {
        error "settle::choose: no pair of g and r crosses once with a margin of at least $margin degrees on every dataset"
    }
    lassign $best time g r worst figures
    dict create g $g r $r worst $worst time $time figures $figures
}

# =============================================================================
# Step response
# =============================================================================

# Settle time of COLUMN after START within 1% of its largest distance
# from FINAL, by settling::settle_time
proc settle::step_time {path column final start} {
    variable columns
    set index [lsearch -exact [dict get $columns transient] $column]
    if {$column eq "time" || $index < 0} {
        error "settle::step_time: column must be vbulkp or vbulkn, not \"$column\""
    }
    if {![string is double -strict $final] || ![string is double -strict $start]} {
        error "settle::step_time: final \"$final\" and start \"$start\" must be numbers"
    }

    set rows [lmap row [read_transient $path] {list [lindex $row 0] [lindex $row $index]}]
    try {
        settling::settle_time $rows $final $start
    } trap {SETTLING START} {} {
        error "settle::step_time: $path has no samples at or after $start s"
    } trap {SETTLING STEP} {} {
        error "settle::step_time: $path $column shows no step after $start s"
    } trap {SETTLING UNSETTLED} {message options} {
        error [format "settle::step_time: %s %s not settled, ends %g V from the final value, band %g V" \
            $path $column [dict get $options -distance] [dict get $options -band]]
    }
}

# =============================================================================
# Command line
# =============================================================================

proc settle::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh settle.tcl AC_FILE"
        return 2
    }
    if {[catch {transfer [read_ac [lindex $arguments 0]]} figures]} {
        puts stderr $figures
        return 1
    }
    set zero [dict get $figures zero]
    puts [format "gain0 = %.6g" [dict get $figures gain0]]
    puts [format "pole = %.6g" [dict get $figures pole]]
    puts "zero = [expr {$zero eq "" ? "none" : [format %.6g $zero]}]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [settle::main $argv]
}
