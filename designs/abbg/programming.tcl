# -----------------------------------------------------------------------------
# programming.tcl : reads the IREF and bias programming table
# -----------------------------------------------------------------------------

namespace eval programming {
    variable units      64
    variable reference  16
    variable codes      {1 31}
    variable hot        110
    variable hot_code   16
    variable tolerance  1e-3
    variable ratios     {1 4}
    variable columns    {process temperature iin code iref low high ratio_p ratio_n}
}

# =============================================================================
# Specification grid
# =============================================================================

# Process and temperature of every spec row of the limits file at PATH, as a
# sorted list of {process temperature}. A row without corners runs at every
# corner, and a row without a temperature at its corner's own.
proc programming::grid {path} {
    if {![file isfile $path]} {
        error "programming::grid: no limits file \"$path\""
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # blocks
    set blocks {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> kind]} {
            lappend blocks [dict create kind $kind line $number]
            continue
        }
        if {$blocks eq "" || ![regexp {^(corners|at|name|process|temp)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        set block [lindex $blocks end]
        dict set block $key [list $number $value]
        lset blocks end $block
    }

    # corners
    set corners [dict create]
    foreach block $blocks {
        if {[dict get $block kind] ne "corner"} {
            continue
        }
        foreach key {name process temp} {
            if {![dict exists $block $key]} {
                error "programming::grid: corner at $path line [dict get $block line] has no $key"
            }
        }
        set name [value $path [dict get $block name] {^"(\w+)"$}]
        set process [value $path [dict get $block process] {^"(\w+)"$}]
        set temperature [value $path [dict get $block temp] {^(-?[0-9.]+)$}]
        dict set corners $name [list $process [whole $temperature]]
    }
    if {![dict size $corners]} {
        error "programming::grid: no corner in $path"
    }

    # spec rows
    set found {}
    foreach block $blocks {
        if {[dict get $block kind] ne "spec"} {
            continue
        }
        set names [dict keys $corners]
        if {[dict exists $block corners]} {
            set inside [value $path [dict get $block corners] {^\[([^\]]*)\]$}]
            set names [regexp -all -inline {[^\s",]+} $inside]
            if {$names eq ""} {
                error "programming::grid: $path line [lindex [dict get $block corners] 0]: no corner named"
            }
        }
        set temperature {}
        if {[dict exists $block at] && [regexp {temp\s*=} [lindex [dict get $block at] 1]]} {
            set temperature [whole [value $path [dict get $block at] {temp\s*=\s*(-?[0-9.]+)\s*[,\}]}]]
        }
        foreach name $names {
            if {![dict exists $corners $name]} {
                error "programming::grid: spec row at $path line [dict get $block line] names no corner \"$name\""
            }
            lassign [dict get $corners $name] process own
            set key [list $process [expr {$temperature eq "" ? $own : $temperature}]]
            if {$key ni $found} {
                lappend found $key
            }
        }
    }
    if {$found eq ""} {
        error "programming::grid: no spec row in $path"
    }
    lsort -command programming::order $found
}

# First group of PATTERN in the {line text} ENTRY, or an error
proc programming::value {path entry pattern} {
    lassign $entry number text
    if {![regexp $pattern [string trim $text] -> found]} {
        error "programming::grid: $path line $number: cannot read \"$text\""
    }
    if {[regexp {^-?[0-9.]+$} $found] && ![string is double -strict $found]} {
        error "programming::grid: $path line $number: \"$found\" is not a number"
    }
    return $found
}

proc programming::whole {number} {
    expr {$number == round($number) ? int($number) : $number}
}

proc programming::order {a b} {
    set byname [string compare [lindex $a 0] [lindex $b 0]]
    if {$byname != 0} {
        return $byname
    }
    expr {[lindex $a 1] < [lindex $b 1] ? -1 : [lindex $a 1] > [lindex $b 1]}
}

# =============================================================================
# Table
# =============================================================================

# Reads the table at PATH against the grid of the limits file at LIMITS and
# returns a dict of {process temperature} to a dict of the other columns
proc programming::load {path limits} {
    variable columns
    variable units
    variable reference
    variable codes
    variable hot
    variable hot_code
    variable tolerance

    set grid [grid $limits]
    if {![file isfile $path]} {
        error "programming::load: no table \"$path\""
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set table [dict create]
    set header 0
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        set line [string trimright $line " \r"]
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }

        # Fields are split at tabs, not at any white space, so that an empty
        # field is reported under its own column instead of shifting the rest.
        set fields {}
        foreach field [split $line \t] {
            lappend fields [string trim $field]
        }

        if {!$header} {
            if {$fields ne $columns} {
                set detail {}
                foreach column $columns {
                    if {$column ni $fields} {
                        set detail ", column $column missing"
                        break
                    }
                }
                error "programming::load: $where: header is not \"$columns\"$detail"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            set detail {}
            if {[llength $fields] < [llength $columns]} {
                set detail ", none under [lrange $columns [llength $fields] end]"
            }
            error "programming::load: $where: [llength $fields] fields, expected [llength $columns]$detail"
        }
        lassign $fields process temperature iin code iref low high ratio_p ratio_n

        # numbers
        foreach name {temperature iin iref low high} {
            if {![string is double -strict [set $name]]} {
                error "programming::load: $where: $name \"[set $name]\" is not a number"
            }
        }
        if {![string is integer -strict $code]} {
            error "programming::load: $where: code \"$code\" is not an integer"
        }
        set temperature [whole $temperature]
        set key [list $process $temperature]
        if {$key ni $grid} {
            error "programming::load: $where: $process $temperature °C is not a corner of the specification"
        }
        if {[dict exists $table $key]} {
            error "programming::load: $where: second line for $process $temperature °C"
        }

        # code
        lassign $codes lowest highest
        if {$code < $lowest || $code > $highest} {
            error "programming::load: $where: code $code outside $lowest to $highest"
        }
        if {$temperature >= $hot && $code < $hot_code} {
            error "programming::load: $where: code $code below $hot_code on a $temperature °C line, where the supply row binds"
        }

        # currents
        foreach name {iin iref low high} {
            if {[set $name] <= 0} {
                error "programming::load: $where: $name [set $name] is not positive"
            }
        }
        if {$low >= $high} {
            error "programming::load: $where: range $low to $high is empty"
        }
        set given [programmed $code $iin]
        if {abs($iref - $given) > $tolerance * $given} {
            error "programming::load: $where: iref $iref differs from code x iin / [expr {$reference * $units}] = [format %.4g $given]"
        }
        if {$iref < $low || $iref > $high} {
            error "programming::load: $where: iref $iref outside its range $low to $high"
        }

        # bias ratios
        foreach name {ratio_p ratio_n} {
            if {[catch {ratio [set $name]} result]} {
                error "programming::load: $where: $name $result"
            }
            set $name $result
        }

        dict set table $key [dict create iin $iin code $code iref $iref low $low high $high \
            ratio_p $ratio_p ratio_n $ratio_n]
    }
    if {!$header} {
        error "programming::load: $path has no header"
    }
    foreach key $grid {
        if {![dict exists $table $key]} {
            error "programming::load: $path has no line for [lindex $key 0] [lindex $key 1] °C"
        }
    }
    return $table
}

# Row of TABLE for PROCESS at TEMPERATURE
proc programming::lookup {table process temperature} {
    set temperature [whole $temperature]
    set key [list $process $temperature]
    if {![dict exists $table $key]} {
        error "programming::lookup: no line for $process $temperature °C"
    }
    dict get $table $key
}

# =============================================================================
# Bias ratio
# =============================================================================

# TEXT as a whole bias ratio within its range, or an error that says what is
# wrong with it. Leading zeros are dropped so that expr never reads octal.
proc programming::ratio {text} {
    variable ratios
    lassign $ratios lowest highest
    if {$text eq ""} {
        error "is empty"
    }
    if {![regexp {^(-?)0*([0-9]+)$} $text -> sign digits]} {
        error "\"$text\" is not a whole number"
    }
    set number $sign$digits
    if {$number < $lowest || $number > $highest} {
        error "$number outside $lowest to $highest"
    }
    return $number
}

# IREF that CODE and IIN program: each DAC unit carries IIN / 16 and the
# DAC output feeds 64 replica units
proc programming::programmed {code iin} {
    variable units
    variable reference
    expr {$code * $iin / double($reference * $units)}
}

# Select bits {S1 S0} of a bias ratio, which is 1 + S0 + 2 x S1
proc programming::bits {ratio} {
    if {[catch {ratio $ratio} number]} {
        error "programming::bits: ratio $number"
    }
    set value [expr {$number - 1}]
    list [expr {($value >> 1) & 1}] [expr {$value & 1}]
}

# =============================================================================
# Command line
# =============================================================================

proc programming::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh programming.tcl TABLE LIMITS"
        return 2
    }
    lassign $arguments path limits
    if {[catch {load $path $limits} table]} {
        puts stderr $table
        return 1
    }
    puts [format "%-8s %6s %10s %5s %11s %11s %11s %7s %7s" \
        process temp iin code iref low high ratio_p ratio_n]
    dict for {key row} $table {
        dict with row {
            puts [format "%-8s %6s %10.3g %5d %11.4g %11.4g %11.4g %7d %7d" \
                {*}$key $iin $code $iref $low $high $ratio_p $ratio_n]
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [programming::main $argv]
}
