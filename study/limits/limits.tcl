# -----------------------------------------------------------------------------
# limits.tcl : trip points of the bulk limits from slow ramps
# -----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches ngspice.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] window window.tcl]

namespace eval limits {
    # bands as {reference low high}, reference vdd or vss
    variable bands {
        p_forward {vdd -0.100 -0.085}
        p_reverse {vdd  1.70   1.95}
        n_forward {vss  0.05   0.30}
        n_reverse {vss -1.95  -1.70}
    }

    # output of each limit and its two levels, first the level off the limit
    variable outputs {
        p_forward {down 3.3  0}
        p_reverse {upb  0    3.3}
        n_forward {upb  0    3.3}
        n_reverse {down 0   -2.5}
    }

    # share of the swing that each level must come within
    variable reach 0.1

    # largest difference between the trips on the way out and back
    variable spread {sweep 0.002 range 0.02}

    variable columns {
        sweep     {time bulk down upb}
        range     {time bulk down upb switch_down switch_up}
        p_current {bulk from_vddbb from_vdd from_vss from_bulk}
        n_current {bulk from_vddbb from_vdd from_vss from_vssbb from_bulk}
    }
}

# =============================================================================
# Grid and bands
# =============================================================================

# Band of LIMIT at SUPPLY as {low high} in volts
proc limits::band {limit supply} {
    variable bands
    if {![dict exists $bands $limit]} {
        error "limits::band: no limit \"$limit\""
    }
    if {![string is double -strict $supply]} {
        error "limits::band: supply \"$supply\" is not a number"
    }
    lassign [dict get $bands $limit] reference low high
    set offset [expr {$reference eq "vdd" ? $supply : 0.0}]
    list [expr {$offset + $low}] [expr {$offset + $high}]
}

# Distance of TRIP inside the band {LOW HIGH}, negative outside it
proc limits::margin {trip low high} {
    expr {min($trip - $low, $high - $trip)}
}

proc limits::inside {trip low high} {
    expr {[margin $trip $low $high] >= 0}
}

# The {label trip} pair of PAIRS with the least margin to the band
proc limits::worst {pairs low high} {
    if {![llength $pairs]} {
        error "limits::worst: no trip given"
    }
    set found {}
    foreach pair $pairs {
        lassign $pair label trip
        if {![string is double -strict $trip]} {
            error "limits::worst: trip \"$trip\" of $label is not a number"
        }
        set margin [margin $trip $low $high]
        if {$found eq "" || $margin < $least} {
            set found $pair
            set least $margin
        }
    }
    return $found
}

# =============================================================================
# Ramps
# =============================================================================

# Rows of the ramp file at PATH with a header of exactly COLUMNS
proc limits::read_ramp {path columns} {
    ngspice::read_table $path $columns 2
}

# Bulk values (column 1) at which column INDEX of ROWS crosses LEVEL, in
# the order of the rows, interpolated between rows
proc limits::crossings {rows index level} {
    set found {}
    set previous {}
    foreach row $rows {
        set bulk [lindex $row 1]
        set value [lindex $row $index]
        if {$previous ne ""} {
            lassign $previous last_bulk last_value
            if {($last_value - $level) * ($value - $level) < 0 || ($value == $level && $last_value != $level)} {
                set fraction [expr {($level - $last_value) / ($value - $last_value)}]
                lappend found [expr {$last_bulk + $fraction * ($bulk - $last_bulk)}]
            }
        }
        set previous [list $bulk $value]
    }
    return $found
}

# Crossings of the middle of LIMIT's swing in the ramp file at PATH with the
# columns of KIND (sweep or range). LEVELS set asks that the output come
# within the reach of both of its levels.
proc limits::crossings_of {path limit kind levels} {
    variable outputs
    variable columns
    variable reach
    if {![dict exists $outputs $limit]} {
        error "limits::trip: no limit \"$limit\""
    }
    if {![dict exists $columns $kind]} {
        error "limits::trip: no ramp kind \"$kind\""
    }
    lassign [dict get $outputs $limit] name off on
    set header [dict get $columns $kind]
    set rows [read_ramp $path $header]
    set index [lsearch -exact $header $name]

    # levels
    if {$levels} {
        set values [lmap row $rows {lindex $row $index}]
        set span [expr {abs($on - $off)}]
        foreach level [list $off $on] {
            set nearest [tcl::mathfunc::min {*}[lmap value $values {expr {abs($value - $level)}}]]
            if {$nearest > $reach * $span} {
                error "limits::trip: $limit output $name in $path comes no nearer than [format %.3g $nearest] V to its level $level V"
            }
        }
    }
    crossings $rows $index [expr {($off + $on) / 2.0}]
}

# Trip of LIMIT in a triangle ramp of the bulk, out across the limit and
# back: the mean of the two crossings, which must lie within the spread of
# KIND of each other
proc limits::trip_from {found path limit kind} {
    variable spread
    if {![llength $found]} {
        error "limits::trip: $limit output in $path never crosses the middle of its swing"
    }
    if {[llength $found] != 2} {
        error "limits::trip: $limit output in $path crosses the middle of its swing [llength $found] times, expected 2"
    }
    lassign $found out back
    if {abs($out - $back) > [dict get $spread $kind]} {
        error [format "limits::trip: %s in %s trips at %.4f V out and %.4f V back" $limit $path $out $back]
    }
    expr {($out + $back) / 2.0}
}

# Trip of LIMIT in the ramp file at PATH of KIND (sweep or range)
proc limits::trip {path limit {kind sweep}} {
    trip_from [crossings_of $path $limit $kind [expr {$kind eq "range"}]] $path $limit $kind
}

# Trip of LIMIT from the fine ramp FINE, or from the whole-range ramp RANGE
# where the trip lies outside the fine ramp. Both files must read, and the
# whole-range ramp must show exactly one trip.
proc limits::trip_of {range fine limit} {
    set coarse [trip $range $limit range]
    set found [crossings_of $fine $limit sweep 0]
    if {![llength $found]} {
        return $coarse
    }
    trip_from $found $fine $limit sweep
}

# Lowest DOWN and highest UPB of the whole-range ramp at PATH while the bulk
# lies from LOW to HIGH, as {down upb}
proc limits::levels {path low high} {
    variable columns
    set header [dict get $columns range]
    set down {}
    set upb {}
    foreach row [read_ramp $path $header] {
        lassign $row time bulk value_down value_upb
        if {$bulk < $low || $bulk > $high} {
            continue
        }
        if {$down eq "" || $value_down < $down} {
            set down $value_down
        }
        if {$upb eq "" || $value_upb > $upb} {
            set upb $value_upb
        }
    }
    if {$down eq ""} {
        error "limits::levels: $path has no row with the bulk from $low to $high V"
    }
    list $down $upb
}

# Currents of the file at PATH for SIDE (p or n) as a list of dicts, one for
# each operating point, keyed by the column names
proc limits::currents {path side} {
    variable columns
    set names [dict get $columns ${side}_current]
    set rows [ngspice::read_table $path $names 2]
    set found {}
    foreach row $rows {
        set entry [dict create]
        foreach name $names value $row {
            dict set entry $name $value
        }
        lappend found $entry
    }
    return $found
}
