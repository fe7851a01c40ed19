# -----------------------------------------------------------------------------
# settling.tcl : settle, reach and excursion figures of transients
# -----------------------------------------------------------------------------

namespace eval settling {
    variable here [file dirname [file normalize [info script]]]
    variable band 0.01
}

source [file join $settling::here ngspice.tcl]

# =============================================================================
# Rows
# =============================================================================

proc settling::number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Checks that ROWS are at least two {time value} pairs with rising times
proc settling::check {caller rows} {
    if {[llength $rows] < 2} {
        throw {SETTLING ROWS} "settling::$caller: needs at least 2 rows, got [llength $rows]"
    }
    set previous {}
    foreach row $rows {
        if {[llength $row] != 2 || ![number [lindex $row 0]] || ![number [lindex $row 1]]} {
            throw {SETTLING ROWS} "settling::$caller: row \"$row\" is not two numbers"
        }
        set time [lindex $row 0]
        if {$previous ne "" && !($time > $previous)} {
            throw {SETTLING ROWS} "settling::$caller: time $time does not rise above $previous"
        }
        set previous $time
    }
}

proc settling::arguments {caller names values} {
    foreach name $names value $values {
        if {![number $value]} {
            error "settling::$caller: $name \"$value\" is not a number"
        }
    }
}

# Rows {time value} of COLUMN from a wrdata table whose header is exactly
# COLUMNS, time first
proc settling::waveform {path columns column} {
    if {[lindex $columns 0] ne "time"} {
        error "settling::waveform: the first column must be time, not \"[lindex $columns 0]\""
    }
    set index [lsearch -exact $columns $column]
    if {$index < 1} {
        error "settling::waveform: no waveform \"$column\" in \"$columns\""
    }
    set rows [lmap row [ngspice::read_table $path $columns 2] {
        list [lindex $row 0] [lindex $row $index]
    }]
    check waveform $rows
    return $rows
}

# =============================================================================
# Settle time
# =============================================================================

# Time from START after which the value of ROWS stays within 1% of its
# largest distance from FINAL. The crossing into the band is interpolated
# on the signed distance, so a response that swings through FINAL between
# two samples is read where it passes the band edge.
proc settling::settle_time {rows final start} {
    variable band
    arguments settle_time {final start} [list $final $start]
    check settle_time $rows

    set samples {}
    set largest 0.0
    foreach row $rows {
        lassign $row time value
        if {$time >= $start} {
            set distance [expr {$value - $final}]
            lappend samples [list $time $distance]
            set largest [expr {max($largest, abs($distance))}]
        }
    }
    if {![llength $samples]} {
        throw {SETTLING START} "settling::settle_time: no samples at or after $start s"
    }
    if {$largest == 0} {
        throw {SETTLING STEP} "settling::settle_time: no step to judge, the value stays at $final from $start s"
    }

    # The distance and the band also go out as the options -distance and
    # -band, so that a caller can word the failure in its own terms.
    set limit [expr {$band * $largest}]
    set distance [lindex $samples end 1]
    if {abs($distance) > $limit} {
        return -code error -errorcode {SETTLING UNSETTLED} -distance $distance -band $limit \
            [format "settling::settle_time: not settled, ends %g from the final value %g, band %g" \
            $distance $final $limit]
    }

    # last sample outside the band
    set point [expr {[llength $samples] - 2}]
    while {abs([lindex $samples $point 1]) <= $limit} {
        incr point -1
    }
    lassign [lindex $samples $point] left_time left
    lassign [lindex $samples $point+1] right_time right
    set edge [expr {$left > 0 ? $limit : -$limit}]
    set fraction [expr {($left - $edge) / ($left - $right)}]
    expr {$left_time + $fraction * ($right_time - $left_time) - $start}
}

# The later of two settle times
proc settling::later {first second} {
    arguments later {first second} [list $first $second]
    expr {$second > $first ? $second : $first}
}

# =============================================================================
# Reach time
# =============================================================================

# First time at which ROWS reach FRACTION of the way from their first value
# to FINAL, interpolated. From a start at zero this is FRACTION of FINAL.
proc settling::reach_time {rows final fraction} {
    arguments reach_time {final fraction} [list $final $fraction]
    if {!($fraction > 0 && $fraction <= 1)} {
        error "settling::reach_time: fraction $fraction is not above 0 and at most 1"
    }
    check reach_time $rows

    set first [lindex $rows 0 1]
    if {$first == $final} {
        throw {SETTLING STEP} "settling::reach_time: no travel, the value starts at its final value $final"
    }
    set target [expr {$first + $fraction * ($final - $first)}]
    set direction [expr {$final > $first ? 1.0 : -1.0}]
    set previous {}
    foreach row $rows {
        lassign $row time value
        if {$direction * ($value - $target) >= 0} {
            lassign $previous left_time left
            return [expr {$left_time + ($target - $left) / ($value - $left) * ($time - $left_time)}]
        }
        set previous $row
    }
    throw {SETTLING UNREACHED} [format "settling::reach_time: never reaches %g, ends at %g" \
        $target [lindex $rows end 1]]
}

# =============================================================================
# Excursion
# =============================================================================

# {low high} of the values of ROWS at or after START
proc settling::extremes {rows start} {
    arguments extremes start [list $start]
    check extremes $rows
    set values {}
    foreach row $rows {
        lassign $row time value
        if {$time >= $start} {
            lappend values $value
        }
    }
    if {![llength $values]} {
        throw {SETTLING START} "settling::extremes: no samples at or after $start s"
    }
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# Overshoot past FINAL in the direction of travel, the count of passes
# across FINAL by more than 1% of the travel, and the extremes, of ROWS
# {time value} from EDGE on
proc settling::excursion {rows final edge} {
    if {![string is double -strict $final] || ![string is double -strict $edge]} {
        error "settling::excursion: final \"$final\" and edge \"$edge\" must be numbers"
    }
    set values {}
    foreach row $rows {
        lassign $row time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "settling::excursion: row \"$row\" is not two numbers"
        }
        if {$time >= $edge} {
            lappend values $value
        }
    }
    if {![llength $values]} {
        error "settling::excursion: no samples at or after $edge s"
    }
    set start [lindex $values 0]
    set travel [expr {abs($final - $start)}]
    if {$travel == 0} {
        error "settling::excursion: no travel, the run starts at its final value $final"
    }
    set direction [expr {$final > $start ? 1.0 : -1.0}]
    set band [expr {0.01 * $travel}]
    set overshoot 0.0
    set passes 0
    set side -1
    foreach value $values {
        set beyond [expr {$direction * ($value - $final)}]
        set overshoot [expr {max($overshoot, $beyond)}]
        if {$beyond > $band && $side < 0} {
            set side 1
            incr passes
        } elseif {$beyond < -$band && $side > 0} {
            set side -1
            incr passes
        }
    }
    dict create overshoot $overshoot passes $passes travel $travel \
        low [tcl::mathfunc::min {*}$values] high [tcl::mathfunc::max {*}$values]
}
