# -----------------------------------------------------------------------------
# centroid.tcl : group centroid offsets of a built array
# -----------------------------------------------------------------------------

namespace eval centroid {
    variable default_limit 0.0
    variable tolerance     1e-6
}

# =============================================================================
# Layout file
# =============================================================================

# Returns FIELDS as integers, or fails naming WHAT and the line.
proc centroid::integers {path number what fields count} {
    set valid [expr {[llength $fields] == $count}]
    foreach field $fields {
        # leading zeros would be read as octal
        if {![regexp {^-?(0|[1-9][0-9]*)$} $field]} {
            set valid 0
        }
    }
    if {!$valid} {
        error "centroid::read_layout: $path line $number: $what must be $count integers, not \"[join $fields]\""
    }
    return $fields
}

# Checks a use block and returns {id group x2 y2 x0 y0 x1 y1}, the centre
# doubled to stay on integers and the placed box in parent units.
proc centroid::close_use {path block} {
    set id     [dict get $block id]
    set number [dict get $block line]
    foreach keyword {transform box} {
        if {![dict exists $block $keyword]} {
            error "centroid::read_layout: $path line $number: use of $id has no $keyword line"
        }
    }
    if {![regexp {^(.+)_[1-9][0-9]*$} $id -> group]} {
        error "centroid::read_layout: $path line $number: instance id \"$id\" is not NAME_N"
    }

    lassign [dict get $block transform] a b c d e f
    lassign [dict get $block box] left bottom right top
    set xs {}
    set ys {}
    foreach {x y} [list $left $bottom $right $top] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    set x2 [expr {[lindex $xs 0] + [lindex $xs 1]}]
    set y2 [expr {[lindex $ys 0] + [lindex $ys 1]}]
    return [list $id $group $x2 $y2 \
        [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Returns {numerator denominator uses} of the .mag file at PATH.
proc centroid::read_layout {path} {
    try {
        set channel [open $path r]
        try {
            set text [read $channel]
        } finally {
            close $channel
        }
    } on error message {
        error "centroid::read_layout: cannot read $path ($message)"
    }

    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "centroid::read_layout: $path is not a Magic layout, it does not start with \"magic\""
    }

    set scale  {}
    set uses   {}
    set ids    {}
    set block  {}
    set number 0
    foreach line $lines {
        incr number
        set fields  [regexp -all -inline {\S+} $line]
        set keyword [lindex $fields 0]

        # use block body
        if {[dict size $block] && $keyword in {array timestamp transform box}} {
            set id [dict get $block id]
            switch -- $keyword {
                array {
                    error "centroid::read_layout: $path line $number: use of $id is an array, which is not supported"
                }
                transform -
                box {
                    if {[dict exists $block $keyword]} {
                        error "centroid::read_layout: $path line $number: use of $id has a second $keyword line"
                    }
                    set count [expr {$keyword eq "box" ? 4 : 6}]
                    dict set block $keyword [integers $path $number "$keyword of $id" [lrange $fields 1 end] $count]
                }
            }
            continue
        }
        if {[dict size $block]} {
            lappend uses [close_use $path $block]
            set block {}
        }

        switch -- $keyword {
            magscale {
                if {[llength $scale]} {
                    error "centroid::read_layout: $path line $number: second magscale line"
                }
                set scale [lrange $fields 1 end]
                if {[llength $scale] != 2 || ![regexp {^[1-9][0-9]*$} [lindex $scale 0]]
                        || ![regexp {^[1-9][0-9]*$} [lindex $scale 1]]} {
                    error "centroid::read_layout: $path line $number: magscale must be two positive integers, not \"[join $scale]\""
                }
            }
            use {
                if {[llength $fields] < 3} {
                    error "centroid::read_layout: $path line $number: use of [lindex $fields 1] has no instance id"
                }
                set id [lindex $fields 2]
                if {$id in $ids} {
                    error "centroid::read_layout: $path line $number: second use named $id"
                }
                lappend ids $id
                set block [dict create id $id line $number]
            }
        }
    }
    if {[dict size $block]} {
        lappend uses [close_use $path $block]
    }

    # Magic leaves magscale out where the file's units are its own, 1:1
    if {![llength $scale]} {
        set scale {1 1}
    }
    if {![llength [lsearch -all -inline -not -exact -index 1 $uses dummy]]} {
        error "centroid::read_layout: $path has no group other than dummy"
    }
    return [list {*}$scale $uses]
}

# =============================================================================
# Centres and offsets, um
# =============================================================================

# Centre of every placement as {id group x_um y_um}, in file order
proc centroid::placements {path} {
    lassign [read_layout $path] numerator denominator uses
    set found {}
    foreach use $uses {
        lassign $use id group x2 y2
        lappend found [list $id $group \
            [expr {$x2 * $numerator / (200.0 * $denominator)}] \
            [expr {$y2 * $numerator / (200.0 * $denominator)}]]
    }
    return $found
}

# Offset of each group centroid from the array centre as a dict
# group -> {dx dy distance}. Sums stay on integers so a centred group
# comes out at exactly zero.
proc centroid::offsets {path} {
    lassign [read_layout $path] numerator denominator uses

    # array centre, doubled
    set left   [tcl::mathfunc::min {*}[lmap use $uses {lindex $use 4}]]
    set bottom [tcl::mathfunc::min {*}[lmap use $uses {lindex $use 5}]]
    set right  [tcl::mathfunc::max {*}[lmap use $uses {lindex $use 6}]]
    set top    [tcl::mathfunc::max {*}[lmap use $uses {lindex $use 7}]]
    set centre_x2 [expr {$left + $right}]
    set centre_y2 [expr {$bottom + $top}]

    # group sums
    set sums   {}
    set groups {}
    foreach use $uses {
        lassign $use id group x2 y2
        if {$group eq "dummy"} {
            continue
        }
        dict incr sums $group,count
        dict incr sums $group,x2 $x2
        dict incr sums $group,y2 $y2
        dict set groups $group {}
    }

    set found {}
    foreach group [lsort [dict keys $groups]] {
        set count [dict get $sums $group,count]
        set units [expr {200.0 * $denominator * $count}]
        set dx [expr {([dict get $sums $group,x2] - $count * $centre_x2) * $numerator / $units}]
        set dy [expr {([dict get $sums $group,y2] - $count * $centre_y2) * $numerator / $units}]
        dict set found $group [list $dx $dy [expr {hypot($dx, $dy)}]]
    }
    return $found
}

# Group of OFFSETS farthest from the centre as {group distance}
proc centroid::worst {offsets} {
    if {![dict size $offsets]} {
        error "centroid::worst: no groups"
    }
    set found {}
    foreach group [lsort [dict keys $offsets]] {
        set distance [lindex [dict get $offsets $group] 2]
        if {![llength $found] || $distance > [lindex $found 1]} {
            set found [list $group $distance]
        }
    }
    return $found
}

# =============================================================================
# Command line
# =============================================================================

proc centroid::main {arguments} {
    variable default_limit
    variable tolerance

    set limit $default_limit
    if {[lindex $arguments 0] eq "-limit"} {
        set limit [lindex $arguments 1]
        if {[llength $arguments] < 2 || ![string is double -strict $limit] || $limit < 0} {
            puts stderr "centroid: -limit must be a distance of 0 um or more, not \"$limit\""
            return 1
        }
        set arguments [lrange $arguments 2 end]
    }
    if {![llength $arguments]} {
        puts stderr "centroid: no files given, usage: tclsh centroid.tcl ?-limit UM? FILE.mag ..."
        return 1
    }

    set status 0
    foreach path $arguments {
        if {[catch {offsets $path} offsets]} {
            if {![string match centroid:* $offsets]} {
                set offsets "centroid: $path: $offsets"
            }
            puts stderr $offsets
            set status 1
            continue
        }
        dict for {group values} $offsets {
            lassign $values dx dy distance
            puts [format "%s %s %.4f %.4f %.4f" $path $group $dx $dy $distance]
            if {$distance > $limit + $tolerance} {
                set status 1
            }
        }
        lassign [worst $offsets] group distance
        puts [format "%s worst %s %.4f" $path $group $distance]
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [centroid::main $argv]
}
