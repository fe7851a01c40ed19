# -----------------------------------------------------------------------------
# loopgain.tcl : crossover and phase margin of a loop gain
# -----------------------------------------------------------------------------

namespace eval settle {
    variable pi [expr {acos(-1.0)}]
}

# =============================================================================
# Complex values
# =============================================================================

proc settle::multiply {left right} {
    lassign $left a b
    lassign $right c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}

proc settle::divide {left right} {
    lassign $left a b
    lassign $right c d
    set denominator [expr {$c * $c + $d * $d}]
    if {$denominator == 0} {
        error "settle::divide: division by zero"
    }
    list [expr {($a * $c + $b * $d) / $denominator}] [expr {($b * $c - $a * $d) / $denominator}]
}

proc settle::magnitude {value} {
    lassign $value re im
    expr {hypot($re, $im)}
}

# Unwrapped phases of VALUES in degrees, the first one taken into
# (LOW, LOW + 360]
proc settle::unwrapped {values low} {
    variable pi
    set phases {}
    set previous {}
    foreach value $values {
        lassign $value re im
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous eq ""} {
            while {$phase <= $low} {
                set phase [expr {$phase + 360.0}]
            }
            while {$phase > $low + 360.0} {
                set phase [expr {$phase - 360.0}]
            }
        } else {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

# Frequency at FRACTION of the way from LOW to HIGH in log frequency
proc settle::between {low high fraction} {
    expr {$low * pow(double($high) / $low, $fraction)}
}

proc settle::positive {caller name value} {
    if {![string is double -strict $value] || !($value > 0)} {
        error "settle::$caller: $name must be a positive number, not \"$value\""
    }
}

# =============================================================================
# Crossover
# =============================================================================

# Crossover frequency and phase margin of LOOP as a dict of fc and pm.
# Errors on the crossing carry the code {SETTLE CROSSOVER}.
proc settle::crossover {loop} {
    if {[llength $loop] < 2} {
        error "settle::crossover: needs at least 2 points, got [llength $loop]"
    }
    set frequencies {}
    set magnitudes {}
    set values {}
    foreach row $loop {
        lassign $row frequency re im
        set magnitude [magnitude [list $re $im]]
        if {!($magnitude > 0)} {
            throw {SETTLE CROSSOVER} "settle::crossover: |T| is zero at $frequency Hz"
        }
        lappend frequencies $frequency
        lappend magnitudes $magnitude
        lappend values [list $re $im]
    }

    # crossings both ways
    set count 0
    set index {}
    for {set point 1} {$point < [llength $loop]} {incr point} {
        set left [expr {[lindex $magnitudes $point-1] > 1.0}]
        set right [expr {[lindex $magnitudes $point] > 1.0}]
        if {$left != $right} {
            incr count
            set index $point
        }
    }
    if {$count == 0} {
        throw {SETTLE CROSSOVER} [format "settle::crossover: |T| never crosses 0 dB from %g to %g Hz" \
            [lindex $frequencies 0] [lindex $frequencies end]]
    }
    if {$count > 1} {
        throw {SETTLE CROSSOVER} "settle::crossover: |T| crosses 0 dB $count times"
    }
    if {!([lindex $magnitudes 0] > 1.0)} {
        throw {SETTLE CROSSOVER} [format "settle::crossover: |T| crosses 0 dB going up near %g Hz" \
            [lindex $frequencies $index]]
    }

    set left [lindex $magnitudes $index-1]
    set right [lindex $magnitudes $index]
    set fraction [expr {log($left) / log($left / $right)}]
    set fc [between [lindex $frequencies $index-1] [lindex $frequencies $index] $fraction]
    set phases [unwrapped $values -180.0]
    set low [lindex $phases $index-1]
    set phase [expr {$low + $fraction * ([lindex $phases $index] - $low)}]
    dict create fc $fc pm [expr {180.0 + $phase}]
}

# Five time constants of a single pole at crossover FC
proc settle::linear_time {fc} {
    variable pi
    positive linear_time crossover $fc
    expr {5.0 / (2.0 * $pi * $fc)}
}
