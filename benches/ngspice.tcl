# -----------------------------------------------------------------------------
# ngspice.tcl : decks, batch runs and output tables
# -----------------------------------------------------------------------------

namespace eval ngspice {
    variable running  0
    variable failures {}
}

# Writes TEMPLATE to OUTPUT with the @TOKEN@ pairs of VALUES replaced
proc ngspice::fill {template output values} {
    set channel [open $template]
    set text [read $channel]
    close $channel
    set text [string map $values $text]
    if {[regexp {@[A-Z_]+@} $text token]} {
        error "ngspice::fill: $template left $token unfilled"
    }
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

# Include lines for the netlists at PATHS, each of which must exist
proc ngspice::includes {paths} {
    set lines {}
    foreach path $paths {
        set path [file normalize $path]
        if {![file isfile $path]} {
            error "ngspice::includes: no netlist \"$path\""
        }
        lappend lines [format {.include "%s"} $path]
    }
    join $lines \n
}

# Runs DECKS, PARALLEL at a time with one thread each, and fails naming
# every deck whose run failed
proc ngspice::batch {decks parallel} {
    variable running
    variable failures
    set ::env(OMP_NUM_THREADS) 1
    set failures {}
    foreach deck $decks {
        while {$running >= $parallel} {
            vwait ngspice::running
        }
        start $deck
    }
    while {$running > 0} {
        vwait ngspice::running
    }
    if {[llength $failures]} {
        error "ngspice::batch: ngspice failed on [join $failures {, }]"
    }
}

proc ngspice::start {deck} {
    variable running
    set log [file rootname $deck].log
    file delete $log

    # ngspice writes model notes into its working folder
    set working [pwd]
    cd [file dirname $deck]
    set channel [open |[list ngspice -b $deck 2>@1] r]
    cd $working
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ngspice::collect $channel $deck $log]
    incr running
}

proc ngspice::collect {channel deck log} {
    variable running
    variable failures
    set text [read $channel]
    set output [open $log a]
    puts -nonewline $output $text
    close $output
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1

    # ngspice can give up on an operating point and still exit with 0
    set input [open $log]
    set text [read $input]
    close $input
    if {[catch {close $channel}] || [regexp -line {^Error|[Ee]rror:|doAnalyses|aborted|[Ss]ingular|too small|no such command} $text]
            || [regexp {source stepping failed\n(?!Note: Transient op started\nNote: Transient op finished successfully)} $text]} {
        lappend failures $deck
    }
    incr running -1
}

# =============================================================================
# Output tables
# =============================================================================

# Reads a table with a header line of exactly COLUMNS and at least LEAST
# data rows, and returns its rows.
proc ngspice::read_table {path columns least} {
    if {![file isfile $path]} {
        error "ngspice::read_table: no file \"$path\""
    }
    set channel [open $path]
    set text [string trimright [read $channel]]
    close $channel
    if {$text eq ""} {
        error "ngspice::read_table: $path is empty"
    }

    set lines [split $text \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "ngspice::read_table: $path line 1 has header \"$header\", expected \"$columns\""
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "ngspice::read_table: $path line $number has [llength $fields] values, expected [llength $columns]"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "ngspice::read_table: $path line $number has \"$field\", not a number"
            }
        }
        lappend rows [lmap field $fields {expr {double($field)}}]
    }
    if {[llength $rows] < $least} {
        error "ngspice::read_table: $path has [llength $rows] data rows, expected at least $least"
    }
    return $rows
}
