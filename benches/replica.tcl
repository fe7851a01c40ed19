# -----------------------------------------------------------------------------
# replica.tcl : loops and loop benches of the replica loops
# -----------------------------------------------------------------------------

namespace eval replica {
    variable here    [file dirname [file normalize [info script]]]
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable units   64
    variable vssbb   -2.5
    variable columns {
        loops {y1 vref supply1 supply4 junction vdd vddbb vssbb vbulkp vbulkn dp dpref dn dnref}
        loop  {frequency gain gain}
    }
}

source [file join $replica::here ngspice.tcl]
source [file join $replica::here loopgain.tcl]
source [file join $replica::here netlist.tcl]
source [file join $replica::root designs abbg programming.tcl]

# =============================================================================
# Corner
# =============================================================================

# The corner that signoff runs, as a dict of process, temperature, vdd,
# vddbb, header, netlist and folder, from the SIGNOFF_ variables of ENVIRONMENT
proc replica::corner {environment} {
    set names {
        process     SIGNOFF_PROCESS
        temperature SIGNOFF_TEMP
        vdd         SIGNOFF_VDD
        vddbb       SIGNOFF_VDDBB
        header      SIGNOFF_HEADER
        netlist     SIGNOFF_NETLIST
        folder      SIGNOFF_DIR
    }
    set corner [dict create]
    dict for {key name} $names {
        if {![dict exists $environment $name] || [string trim [dict get $environment $name]] eq ""} {
            error "replica::corner: $name is not set"
        }
        dict set corner $key [string trim [dict get $environment $name]]
    }
    foreach key {temperature vdd vddbb} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "replica::corner: $key \"[dict get $corner $key]\" is not a number"
        }
    }
    foreach key {header netlist} {
        if {![file isfile [dict get $corner $key]]} {
            error "replica::corner: no $key file \"[dict get $corner $key]\""
        }
    }
    if {![file isdirectory [dict get $corner folder]]} {
        error "replica::corner: no run folder \"[dict get $corner folder]\""
    }
    return $corner
}

# The programming table's line for the process and temperature of CORNER
proc replica::line {corner} {
    variable root
    set table [programming::load [file join $root designs abbg programming.tsv] \
        [file join $root signoff abbg.limits.toml]]
    programming::lookup $table [dict get $corner process] [dict get $corner temperature]
}

# IREF of the programming table's line for CORNER
proc replica::iref {corner} {
    dict get [line $corner] iref
}

# Values of the bias selection bits of CORNER, as @SP0@ @SP1@ @SN0@ @SN1@
# pairs for ngspice::fill; the ratios come from the programming table
# unless CORNER holds ratio_p or ratio_n
proc replica::selection {corner} {
    set line [line $corner]
    set values {}
    foreach side {p n} {
        set ratio [expr {[dict exists $corner ratio_$side] ? [dict get $corner ratio_$side] : [dict get $line ratio_$side]}]
        lassign [programming::bits $ratio] high low
        set key [string toupper $side]
        lappend values @S${key}0@ [expr {$low ? "{vdd}" : 0}] @S${key}1@ [expr {$high ? "{vdd}" : 0}]
    }
    return $values
}

# NETLIST and every file that it includes, at any depth
proc replica::included {netlist} {
    set found {}
    set pending [list [file normalize $netlist]]
    while {[llength $pending]} {
        set pending [lassign $pending path]
        if {$path in $found} {
            continue
        }
        if {![file isfile $path]} {
            error "replica::included: no netlist \"$path\""
        }
        lappend found $path
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach {line name} [regexp -all -inline -line -nocase {^\s*\.include\s+"?([^"\s]+)"?} $text] {
            lappend pending [file normalize [file join [file dirname $path] $name]]
        }
    }
    return $found
}

# Device path and VPWR-side junction of the inv_1 PMOS under xloops.xi
proc replica::probe {netlist} {
    lassign [run::probe [included $netlist] xloops.xi] path junction
    list @$path $junction
}

# =============================================================================
# Figures
# =============================================================================

# Figures of the loops bench from one row of its output table, at IREF
proc replica::loops_figures {row iref} {
    variable columns
    if {!([string is double -strict $iref] && $iref > 0)} {
        error "replica::loops_figures: IREF \"$iref\" is not a positive number"
    }
    set names [dict get $columns loops]
    if {[llength $row] != [llength $names]} {
        error "replica::loops_figures: [llength $row] values, expected [llength $names]"
    }
    foreach name $names value $row {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "replica::loops_figures: $name \"$value\" is not a number"
        }
        set $name $value
    }
    if {!($supply1 > 0)} {
        error "replica::loops_figures: inv_1 supply current $supply1 is not positive"
    }

    # supply currents drawn by the loops, load cells and feeds left out
    dict create \
        inv1_vout_error_mv      [expr {1e3 * ($y1 - $vref)}] \
        inv1_current_error_pct  [expr {100.0 * ($supply1 / $iref - 1.0)}] \
        inv4_current_error_pct  [expr {100.0 * ($supply4 / (4.0 * $iref) - 1.0)}] \
        vdd_current_ua          [expr {1e6 * (-$vdd - $supply1 - $supply4)}] \
        vddbb_current_ua        [expr {-1e6 * $vddbb}] \
        vssbb_current_ua        [expr {1e6 * $vssbb}] \
        vbulkp_v                $vbulkp \
        vbulkn_v                $vbulkn \
        dp_offset_mv            [expr {1e3 * ($dp - $dpref)}] \
        dn_offset_mv            [expr {1e3 * ($dn - $dnref)}] \
        junction_share_pct      [expr {100.0 * abs($junction) / $supply1}]
}

# Crossover and phase margin of a loop gain table, rows {frequency re im}
proc replica::margin {rows} {
    set found [settle::crossover $rows]
    list [dict get $found fc] [dict get $found pm]
}

# Prints FIGURES as signoff reads them
proc replica::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# =============================================================================
# Benches
# =============================================================================

proc replica::deck {name corner iref} {
    variable here
    variable vssbb
    set folder [dict get $corner folder]
    set output [file join $folder $name]
    set values [list @HEADER@ [dict get $corner header] @NETLIST@ [dict get $corner netlist] \
        @IREF@ [format %.6e $iref] @VSSBB@ $vssbb @SOURCES@ [file join $here sources.sp] \
        @OUTPUT@ $output {*}[selection $corner]]
    if {$name eq "loops"} {
        lassign [probe [dict get $corner netlist]] path junction
        lappend values @PROBE@ $path @JUNCTION@ $junction
    }
    set deck [file join $folder $name.sp]
    ngspice::fill [file join $here $name.sp] $deck $values
    ngspice::batch [list $deck] 1
    return $output
}

proc replica::main {name} {
    variable columns
    try {
        set corner [corner [array get ::env]]
        set iref [iref $corner]
        set output [deck $name $corner $iref]
        if {$name eq "loops"} {
            set rows [ngspice::read_table $output [dict get $columns loops] 1]
            if {[llength $rows] != 1} {
                error "replica::main: $output has [llength $rows] rows, expected 1"
            }
            print [loops_figures [lindex $rows 0] $iref]
        } else {
            set figures [dict create]
            set margins {}
            foreach loop {p n} {
                set rows [ngspice::read_table ${output}_$loop.txt [dict get $columns loop] 10]
                lassign [margin $rows] fc pm
                dict set figures ${loop}_crossover_hz $fc
                dict set figures ${loop}_margin_deg $pm
                lappend margins $pm
            }
            print $figures

            # one name for both loops, each value judged by the margin rows
            foreach pm $margins {
                puts [format "margin_deg = %.6g" $pm]
            }
        }
    } on error message {
        puts stderr "$name bench: $message"
        return 1
    }
    return 0
}
