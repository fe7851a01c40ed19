# -----------------------------------------------------------------------------
# run.tcl : runs the bulk limit study at the 27 points
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] limits.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] designs abbg programming.tcl]

namespace eval run {
    variable here     [file dirname [file normalize [info script]]]
    variable root     [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable parallel 3

    # operating points of the bulks, loops report section 3
    variable p_low_op  -0.067
    variable p_high_op  1.6

    # Ramp rate across the bands, in V/s for each ampere of IREF, and the
    # factor for the whole-range ramps. At tt -20 C this is 1.4 mV/s.
    variable rate       2.1e9
    variable range_rate 10
    variable steps      {sweep 4000 range 8000}

    # amplifier supply currents from VDDBB in units of IREF
    variable amplifier {p 80 n 160}

    variable limits {p_forward p_reverse n_forward n_reverse}

    # Bulk span of the operating points of each side, and the output levels
    # that keep both series switches fully on across it. The P span starts
    # 10 mV below the lowest 0.72 V operating point.
    variable spans  {p {-0.075 1.6} n {-1.62 -0.12}}
    variable idle   {p {3.2 0.1} n {-0.1 0.1}}
}

# =============================================================================
# Decks
# =============================================================================

# Triangle through the bulk voltages CORNERS at RATE as {pwl stop step}
proc run::ramp {corners rate steps} {
    set time 0.0
    set pwl [list 0 [format %.6g [lindex $corners 0]]]
    foreach from [lrange $corners 0 end-1] to [lrange $corners 1 end] {
        set time [expr {$time + abs($to - $from) / $rate}]
        lappend pwl [format %.6g $time] [format %.6g $to]
    }
    list [join $pwl] [format %.6g $time] [format %.6g [expr {$time / $steps}]]
}

proc run::deck {folder point iref netlist} {
    variable here
    variable p_low_op
    variable p_high_op
    variable rate
    variable range_rate
    variable steps
    lassign [window::split_point $point] corner temperature supply
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk $::env(PDK_ROOT)
    }
    set low [expr {$supply + $p_low_op}]
    set high [expr {$supply + $p_high_op}]
    set values [list \
        @PDK_ROOT@ $pdk @CORNER@ $corner @TEMPERATURE@ $temperature @SUPPLY@ $supply \
        @IREF@ $iref @NETLIST@ $netlist @OUTPUT@ [file join $folder $point] \
        @P_LOW_OP@ [format %.4f $low] @P_HIGH_OP@ [format %.4f $high] \
        @P_OP_STEP@ [format %.4f [expr {$high - $low}]]]

    # ramps, each starting off its limit
    set fine [expr {$rate * $iref}]
    set whole [expr {$range_rate * $fine}]
    set ramps [list \
        P_FORWARD [list [expr {$supply - 0.05}] [expr {$supply - 0.13}] [expr {$supply - 0.05}]] $fine sweep \
        P_REVERSE [list [expr {$supply + 1.6}] [expr {$supply + 2.05}] [expr {$supply + 1.6}]] $fine sweep \
        P_RANGE   [list $supply 0 3.3 $supply] $whole range \
        N_FORWARD {0 0.35 0} $fine sweep \
        N_REVERSE {-1.65 -2.0 -1.65} $fine sweep \
        N_RANGE   {-0.5 -2.5 0.5 -0.5} $whole range]
    foreach {name corners speed kind} $ramps {
        lassign [ramp $corners $speed [dict get $steps $kind]] pwl stop step
        lappend values @${name}_PWL@ $pwl @${name}_STOP@ $stop @${name}_STEP@ $step
    }

    set deck [file join $folder $point.sp]
    ngspice::fill [file join $here limits.sp] $deck $values
    return $deck
}

# =============================================================================
# Figures
# =============================================================================

# Trips and currents of POINT as a dict
proc run::figures {folder point iref} {
    variable limits
    variable amplifier
    set base [file join $folder $point]
    set supply [lindex [window::split_point $point] 2]
    set result [dict create iref $iref]
    foreach limit $limits {
        lassign [split $limit _] side which
        set trip [limits::trip_of ${base}_${side}_range.txt ${base}_${side}_$which.txt $limit]
        lassign [limits::band $limit $supply] low high
        dict set result $limit [list $trip [limits::inside $trip $low $high] [limits::margin $trip $low $high]]
    }
    variable spans
    variable idle
    foreach side {p n} {
        lassign [dict get $spans $side] low high
        if {$side eq "p"} {
            set low [expr {$supply + $low}]
            set high [expr {$supply + $high}]
        }
        lassign [limits::levels ${base}_${side}_range.txt $low $high] down upb
        lassign [dict get $idle $side] least_down most_upb
        dict set result ${side}_levels [list $down $upb [expr {$down >= $least_down && $upb <= $most_upb}]]

        set entries [limits::currents ${base}_${side}_currents.txt $side]
        if {[llength $entries] != 2} {
            error "run::figures: ${base}_${side}_currents.txt has [llength $entries] operating points, expected 2"
        }
        dict set result ${side}_currents $entries
        set largest [tcl::mathfunc::max {*}[lmap entry $entries {dict get $entry from_vddbb}]]
        dict set result ${side}_share [expr {100.0 * $largest / ([dict get $amplifier $side] * $iref)}]
    }
    return $result
}

# VALUE in pA, with a zero that ngspice gives as -0 shown as 0
proc run::picoamperes {value} {
    format %.3g [expr {$value * 1e12 + 0.0}]
}

# Markdown tables of the figures of every point in FIGURES
proc run::tables {figures} {
    variable limits
    set lines {}
    lappend lines "| Point | P forward (mV from VDD) | P reverse (V above VDD) | N forward (V) | N reverse (V) | P DOWN, UPB at op (V) | N DOWN, UPB at op (V) | Misses |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach {point result} $figures {
        set supply [lindex [window::split_point $point] 2]
        set misses {}
        foreach limit $limits {
            if {![lindex [dict get $result $limit] 1]} {
                lappend misses $limit
            }
        }
        foreach side {p n} {
            if {![lindex [dict get $result ${side}_levels] 2]} {
                lappend misses ${side}_idle
            }
        }
        set p_forward [expr {1000.0 * ([lindex [dict get $result p_forward] 0] - $supply)}]
        set p_reverse [expr {[lindex [dict get $result p_reverse] 0] - $supply}]
        lappend lines [format "| %s | %.1f | %.3f | %.3f | %.3f | %.3f, %.3f | %.3f, %.3f | %s |" $point $p_forward $p_reverse \
            [lindex [dict get $result n_forward] 0] [lindex [dict get $result n_reverse] 0] \
            {*}[lmap value [concat [lrange [dict get $result p_levels] 0 1] [lrange [dict get $result n_levels] 0 1]] {expr {abs($value) < 5e-4 ? 0.0 : $value}}] \
            [expr {[llength $misses] ? [join $misses {, }] : "none"}]]
    }
    lappend lines ""
    lappend lines "| Point | IREF (pA) | P VDDBB | P VDD | P VSS | P BULK | P share (%) | N VDDBB | N VDD | N VSS | N VSSBB | N BULK | N share (%) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach {point result} $figures {
        set cells [list $point [picoamperes [dict get $result iref]]]
        foreach side {p n} names {{from_vddbb from_vdd from_vss from_bulk} {from_vddbb from_vdd from_vss from_vssbb from_bulk}} {
            foreach name $names {
                lappend cells [join [lmap entry [dict get $result ${side}_currents] {picoamperes [dict get $entry $name]}] " / "]
            }
            lappend cells [format %.1f [dict get $result ${side}_share]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    join $lines \n
}

# =============================================================================
# Command line
# =============================================================================

proc run::main {arguments} {
    variable root
    variable parallel
    variable limits
    if {[llength $arguments] ni {1 2} || ([llength $arguments] == 2 && [lindex $arguments 1] ne "--tables")} {
        puts stderr "usage: tclsh study/limits/run.tcl RUN_FOLDER ?--tables?"
        return 2
    }
    set folder [file normalize [lindex $arguments 0]]
    set simulate [expr {[llength $arguments] == 1}]
    file mkdir $folder
    set netlist [ngspice::includes [list \
        [file join $root designs abbg portil_limit_p.spice] \
        [file join $root designs abbg portil_limit_n.spice]]]
    set table [programming::load [file join $root designs abbg programming.tsv] \
        [file join $root signoff abbg.limits.toml]]

    # runs
    set decks {}
    set irefs [dict create]
    foreach point [window::points] {
        lassign [window::split_point $point] corner temperature
        set iref [dict get [programming::lookup $table $corner $temperature] iref]
        dict set irefs $point $iref
        if {$simulate} {
            lappend decks [deck $folder $point $iref $netlist]
        }
    }
    set status 0
    if {$simulate && [catch {ngspice::batch $decks $parallel} message]} {
        puts stderr $message
        set status 1
    }

    # figures
    set figures {}
    set misses 0
    foreach point [window::points] {
        if {[catch {figures $folder $point [dict get $irefs $point]} result]} {
            puts stderr "$point: $result"
            set status 1
            continue
        }
        lappend figures $point $result
        foreach limit $limits {
            if {![lindex [dict get $result $limit] 1]} {
                incr misses
            }
        }
        foreach side {p n} {
            if {![lindex [dict get $result ${side}_levels] 2]} {
                incr misses
            }
        }
    }
    set text [tables $figures]
    append text "\n\nPoints read: [expr {[llength $figures] / 2}] of [llength [window::points]]. Misses (trips outside their band, outputs off their level at the operating points): $misses.\n"

    # worst of each limit over the points, in the band's own reference
    foreach limit $limits {
        set pairs {}
        foreach {point result} $figures {
            set supply [lindex [window::split_point $point] 2]
            lassign [limits::band $limit $supply] low
            lassign [limits::band $limit 0] relative_low relative_high
            lappend pairs [list $point [expr {[lindex [dict get $result $limit] 0] - ($low - $relative_low)}]]
        }
        if {[llength $pairs]} {
            lassign [limits::worst $pairs $relative_low $relative_high] point trip
            append text [format "Least margin of %s: %.1f mV at %s.\n" $limit \
                [expr {1000.0 * [limits::margin $trip $relative_low $relative_high]}] $point]
        }
    }
    puts $text
    set channel [open [file join $folder tables.md] w]
    puts $channel $text
    close $channel
    if {$misses} {
        set status 1
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [run::main $argv]
}
