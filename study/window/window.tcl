# -----------------------------------------------------------------------------
# window.tcl : IREF window of the island from body sweeps
# -----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches ngspice.tcl]

namespace eval window {
    variable corners      {tt ss ff}
    variable temperatures {-20 27 110}
    variable supplies     {0.72 0.8 0.88}

    # body range, architecture section 3
    variable nbody_low     -1.95
    variable nbody_high     0.3
    variable pbody_forward  0.1
    variable pbody_reverse  1.95

    variable margin    1.25
    variable iref      100e-12
    variable tolerance 1e-4

    variable columns {
        n    {vbulkn drain bulk}
        p    {vbulkp drain bulk}
        bias {vbulkn vbulkp ndrain pdrain supply1 channel1 junction1 supply4 output4}
    }
}

# =============================================================================
# Grid and limits
# =============================================================================

proc window::points {} {
    variable corners
    variable temperatures
    variable supplies
    set found {}
    foreach corner $corners {
        foreach temperature $temperatures {
            foreach supply $supplies {
                lappend found ${corner}_${temperature}_$supply
            }
        }
    }
    return $found
}

# Splits a point name into corner, temperature and supply.
proc window::split_point {point} {
    set fields [split $point _]
    if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 1]]
            || ![string is double -strict [lindex $fields 2]]} {
        error "window::split_point: \"$point\" is not CORNER_TEMPERATURE_SUPPLY"
    }
    return $fields
}

# Body range of SIDE (n or p) at SUPPLY as {start end}, start below end
proc window::body_range {side supply} {
    variable nbody_low
    variable nbody_high
    variable pbody_forward
    variable pbody_reverse
    switch -- $side {
        n {return [list $nbody_low $nbody_high]}
        p {return [list [expr {$supply - $pbody_forward}] [expr {$supply + $pbody_reverse}]]}
        default {error "window::body_range: side must be n or p, not \"$side\""}
    }
}

# 1-2-5 per decade from 1 fA to 100 nA
proc window::candidates {} {
    set found {}
    foreach exponent {-15 -14 -13 -12 -11 -10 -9 -8} {
        foreach mantissa {1 2 5} {
            if {$exponent == -8 && $mantissa > 1} {
                break
            }
            lappend found [expr {double("${mantissa}e$exponent")}]
        }
    }
    return $found
}

# =============================================================================
# Reading
# =============================================================================

# Reads the SIDE sweep at SUPPLY and returns {body drain} rows within the
# body range. The sweep must rise in body voltage, hold a sample at each end
# of the range and carry a positive drain current throughout it.
proc window::read_sweep {path side supply} {
    variable columns
    variable tolerance
    set rows [ngspice::read_table $path [dict get $columns $side] 1]
    lassign [body_range $side $supply] start end

    set previous {}
    foreach row $rows {
        set body [lindex $row 0]
        if {$previous ne "" && $body <= $previous} {
            error "window::read_sweep: $path body voltage does not rise at $body V"
        }
        set previous $body
    }

    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$first > $start + $tolerance || $last < $end - $tolerance} {
        error [format "window::read_sweep: %s spans %g to %g V, not the body range %g to %g V" $path $first $last $start $end]
    }

    set inside {}
    foreach row $rows {
        lassign $row body drain
        if {$body < $start - $tolerance || $body > $end + $tolerance} {
            continue
        }
        if {!($drain > 0)} {
            error [format "window::read_sweep: %s drain current %g A at %g V is not positive" $path $drain $body]
        }
        lappend inside [list $body $drain]
    }
    if {abs([lindex $inside 0 0] - $start) > $tolerance || abs([lindex $inside end 0] - $end) > $tolerance} {
        error [format "window::read_sweep: %s has no sample at an end of the body range %g to %g V" $path $start $end]
    }
    return $inside
}

# =============================================================================
# Figures
# =============================================================================

# Current at the reverse end (low), at the forward end (high), and whether
# the current moves one way between them
proc window::ends {rows side} {
    set currents [lmap row $rows {lindex $row 1}]
    if {$side eq "p"} {
        set currents [lreverse $currents]
    } elseif {$side ne "n"} {
        error "window::ends: side must be n or p, not \"$side\""
    }
    set monotone 1
    foreach left [lrange $currents 0 end-1] right [lrange $currents 1 end] {
        if {$right < $left} {
            set monotone 0
        }
    }
    return [list [lindex $currents 0] [lindex $currents end] $monotone]
}

# Body voltage at which the drain current equals CURRENT, interpolated in
# log current. The search starts at the forward end and takes the first
# crossing, which lies on the branch where reverse bias lowers the current. Returns
# {ok voltage}, or {below {}} or {above {}} when no sample pair brackets it.
proc window::crossing {rows side current} {
    if {!($current > 0)} {
        error "window::crossing: current must be positive, not \"$current\""
    }
    if {$side eq "n"} {
        set rows [lreverse $rows]
    } elseif {$side ne "p"} {
        error "window::crossing: side must be n or p, not \"$side\""
    }

    foreach left [lrange $rows 0 end-1] right [lrange $rows 1 end] {
        lassign $left body_left drain_left
        lassign $right body_right drain_right
        if {$drain_left >= $current && $drain_right <= $current} {
            if {$drain_left == $drain_right} {
                return [list ok $body_left]
            }
            set fraction [expr {log($drain_left / $current) / log($drain_left / $drain_right)}]
            return [list ok [expr {$body_left + $fraction * ($body_right - $body_left)}]]
        }
    }
    if {$current > [lindex $rows 0 1]} {
        return {above {}}
    }
    return {below {}}
}

# Whether CURRENT holds in LOW to HIGH with MARGIN at each end, bounds included
proc window::holds {low high current {margin {}}} {
    if {$margin eq ""} {
        set margin $::window::margin
    }
    expr {$low * $margin <= $current && $current <= $high / $margin}
}

# Window of a point from its four end currents as {low high}, empty if low >= high
proc window::window {nlow nhigh plow phigh} {
    set low [expr {max($nlow, $plow)}]
    set high [expr {min($nhigh, $phigh)}]
    if {$low >= $high} {
        return {}
    }
    return [list $low $high]
}

# Number of WINDOWS (each {low high} or empty) at which CURRENT holds
proc window::count {windows current} {
    set found 0
    foreach span $windows {
        if {[llength $span] == 2 && [holds {*}$span $current]} {
            incr found
        }
    }
    return $found
}

# Points of DATA at which CURRENT holds, and those at which it does not
proc window::holding {data current} {
    set inside {}
    set outside {}
    foreach point [points] {
        set span [dict get $data $point window]
        if {[llength $span] == 2 && [holds {*}$span $current]} {
            lappend inside $point
        } else {
            lappend outside $point
        }
    }
    return [list $inside $outside]
}

# Candidate that holds at the most windows, as {current count}. Equal
# counts go to the lower current, because it draws less supply current.
proc window::best {windows candidates} {
    if {![llength $candidates]} {
        error "window::best: no candidates"
    }
    set best {}
    foreach candidate $candidates {
        set found [count $windows $candidate]
        if {$best eq ""
                || $found > [lindex $best 1]
                || ($found == [lindex $best 1] && $candidate < [lindex $best 0])} {
            set best [list $candidate $found]
        }
    }
    return $best
}

# IREF range that holds with the margin at every one of WINDOWS, as
# {low high}, empty if any window is empty or the range closes
proc window::common_range {windows} {
    variable margin
    set low 0.0
    set high Inf
    foreach span $windows {
        if {[llength $span] != 2} {
            return {}
        }
        set low [expr {max($low, [lindex $span 0] * $margin)}]
        set high [expr {min($high, [lindex $span 1] / $margin)}]
    }
    if {$low > $high} {
        return {}
    }
    return [list $low $high]
}

# =============================================================================
# Run folder
# =============================================================================

# Reads every point of FOLDER and returns a dict by point name.
proc window::load {folder} {
    variable iref
    variable columns
    variable tolerance
    if {![file isdirectory $folder]} {
        error "window::load: no run folder \"$folder\""
    }

    set result {}
    foreach point [points] {
        lassign [split_point $point] corner temperature supply
        set entry [dict create]
        foreach side {n p} {
            set path [file join $folder ${point}_$side.txt]
            if {![file isfile $path]} {
                error "window::load: no $side sweep for point $point ($path)"
            }
            set rows [read_sweep $path $side $supply]
            lassign [ends $rows $side] low high monotone
            dict set entry ${side}low $low
            dict set entry ${side}high $high
            dict set entry ${side}monotone $monotone
            dict set entry ${side}body [crossing $rows $side $iref]
        }
        dict set entry window [window [dict get $entry nlow] [dict get $entry nhigh] \
            [dict get $entry plow] [dict get $entry phigh]]

        set path [file join $folder ${point}_bias.txt]
        if {[lindex [dict get $entry nbody] 0] eq "ok" && [lindex [dict get $entry pbody] 0] eq "ok"} {
            if {![file isfile $path]} {
                error "window::load: no bias run for point $point ($path)"
            }
            set rows [ngspice::read_table $path [dict get $columns bias] 1]
            if {[llength $rows] != 1} {
                error "window::load: $path has [llength $rows] rows, expected 1"
            }
            set bias [dict create]
            foreach name [dict get $columns bias] value [lindex $rows 0] {
                dict set bias $name $value
            }
            foreach side {n p} {
                set body [lindex [dict get $entry ${side}body] 1]
                if {abs([dict get $bias vbulk$side] - $body) > $tolerance} {
                    error "window::load: $path has VBULK[string toupper $side] [dict get $bias vbulk$side] V, the sweep gives $body V"
                }
            }
            dict set entry bias $bias
        }
        dict set result $point $entry
    }
    return $result
}

# =============================================================================
# Report
# =============================================================================

proc window::picoamperes {value} {
    format %.3g [expr {$value * 1e12}]
}

proc window::body_text {found side} {
    lassign $found status voltage
    switch -- $status {
        ok {return [format %.4f $voltage]}
        below {return "IREF under $side low"}
        above {return "IREF over $side high"}
    }
}

# Report tables of a loaded run, with the points outside at 100 pA and at
# each current of EXTRA
proc window::report {data {extra {}}} {
    variable iref
    variable margin
    variable corners
    variable temperatures
    variable supplies
    set lines {}

    lappend lines "Per-unit drain current at the ends of the body range (pA)" ""
    lappend lines [format "%-14s %10s %10s %10s %10s  %-22s %-6s %s" \
        point "N low" "N high" "P low" "P high" "window" "100 pA" notes]
    set windows {}
    foreach point [points] {
        set entry [dict get $data $point]
        set span [dict get $entry window]
        lappend windows $span
        set shown empty
        if {[llength $span]} {
            set shown "[picoamperes [lindex $span 0]] to [picoamperes [lindex $span 1]]"
        }
        set notes {}
        foreach side {n p} {
            if {![dict get $entry ${side}monotone]} {
                lappend notes "[string toupper $side] sweep not monotone, end values used"
            }
        }
        set held [expr {[llength $span] && [holds {*}$span $iref] ? "holds" : "-"}]
        lappend lines [format "%-14s %10s %10s %10s %10s  %-22s %-6s %s" $point \
            [picoamperes [dict get $entry nlow]] [picoamperes [dict get $entry nhigh]] \
            [picoamperes [dict get $entry plow]] [picoamperes [dict get $entry phigh]] \
            $shown $held [join $notes {; }]]
    }

    lappend lines "" "IREF [picoamperes $iref] pA holds with margin $margin at [count $windows $iref] of [llength $windows] points."
    lassign [best $windows [candidates]] current found
    lappend lines "Best single IREF of the 1-2-5 list: [picoamperes $current] pA, at $found of [llength $windows] points."
    foreach value [concat [list $iref] $extra] {
        lassign [holding $data $value] inside outside
        lappend lines "Outside at [picoamperes $value] pA ([llength $outside]): [join $outside { }]"
    }

    lappend lines "" "IREF range that holds at all three supplies with margin $margin (pA)" ""
    lappend lines [format "%-8s %-24s" row range]
    foreach corner $corners {
        foreach temperature $temperatures {
            set spans {}
            foreach supply $supplies {
                lappend spans [dict get $data ${corner}_${temperature}_$supply window]
            }
            set range [common_range $spans]
            set shown none
            if {[llength $range]} {
                set shown "[picoamperes [lindex $range 0]] to [picoamperes [lindex $range 1]]"
            }
            lappend lines [format "%-8s %-24s" "$corner $temperature" $shown]
        }
    }

    lappend lines "" "Bias run with both loops at IREF [picoamperes $iref] pA a unit" ""
    lappend lines [format "%-14s %-20s %-20s %8s %8s %9s %9s %8s %9s %8s" point VBULKN VBULKP \
        "N (pA)" "P (pA)" "VPWR1" "inv_1 Id" "share" "VPWR4" "Y4 (V)"]
    foreach point [points] {
        set entry [dict get $data $point]
        set nbody [body_text [dict get $entry nbody] N]
        set pbody [body_text [dict get $entry pbody] P]
        if {![dict exists $entry bias]} {
            lappend lines [format "%-14s %-20s %-20s %s" $point $nbody $pbody "not run"]
            continue
        }
        set bias [dict get $entry bias]
        set supply1 [dict get $bias supply1]
        set channel [dict get $bias channel1]
        lappend lines [format "%-14s %-20s %-20s %8s %8s %9s %9s %7.2f%% %9s %8.3f" $point $nbody $pbody \
            [picoamperes [dict get $bias ndrain]] [picoamperes [dict get $bias pdrain]] \
            [picoamperes $supply1] [picoamperes $channel] \
            [expr {100.0 * ($supply1 - $channel) / $channel}] \
            [format %.3f [expr {[dict get $bias supply4] / (4 * $iref)}]] [dict get $bias output4]]
    }
    lappend lines "" "VPWR1 is the inv_1 supply current and inv_1 Id its PMOS channel current (pA)."
    lappend lines "Share is (VPWR1 - Id) / Id. VPWR4 is the inv_4 supply current over 4 IREF."
    return [join $lines \n]
}

proc window::main {arguments} {
    if {[llength $arguments] < 1} {
        puts stderr "usage: tclsh window.tcl RUN_FOLDER ?IREF_AMPERES ...?"
        return 2
    }
    set extra [lrange $arguments 1 end]
    foreach value $extra {
        if {![string is double -strict $value] || !($value > 0)} {
            puts stderr "window: IREF \"$value\" is not a positive current in amperes"
            return 2
        }
    }
    if {[catch {report [load [lindex $arguments 0]] $extra} message]} {
        puts stderr $message
        return 1
    }
    puts $message
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [window::main $argv]
}
