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
source [file join [file dirname $generator::here] checks voltage.tcl]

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
        if {[regexp {^(x[dc]\.|iout$|g$|pg$|nf$|ng$)} $name]} {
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
    # the start-up's logic and the hold as they stand once IREF flows
    set vdd [dict get $corner vdd]
    set vddbb [dict get $corner vddbb]
    set high {x present bias on set t ready}
    set low {xb rb absent biasb biasn enn onb tb}
    foreach node $high {
        lappend lines ".nodeset v(xabbg.xs.$node)=$vdd"
    }
    foreach node $low {
        lappend lines ".nodeset v(xabbg.xs.$node)=0"
    }
    lappend lines ".nodeset v(xabbg.en)=$vdd v(xabbg.xl.xh.enb)=0 v(xabbg.xl.xh.hold)=0 v(xabbg.xl.xh.holdb)=$vddbb"
    foreach node {lb1 lb2 lb3} {
        lappend lines ".nodeset v(xabbg.xl.xh.$node)=$vddbb"
    }
    lappend lines ".nodeset v(xabbg.xl.xh.gate)=0 v(xabbg.xl.xh.sink)=$generator::vssbb"
    set path [file join $folder seed.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Runs the op deck at CORNER for the table's LINE, seeded with the enable
# held at ENABLE (an ngspice expression), and returns its output table
proc generator::deck {corner line {enable "{vdd}"}} {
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
    ngspice::fill [file join $here op.sp] $deck [list {*}$values @DPFEED@ 0 @DNFEED@ 0 @FORCE@ ""]
    set devices [voltage::devices [list $deck {*}[replica::included [dict get $corner netlist]]]]
    lappend values @DPFEED@ [feed $devices xabbg.xc xabbg.dp] @DNFEED@ [feed $devices xabbg.xc xabbg.dn]

    # The enable latch makes the whole generator's .op fall back to a
    # pseudo-transient at tt -20 C 0.72 V, which starts from the hold. The
    # generator with its enable held by a source converges, and every node
    # of it seeds the free run.
    set forced [file join $folder forced]
    ngspice::fill [file join $here op.sp] $forced.sp [dict replace $values \
        @OUTPUT@ $forced @RAW@ $forced.raw @FORCE@ "vforce xabbg.en 0 $enable"]
    ngspice::batch [list $forced.sp] 1
    set lines {}
    dict for {name values_at} [voltage::read_raw $forced.raw] {
        lappend lines ".nodeset v($name)=[lindex $values_at 0]"
    }
    set seed [file join $folder seed_forced.sp]
    set channel [open $seed w]
    puts $channel [join $lines \n]
    close $channel

    ngspice::fill [file join $here op.sp] $deck [dict replace $values @SEED@ $seed @FORCE@ ""]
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
