# -----------------------------------------------------------------------------
# generator.tcl : op bench of the whole generator
# -----------------------------------------------------------------------------

namespace eval generator {
    variable here    [file dirname [file normalize [info script]]]
    variable units   64
    variable vssbb   -2.5
    variable columns {y1 vref supply1 supply4 vdd vddbb vssbb vrefsource vbulkp vbulkn
        dpfeed dnfeed iout reference dp dn sinkp sinkn biasp biasn}
}

source [file join $generator::here replica.tcl]
source [file join $generator::here voltage.tcl]

# =============================================================================
# Inputs
# =============================================================================

# Values of @D0@ to @D4@ for ngspice::fill from the programming table's
# code of LINE
proc generator::code {line} {
    set code [dict get $line code]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "generator::code: code \"$code\" is not 0 to 31"
    }
    set values {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend values @D$bit@ [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
    }
    return $values
}

# ngspice expression for the summed drain current of the devices of DEVICES
# under PREFIX whose drain is NET
proc generator::feed {devices prefix net} {
    set terms {}
    foreach device $devices {
        lassign $device path model drain
        if {[string match $prefix.* $path] && $drain eq $net} {
            lappend terms "@m.$path.m$model\[id\]"
        }
    }
    if {![llength $terms]} {
        error "generator::feed: no device under $prefix with its drain on $net"
    }
    join $terms +
}

# =============================================================================
# Figures
# =============================================================================

# Figures of one row of the op table, against the programmed IREF
proc generator::figures {row iref} {
    variable columns
    variable units
    if {!([string is double -strict $iref] && $iref > 0)} {
        error "generator::figures: IREF \"$iref\" is not a positive number"
    }
    if {[llength $row] != [llength $columns]} {
        error "generator::figures: [llength $row] values, expected [llength $columns]"
    }
    foreach name $columns value $row {
        if {![string is double -strict $value]} {
            error "generator::figures: $name \"$value\" is not a number"
        }
        set $name $value
    }
    if {!($supply1 > 0 && $supply4 > 0)} {
        error "generator::figures: load cell supply currents $supply1 and $supply4 are not both positive"
    }

    # each supply's current out of its source, load cells left out
    set vdd_ua   [expr {1e6 * (-$vdd - $supply1 - $supply4)}]
    set vddbb_ua [expr {-1e6 * $vddbb}]
    set vssbb_ua [expr {1e6 * $vssbb}]
    set vref_ua  [expr {-1e6 * $vrefsource}]
    set feed     [expr {$units * $iref}]

    dict create \
        inv1_vout_error_mv      [expr {1e3 * ($y1 - $vref)}] \
        inv1_current_error_pct  [expr {100.0 * ($supply1 / $iref - 1.0)}] \
        inv4_current_error_pct  [expr {100.0 * ($supply4 / (4.0 * $iref) - 1.0)}] \
        generator_current_ua    [expr {abs($vdd_ua) + abs($vddbb_ua) + abs($vssbb_ua) + abs($vref_ua)}] \
        inv1_current_na         [expr {1e9 * $supply1}] \
        vdd_current_ua          $vdd_ua \
        vddbb_current_ua        $vddbb_ua \
        vssbb_current_ua        $vssbb_ua \
        vref_current_ua         $vref_ua \
        dp_feed_ratio           [expr {$dpfeed / $feed}] \
        dn_feed_ratio           [expr {$dnfeed / $feed}] \
        feed_imbalance_pct      [expr {100.0 * ($dpfeed / $dnfeed - 1.0)}] \
        dac_output_v            $iout \
        dac_reference_v         $reference \
        dp_v                    $dp \
        dn_v                    $dn \
        sink_p_thin_drain_v     $sinkp \
        sink_n_thin_drain_v     $sinkn \
        sink_p_drain_v          $biasp \
        sink_n_drain_v          $biasn \
        vbulkp_v                $vbulkp \
        vbulkn_v                $vbulkn
}

# =============================================================================
# Bench
# =============================================================================

# .nodeset lines for every node of the whole generator that the loops on
# ideal feeds and the chain alone share with it, from an .op of each at
# CORNER; written to FOLDER/seed.sp, whose path it returns
proc generator::seed {corner line} {
    variable here
    set folder [dict get $corner folder]
    set loops [replica::deck loops $corner [dict get $line iref]]

    set raw  [file join $folder chain.raw]
    set deck [file join $folder chain.sp]
    ngspice::fill [file join $here chain.sp] $deck [list @HEADER@ [dict get $corner header] \
        @NETLIST@ [dict get $corner netlist] @IIN@ [format %.6e [dict get $line iin]] @RAW@ $raw {*}[code $line]]
    ngspice::batch [list $deck] 1

    set lines {}
    dict for {name values} [voltage::read_raw $raw] {
        if {[regexp {^(x[dc]\.|iout$|g$)} $name]} {
            lappend lines ".nodeset v(xabbg.$name)=[lindex $values 0]"
        } elseif {$name eq "iin"} {
            lappend lines ".nodeset v(iin)=[lindex $values 0]"
        }
    }
    set shared {vbulkp vbulkp vbulkn vbulkn dp xabbg.dp dn xabbg.dn ibp xabbg.ibp ibn xabbg.ibn}
    dict for {name values} [voltage::read_raw $loops.raw] {
        if {[string match xloops.* $name]} {
            lappend lines ".nodeset v(xabbg.xl.[string range $name 7 end])=[lindex $values 0]"
        } elseif {[dict exists $shared $name]} {
            lappend lines ".nodeset v([dict get $shared $name])=[lindex $values 0]"
        }
    }
    set path [file join $folder seed.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc generator::deck {corner line} {
    variable here
    variable columns
    variable vssbb
    set folder [dict get $corner folder]
    set output [file join $folder op]
    set deck   [file join $folder op.sp]
    set values [list @HEADER@ [dict get $corner header] @NETLIST@ [dict get $corner netlist] \
        @IIN@ [format %.6e [dict get $line iin]] @VSSBB@ $vssbb @OUTPUT@ $output \
        @RAW@ [file join $folder op.raw] @COLUMNS@ [join $columns] \
        {*}[code $line] {*}[replica::selection $corner] \
        @SEED@ [seed $corner $line]]

    # feed devices, found in the deck as filled
    ngspice::fill [file join $here op.sp] $deck [list {*}$values @DPFEED@ 0 @DNFEED@ 0]
    set devices [voltage::devices [list $deck {*}[replica::included [dict get $corner netlist]]]]
    lappend values @DPFEED@ [feed $devices xabbg.xc xabbg.dp] @DNFEED@ [feed $devices xabbg.xc xabbg.dn]
    ngspice::fill [file join $here op.sp] $deck $values
    ngspice::batch [list $deck] 1
    return $output
}

proc generator::main {} {
    variable columns
    try {
        set corner [replica::corner [array get ::env]]
        set line [replica::line $corner]
        set iref [programming::programmed [dict get $line code] [dict get $line iin]]
        set output [deck $corner $line]
        set rows [ngspice::read_table $output [join $columns] 1]
        if {[llength $rows] != 1} {
            error "generator::main: $output has [llength $rows] rows, expected 1"
        }
        replica::print [figures [lindex $rows 0] $iref]
    } on error message {
        puts stderr "op bench: $message"
        return 1
    }
    return 0
}
