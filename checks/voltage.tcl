# -----------------------------------------------------------------------------
# voltage.tcl : device voltages of a run against kit limits
# -----------------------------------------------------------------------------

namespace eval voltage {
    # =========================================================================
    # Limits
    # =========================================================================

    # Thin rows: 1.95 V between any two of gate, drain and source (design
    # review DR16), and VBS within the range where the models are valid, as
    # "Portil Architecture", section 3, gives it for nfet_01v8 and
    # pfet_01v8_hvt, applied to every thin nfet and pfet.
    #
    # Thick rows: SkyWater SKY130 PDK documentation, Device Details, sections
    # "5.0V/10.5V NMOS FET" and "5.0V/10.5V PMOS FET", Operating Voltages
    # where SPICE models are valid: VGS 0 to 5.5 V and VDS 0 to 11.0 V,
    # negative for the PMOS. Their body is not held to a range here.
    variable limits {
        model                           oxide  gate  drain  body_low  body_high
        sky130_fd_pr__nfet_01v8         thin   1.95  1.95   -1.95     0.3
        sky130_fd_pr__nfet_01v8_lvt     thin   1.95  1.95   -1.95     0.3
        sky130_fd_pr__pfet_01v8         thin   1.95  1.95   -0.1      1.95
        sky130_fd_pr__pfet_01v8_lvt     thin   1.95  1.95   -0.1      1.95
        sky130_fd_pr__pfet_01v8_hvt     thin   1.95  1.95   -0.1      1.95
        sky130_fd_pr__nfet_g5v0d10v5    thick  5.5   11.0   -         -
        sky130_fd_pr__pfet_g5v0d10v5    thick  5.5   11.0   -         -
    }

    # A difference of two printed node voltages carries rounding, so a value
    # within 1 nV of its limit is taken as on it.
    variable rounding 1e-9

    variable classes  {thin_terminal thin_body thick_gate thick_drain}
    variable number   {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable ground   {0 gnd}
}

# Row of the limits table for MODEL as a dict, or an empty dict
proc voltage::limit {model} {
    variable limits
    set rows [split [string trim $limits] \n]
    set keys [regexp -all -inline {\S+} [lindex $rows 0]]
    foreach row [lrange $rows 1 end] {
        set fields [regexp -all -inline {\S+} $row]
        if {[lindex $fields 0] eq $model} {
            set found [dict create]
            foreach key $keys field $fields {
                dict set found $key $field
            }
            return $found
        }
    }
    return {}
}

# =============================================================================
# Netlist
# =============================================================================

# Lines of the SPICE file at PATH as {number text}, lowercased, with
# comments and .control blocks dropped and continuations joined. TITLED
# drops the first line, which ngspice reads as a deck's title.
proc voltage::lines {path titled} {
    if {![file isfile $path]} {
        error "voltage::devices: no netlist \"$path\""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines {}
    set control 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$titled && $number == 1} {
            continue
        }
        set line [string tolower [string trim $line]]
        if {[string index $line 0] eq "*"} {
            continue
        }
        regsub {;.*$} $line {} line
        regsub {(^|\s)\$(\s.*)?$} $line {} line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        # control block
        if {$control} {
            if {[regexp {^\.endc\M} $line]} {
                set control 0
            }
            continue
        }
        if {[regexp {^\.control\M} $line]} {
            set control 1
            continue
        }

        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "voltage::devices: $path line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        if {$line eq ".end"} {
            break
        }
        lappend lines [list $number $line]
    }
    if {$control} {
        error "voltage::devices: $path has .control without .endc"
    }
    return $lines
}

# Fields of an instance line as {name nodes model}
proc voltage::instance {text} {
    regsub -all {\s*=\s*} $text = text
    set fields {}
    foreach field [regexp -all -inline {\S+} $text] {
        if {$field eq "params:" || [string first = $field] >= 0} {
            break
        }
        lappend fields $field
    }
    list [lindex $fields 0] [lrange $fields 1 end-1] [lindex $fields end]
}

# Ports and instances of the subcircuits of FILES, and the top-level
# instances, each instance as {where name nodes model}
proc voltage::parse {files titled} {
    set ports  [dict create]
    set bodies [dict create]
    set top    {}
    foreach path $files {
        set inside ""
        foreach entry [lines $path [expr {$path in $titled}]] {
            lassign $entry number text
            set where "$path line $number"
            set fields [regexp -all -inline {\S+} $text]
            set keyword [lindex $fields 0]

            if {$keyword eq ".subckt"} {
                if {$inside ne ""} {
                    error "voltage::devices: $where: .subckt inside $inside"
                }
                set inside [lindex $fields 1]
                if {$inside eq ""} {
                    error "voltage::devices: $where: .subckt without a name"
                }
                if {[dict exists $ports $inside]} {
                    error "voltage::devices: $where: subcircuit $inside defined twice"
                }
                set names {}
                foreach field [lrange $fields 2 end] {
                    if {$field eq "params:" || [string first = $field] >= 0} {
                        break
                    }
                    lappend names $field
                }
                dict set ports $inside $names
                dict set bodies $inside {}
            } elseif {$keyword eq ".ends"} {
                if {$inside eq ""} {
                    error "voltage::devices: $where: .ends without .subckt"
                }
                set inside ""
            } elseif {[string match {[xm]*} $keyword]} {
                lassign [instance $text] name nodes model
                if {![llength $nodes]} {
                    error "voltage::devices: $where: instance $name has no nodes or no model"
                }
                set row [list $where $name $nodes $model]
                if {$inside eq ""} {
                    lappend top $row
                } else {
                    dict lappend bodies $inside $row
                }
            }
        }
        if {$inside ne ""} {
            error "voltage::devices: $path: subcircuit $inside has no .ends"
        }
    }
    list $ports $bodies $top
}

# Expands INSTANCES under instance path PREFIX, whose ports are bound by
# BINDING, into the devices and unchecked counts of RESULT.
proc voltage::expand {ports bodies instances prefix binding stack resultName} {
    variable ground
    upvar 1 $resultName result
    foreach row $instances {
        lassign $row where name nodes model
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]

        # nets as vector names
        set nets {}
        foreach node $nodes {
            if {$node in $ground} {
                lappend nets 0
            } elseif {[dict exists $binding $node]} {
                lappend nets [dict get $binding $node]
            } elseif {$prefix eq ""} {
                lappend nets $node
            } else {
                lappend nets $prefix.$node
            }
        }

        if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            if {[llength $nets] != 4} {
                error "voltage::devices: $where: $path has [llength $nets] nodes, $model takes 4"
            }
            dict lappend result devices [list $path $model {*}$nets]
        } elseif {[string index $name 0] eq "m"} {
            error "voltage::devices: $where: $path is a MOSFET of model $model, not a kit transistor"
        } elseif {[string match sky130_fd_pr__* $model]} {
            set counts [dict get $result unchecked]
            dict incr counts $model
            dict set result unchecked $counts
        } elseif {[dict exists $ports $model]} {
            if {$model in $stack} {
                error "voltage::devices: $where: $path instantiates $model inside itself"
            }
            set names [dict get $ports $model]
            if {[llength $names] != [llength $nets]} {
                error "voltage::devices: $where: $path has [llength $nets] nodes, $model takes [llength $names]"
            }
            set inner [dict create]
            foreach port $names net $nets {
                dict set inner $port $net
            }
            expand $ports $bodies [dict get $bodies $model] $path $inner \
                [linsert $stack end $model] result
        } else {
            error "voltage::devices: $where: $path is an instance of $model, which no file defines"
        }
    }
}

# Transistors of FILES and the count of unchecked kit leaves by model, as
# a dict of devices and unchecked
proc voltage::netlist {files {titled {}}} {
    lassign [parse $files $titled] ports bodies top
    set result [dict create devices {} unchecked {}]
    expand $ports $bodies $top "" {} {} result
    return $result
}

# Transistors of FILES, each {path model drain gate source body}
proc voltage::devices {files} {
    dict get [netlist $files] devices
}

# =============================================================================
# Raw file
# =============================================================================

# Node voltages of the ngspice ASCII raw file at PATH, as a dict of names
# and lists of values, one a point. INSTANTS names a variable that takes
# the instant of each point: its time in a transient, op at an operating
# point.
proc voltage::read_raw {path {instantsName ""}} {
    variable number
    if {$instantsName ne ""} {
        upvar 1 $instantsName instants
    }
    if {![file isfile $path]} {
        error "voltage::read_raw: no raw file \"$path\""
    }

    # The file is read a line at a time, because a transient's raw file
    # held whole as lines and fields takes gigabytes in Tcl.
    set channel [open $path]
    try {
        # header
        set header [dict create]
        set line_number 0
        while 1 {
            if {[gets $channel line] < 0} {
                error "voltage::read_raw: $path has no Variables line"
            }
            set line [string map {\r ""} $line]
            incr line_number
            if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
                error "voltage::read_raw: $path line $line_number is not a header line: \"$line\""
            }
            if {$key eq "Variables"} {
                break
            }
            dict set header $key [string trim $value]
        }
        foreach key {Title Date Plotname Flags {No. Variables} {No. Points}} {
            if {![dict exists $header $key]} {
                error "voltage::read_raw: $path has no $key line"
            }
        }
        set plot [dict get $header Plotname]
        set flags [dict get $header Flags]
        if {"complex" in $flags || "real" ni $flags} {
            error "voltage::read_raw: $path has flags \"$flags\", expected a real plot"
        }
        foreach {key name} {{No. Variables} count {No. Points} points} {
            set value [dict get $header $key]
            if {![regexp {^[1-9][0-9]*$} $value]} {
                error "voltage::read_raw: $path has $key \"$value\", expected a whole number above 0"
            }
            set $name $value
        }

        # variables
        set names {}
        set keep {}
        set types {}
        for {set index 0} {$index < $count} {incr index} {
            set line [expr {[gets $channel line] < 0 ? "" : [string map {\r ""} $line]}]
            incr line_number
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] < 3 || [lindex $fields 0] ne $index} {
                error "voltage::read_raw: $path line $line_number is not variable $index: \"$line\""
            }
            lassign $fields -> name type
            set name [string tolower $name]
            regexp {^v\((.*)\)$} $name -> name
            set voltage [expr {$type eq "voltage" && ![string match *#branch $name]}]
            if {$voltage && $name in $names} {
                error "voltage::read_raw: $path has the vector $name twice"
            }
            lappend names $name
            lappend keep $voltage
            lappend types $type
        }
        set transient [string match -nocase transient* $plot]
        if {$transient && ([lindex $names 0] ne "time" || [lindex $types 0] ne "time")} {
            error "voltage::read_raw: $path is a transient without a time vector"
        }
        set line [expr {[gets $channel line] < 0 ? "" : [string trim [string map {\r ""} $line]]}]
        incr line_number
        if {$line ne "Values:"} {
            error "voltage::read_raw: $path line $line_number is \"$line\", expected Values: of an ASCII raw file"
        }

        # values, each point an index and one value a variable
        set expected [expr {$points * ($count + 1)}]
        set columns [lrepeat $count {}]
        set total 0
        set point 0
        set variable -1
        while {[gets $channel line] >= 0} {
            if {[string match Title:* $line]} {
                error "voltage::read_raw: $path holds more than one plot"
            }
            foreach field [regexp -all -inline {\S+} $line] {
                incr total
                if {$total > $expected} {
                    continue
                }
                if {$variable < 0} {
                    if {$field ne $point} {
                        error "voltage::read_raw: $path point $point has index \"$field\""
                    }
                    set variable 0
                    continue
                }
                if {[string first , $field] >= 0} {
                    error "voltage::read_raw: $path point $point has the complex value \"$field\" in a real plot"
                }
                if {![regexp $number $field]} {
                    error "voltage::read_raw: $path point $point has \"$field\" for [lindex $names $variable], not a number"
                }
                if {[lindex $keep $variable] || ($transient && $variable == 0)} {
                    lset columns $variable end+1 $field
                }
                incr variable
                if {$variable == $count} {
                    set variable -1
                    incr point
                }
            }
        }
        if {$total != $expected} {
            error "voltage::read_raw: $path has $total fields of values, expected $expected for $points points of $count variables"
        }
    } finally {
        close $channel
    }

    set vectors [dict create]
    foreach name $names voltage $keep column $columns {
        if {$voltage} {
            dict set vectors $name $column
        }
    }
    if {![dict size $vectors]} {
        error "voltage::read_raw: $path holds no node voltage"
    }

    # instants
    if {$instantsName ne ""} {
        if {$transient} {
            set instants [lindex $columns 0]
            set point 0
            foreach time $instants {
                if {$point && $time < $previous} {
                    error "voltage::read_raw: $path point $point has time $time, before $previous of the point ahead of it"
                }
                set previous $time
                incr point
            }
        } elseif {[string match -nocase "operating point" $plot]} {
            set instants [lrepeat $points op]
        } else {
            error "voltage::read_raw: $path is a plot of \"$plot\", whose points have no instants"
        }
    }
    return $vectors
}

# =============================================================================
# Check
# =============================================================================

# Quantities of one device as {class quantity values bounds}: a single
# bound holds the magnitude, a pair is a range.
proc voltage::quantities {model limit drain gate source body} {
    if {[dict get $limit oxide] eq "thin"} {
        set vgs [lmap g $gate s $source {expr {$g - $s}}]
        set vgd [lmap g $gate d $drain {expr {$g - $d}}]
        set vds [lmap d $drain s $source {expr {$d - $s}}]

        # The body is held against the channel terminal that acts as the
        # source, the lower for an nfet and the higher for a pfet. The kit's
        # cells netlist some devices with drain and source swapped (the
        # inv_1 PMOS has its drain on VPWR).
        if {[string match *nfet* $model]} {
            set vbs [lmap b $body d $drain s $source {expr {$b - min($d, $s)}}]
        } else {
            set vbs [lmap b $body d $drain s $source {expr {$b - max($d, $s)}}]
        }
        return [list \
            [list thin_terminal vgs $vgs [dict get $limit gate]] \
            [list thin_terminal vgd $vgd [dict get $limit gate]] \
            [list thin_terminal vds $vds [dict get $limit drain]] \
            [list thin_body     vbs $vbs [list [dict get $limit body_low] [dict get $limit body_high]]]]
    }

    # The device is symmetric and its source is the channel terminal at the
    # lower potential (the higher for a pfet), so the gate is held against
    # that one however the netlist orders them.
    if {[string match *nfet* $model]} {
        set vgs [lmap g $gate d $drain s $source {expr {$g - min($d, $s)}}]
    } else {
        set vgs [lmap g $gate d $drain s $source {expr {$g - max($d, $s)}}]
    }
    set vds [lmap d $drain s $source {expr {$d - $s}}]
    list \
        [list thick_gate  vgs $vgs [dict get $limit gate]] \
        [list thick_drain vds $vds [dict get $limit drain]]
}

# Violations and the worst margin of each class for DEVICES at every point
# of VECTORS. A class without devices has no worst entry.
proc voltage::check {devices vectors} {
    variable rounding
    variable ground
    if {![llength $devices]} {
        error "voltage::check: no devices to check"
    }
    if {![dict size $vectors]} {
        error "voltage::check: no node voltages"
    }
    set points [llength [lindex [dict values $vectors] 0]]
    if {!$points} {
        error "voltage::check: no points"
    }
    dict for {name values} $vectors {
        if {[llength $values] != $points} {
            error "voltage::check: vector $name has [llength $values] points, expected $points"
        }
    }
    set zero [lrepeat $points 0.0]

    # Devices on the same nets and model are computed once, and the first
    # one's path stands for them as the worst.
    set groups [dict create]
    foreach device $devices {
        if {[llength $device] != 6} {
            error "voltage::check: device \"$device\" is not {path model drain gate source body}"
        }
        set path [lindex $device 0]
        dict lappend groups [lrange $device 1 end] $path
    }

    set violations {}
    set worst [dict create]
    dict for {key paths} $groups {
        set model [lindex $key 0]
        set limit [limit $model]
        if {![dict size $limit]} {
            error "voltage::check: [lindex $paths 0] has model $model, which has no limits"
        }
        set columns {}
        foreach node [lrange $key 1 end] terminal {drain gate source body} {
            if {$node in $ground} {
                lappend columns $zero
            } elseif {[dict exists $vectors $node]} {
                lappend columns [dict get $vectors $node]
            } else {
                error "voltage::check: no vector for node $node, the $terminal of [lindex $paths 0]"
            }
        }

        foreach entry [quantities $model $limit {*}$columns] {
            lassign $entry class quantity values bounds
            set point 0
            foreach value $values {
                if {[llength $bounds] == 2} {
                    lassign $bounds low high
                    if {$value - $low < $high - $value} {
                        set margin [expr {$value - $low}]
                        set bound $low
                    } else {
                        set margin [expr {$high - $value}]
                        set bound $high
                    }
                } else {
                    set margin [expr {$bounds - abs($value)}]
                    set bound $bounds
                }
                if {![dict exists $worst $class] || $margin < [dict get $worst $class margin]} {
                    dict set worst $class [dict create margin $margin path [lindex $paths 0] \
                        model $model quantity $quantity value $value limit $bound point $point]
                }
                if {$margin < -$rounding} {
                    foreach path $paths {
                        lappend violations [list $path $model $quantity $value $bound $point]
                    }
                }
                incr point
            }
        }
    }
    dict set worst violations $violations
    return $worst
}

# Worst margin of each class over RUNS, each {raw result instants} with
# RESULT from check and the instants of the raw's points, as a dict of the
# classes met and {margin path model quantity value limit raw instant}
proc voltage::worst {runs} {
    variable classes
    set found [dict create]
    foreach run $runs {
        lassign $run raw result instants
        foreach class $classes {
            if {![dict exists $result $class]} {
                continue
            }
            set entry [dict get $result $class]
            set point [dict get $entry point]
            if {$point >= [llength $instants]} {
                error "voltage::worst: $raw has no instant for point $point"
            }
            if {![dict exists $found $class] || [dict get $entry margin] < [dict get $found $class margin]} {
                dict set found $class [dict create \
                    margin   [dict get $entry margin] \
                    path     [dict get $entry path] \
                    model    [dict get $entry model] \
                    quantity [dict get $entry quantity] \
                    value    [dict get $entry value] \
                    limit    [dict get $entry limit] \
                    raw      $raw \
                    instant  [lindex $instants $point]]
            }
        }
    }
    return $found
}

# Worst margin of each class for DEVICES over every point of the raw files
# RAWS, as worst gives it
proc voltage::margins {devices raws} {
    if {![llength $raws]} {
        error "voltage::margins: no raw file"
    }
    set runs {}
    foreach raw $raws {
        set vectors [read_raw $raw instants]
        lappend runs [list $raw [check $devices $vectors] $instants]
    }
    worst $runs
}

# =============================================================================
# Command line
# =============================================================================

proc voltage::main {arguments} {
    variable classes
    set usage "usage: tclsh voltage.tcl \[--margins\] --deck DECK --netlist NETLIST RAW ..."
    try {
        set deck ""
        set netlists {}
        set raws {}
        set margins 0
        while {[llength $arguments]} {
            set arguments [lassign $arguments argument]
            switch -- $argument {
                --deck - --netlist {
                    if {![llength $arguments]} {
                        error "$argument without a file, $usage"
                    }
                    set arguments [lassign $arguments value]
                    if {$argument eq "--deck"} {
                        set deck $value
                    } else {
                        lappend netlists $value
                    }
                }
                --margins {
                    set margins 1
                }
                default {
                    if {[string match -* $argument]} {
                        error "unknown option $argument, $usage"
                    }
                    lappend raws $argument
                }
            }
        }
        if {$deck eq "" || ![llength $netlists] || ![llength $raws]} {
            error "a deck, a netlist and a raw file are needed, $usage"
        }

        # every run checked before anything is printed
        set netlist [netlist [list $deck {*}$netlists] [list $deck]]
        set results {}
        set runs {}
        foreach raw $raws {
            if {$margins} {
                set result [check [dict get $netlist devices] [read_raw $raw instants]]
                lappend runs [list $raw $result $instants]
            } else {
                set result [check [dict get $netlist devices] [read_raw $raw]]
            }
            lappend results $raw $result
        }
        set found [worst $runs]
    } on error message {
        puts stderr "voltage check: $message"
        return 1
    }

    dict for {model count} [dict get $netlist unchecked] {
        puts [format "unchecked    %-32s %d" $model $count]
    }
    set total 0
    foreach {raw result} $results {
        foreach class $classes {
            if {![dict exists $result $class]} {
                puts [format "worst        %-14s no device" $class]
                continue
            }
            dict with result $class {
                puts [format "worst        %-14s %-32s %-4s %10.6g  limit %5s  margin %10.6g  point %d  %s" \
                    $class $path $quantity $value $limit $margin $point $raw]
            }
        }
        foreach violation [dict get $result violations] {
            lassign $violation path model quantity value limit point
            puts [format "violation    %-32s %-30s %-4s %10.6g  limit %5s  point %d  %s" \
                $path $model $quantity $value $limit $point $raw]
            incr total
        }
    }
    if {$margins} {
        foreach class $classes {
            if {![dict exists $found $class]} {
                puts [format "margin       %-14s no device" $class]
                continue
            }
            dict with found $class {
                if {$instant ne "op"} {
                    set instant [format %.9g $instant]
                }
                puts [format "margin       %-14s %-32s %-4s %10.6g  limit %5s  margin %10.6g  at %-12s %s" \
                    $class $path $quantity $value $limit $margin $instant $raw]
            }
        }
    }
    puts "device_voltage_violations = $total"
    return [expr {$total > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [voltage::main $argv]
}
