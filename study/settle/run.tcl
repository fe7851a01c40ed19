# -----------------------------------------------------------------------------
# run.tcl : runs the loop settle study on the extracted island
# -----------------------------------------------------------------------------

namespace eval settle_run {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    variable corners      {tt ss ff}
    variable temperatures {-20 27 110}
    variable supplies     {0.72 0.8 0.88}
    variable loops        {p n}
    variable forms        {a b c}

    variable units       64
    variable capacitance 3e-12
    variable slope       1.3
    variable margin      60
    variable gains       {}
    variable resistances {0}

    variable parallel 7
}

source [file join $settle_run::here settle.tcl]
source [file join $settle_run::root benches ngspice.tcl]
source [file join $settle_run::root designs abbg programming.tcl]

# normalised gm from 0.01 to 100000 per volt and zero resistor from 1 mV to
# 1000 V, both at six steps a decade
for {set step -12} {$step <= 30} {incr step} {
    lappend settle_run::gains [format %.4g [expr {pow(10, $step / 6.0)}]]
}
for {set step -18} {$step <= 18} {incr step} {
    lappend settle_run::resistances [format %.4g [expr {pow(10, $step / 6.0)}]]
}

# =============================================================================
# Forms
# =============================================================================

# Error nodes of LOOP in FORM, as the two nodes of the error voltage
proc settle_run::error_nodes {form loop} {
    set drain [dict get {p dp n dn} $loop]
    switch -- $form {
        a - c   { list $drain vref }
        b       { list $drain ${drain}r }
        default { error "settle_run::error_nodes: no form \"$form\"" }
    }
}

# Netlist lines that FORM adds to the island. Each dummy drain is biased at
# VREF through a resistor that tracks IREF and matches the replica's own
# output resistance (gds/Id of about 1 per volt for P and 2 for N), so the
# bulk reaches both inputs through the same impedance. An ideal current
# cancels the dummy's leakage, so the input sits at VREF without offset.
proc settle_run::form_lines {form} {
    switch -- $form {
        a {
            return "* error from the replica drain"
        }
        b {
            return [join {
                "* matched off arrays on the reference inputs"
                "xdummyp dpr     vdd     vdd     vbulkp  portil_prep"
                "rbiasp  dpr     vref    {1.0/(units*iref)}"
                "ileakp  dpr     0       dc 0"
                "xdummyn dnr     vss     vss     vbulkn  portil_nrep"
                "rbiasn  dnr     vref    {0.5/(units*iref)}"
                "ileakn  dnr     0       dc 0"
            } \n]
        }
        c {
            return [join {
                "* common-gate devices hold each drain at VREF"
                "gcgp    dp      0       dp      vref    {gcg}"
                "gcgn    dn      0       dn      vref    {gcg}"
            } \n]
        }
        default {
            error "settle_run::form_lines: no form \"$form\""
        }
    }
}

# Control lines that set the leakage currents of form b after the first
# operating point
proc settle_run::cancel_lines {form} {
    if {$form ne "b"} {
        return "* no reference input to bias"
    }
    join {
        "repeat 3"
        "let leakp = @ileakp\[dc\] + (v(dpr) - v(vref)) / @rbiasp\[resistance\]"
        "alter ileakp dc = \$&leakp"
        "let leakn = @ileakn\[dc\] + (v(dnr) - v(vref)) / @rbiasn\[resistance\]"
        "alter ileakn dc = \$&leakn"
        "op"
        "end"
    } \n
}

# Small-signal gm of a common-gate device carrying 64 x IREF in weak inversion
proc settle_run::cg_gm {iref temperature} {
    variable units
    variable slope
    set thermal [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
    expr {$units * $iref / ($slope * $thermal)}
}

# =============================================================================
# Decks
# =============================================================================

proc settle_run::pdk {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc settle_run::common {corner temperature supply iref form netlist} {
    variable capacitance
    list @PDK_ROOT@ [pdk] @CORNER@ $corner @TEMPERATURE@ $temperature @SUPPLY@ $supply \
        @IREF@ [format %.6g $iref] @CBULK@ $capacitance \
        @GCG@ [format %.6g [cg_gm $iref $temperature]] \
        @FORM@ [form_lines $form] @CANCEL@ [cancel_lines $form] @NETLIST@ $netlist
}

proc settle_run::ac_deck {folder corner temperature supply iref loop form netlist} {
    variable here
    set name ${corner}_${temperature}_${supply}_${loop}_$form
    set bulk [dict get {p vbulkp n vbulkn} $loop]
    set other [dict get {p vbulkn n vbulkp} $loop]
    lassign [error_nodes $form $loop] plus minus
    set values [concat [common $corner $temperature $supply $iref $form $netlist] [list \
        @BULK@ $bulk @OTHER@ $other @ERROR@ "v($plus) - v($minus)" \
        @OUTPUT@ [file join $folder $name]]]
    set deck [file join $folder $name.sp]
    ngspice::fill [file join $here ac.sp] $deck $values
    return $deck
}

proc settle_run::step_deck {folder corner temperature supply iref form gain resistance stop initial netlist} {
    variable here
    variable units
    set name ${corner}_${temperature}_${supply}_$form
    set rzero [expr {$resistance > 0 ? $resistance / ($units * $iref) : 1.0}]
    set values [concat [common $corner $temperature $supply $iref $form $netlist] [list \
        @VBULKP@ [dict get $initial vbulkp] @VBULKN@ [dict get $initial vbulkn] @HALF@ [expr {$supply / 2.0}] \
        @GM@ [format %.6g [expr {$gain * $units * $iref}]] @RZERO@ [format %.6g $rzero] \
        @ERRORP@ [error_nodes $form p] @ERRORN@ [error_nodes $form n] \
        @STEP@ [format %.8g [expr {0.1 * $units * $iref}]] @WIDTH@ [format %.6g [expr {$stop / 2000.0}]] @STOP@ [format %.6g $stop] \
        @TSTEP@ [format %.6g [expr {$stop / 4000.0}]] @TMAX@ [format %.6g [expr {$stop / 2000.0}]] \
        @OUTPUT@ [file join $folder $name]]]
    set deck [file join $folder $name.sp]
    ngspice::fill [file join $here step.sp] $deck $values
    return $deck
}

# =============================================================================
# Picks
# =============================================================================

# Supply of the least gain0 among {supply gain0} PAIRS; ties go to the lower
# supply
proc settle_run::lowest {pairs} {
    if {![llength $pairs]} {
        error "settle_run::lowest: no supplies"
    }
    set best {}
    foreach pair $pairs {
        lassign $pair supply gain
        if {![string is double -strict $supply] || ![string is double -strict $gain]} {
            error "settle_run::lowest: \"$pair\" is not {supply gain0}"
        }
        if {$best eq "" || $gain < [lindex $best 1]
                || ($gain == [lindex $best 1] && $supply < [lindex $best 0])} {
            set best [list $supply $gain]
        }
    }
    lindex $best 0
}

# Form of the fewest loops left unsettled, then of the least slowest time
# among the settled ones, from {form unsettled time} ENTRIES; ties go to the
# first in alphabetical order
proc settle_run::fastest {entries} {
    if {![llength $entries]} {
        error "settle_run::fastest: no forms"
    }
    set best {}
    foreach entry [lsort -index 0 $entries] {
        if {[llength $entry] != 3} {
            error "settle_run::fastest: \"$entry\" is not {form unsettled time}"
        }
        lassign $entry form unsettled time
        if {![string is integer -strict $unsettled] || ![string is double -strict $time]} {
            error "settle_run::fastest: \"$entry\" is not {form unsettled time}"
        }
        if {$best eq "" || $unsettled < [lindex $best 1]
                || ($unsettled == [lindex $best 1] && $time < [lindex $best 2])} {
            set best [list $form $unsettled $time]
        }
    }
    lindex $best 0
}

# =============================================================================
# Study
# =============================================================================

proc settle_run::main {arguments} {
    variable root
    variable corners
    variable temperatures
    variable supplies
    variable loops
    variable forms
    variable gains
    variable resistances
    variable capacitance
    variable margin
    variable parallel

    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh run.tcl RUN_FOLDER ISLAND PREP NREP"
        return 2
    }
    set folder [file normalize [lindex $arguments 0]]
    set files [lmap path [lrange $arguments 1 end] {file normalize $path}]
    if {[catch {ngspice::includes $files} netlist]} {
        puts stderr $netlist
        return 1
    }
    file mkdir $folder
    set table [programming::load [file join $root designs abbg programming.tsv] \
        [file join $root signoff abbg.limits.toml]]

    # AC runs
    set decks {}
    foreach corner $corners {
        foreach temperature $temperatures {
            set iref [dict get [programming::lookup $table $corner $temperature] iref]
            foreach supply $supplies {
                foreach loop $loops {
                    foreach form $forms {
                        lappend decks [ac_deck $folder $corner $temperature $supply $iref $loop $form $netlist]
                    }
                }
            }
        }
    }
    # point of the plan's schematic transfer study, 0.5 pA a unit
    set compare [file join $folder compare]
    file mkdir $compare
    lappend decks [ac_deck $compare tt -20 0.8 0.5e-12 p a $netlist]
    ngspice::batch $decks $parallel

    # transfers and slowest supply of each row and loop
    set report {}
    set data [dict create]
    set slowest [dict create]
    lappend report "Bulk to drain transfer, form a (V/V and Hz)"
    lappend report [format "%-8s %5s %5s %4s %8s %10s %10s %10s %10s %10s" corner temp vdd loop gain0 \
        -3dB 45deg pole zero zero/pole]
    foreach corner $corners {
        foreach temperature $temperatures {
            set iref [dict get [programming::lookup $table $corner $temperature] iref]
            foreach loop $loops {
                set pairs {}
                foreach supply $supplies {
                    foreach form $forms {
                        set name ${corner}_${temperature}_${supply}_${loop}_$form
                        dict set data $form $name [list $name [settle::read_ac [file join $folder ${name}_ac.txt]] $iref]
                    }
                    set figures [settle::transfer [lindex [dict get $data a ${corner}_${temperature}_${supply}_${loop}_a] 1]]
                    dict with figures {
                        set ratio [expr {$zero eq "" ? "-" : [format %.3g [expr {$zero / $pole}]]}]
                        lappend report [format "%-8s %5s %5s %4s %8.3g %10.4g %10s %10.4g %10s %10s" \
                            $corner $temperature $supply $loop $gain0 $edge \
                            [expr {$reading eq "" ? "none" : [format %.4g $reading]}] $pole \
                            [expr {$zero eq "" ? "none" : [format %.4g $zero]}] $ratio]
                    }
                    lappend pairs [list $supply [dict get $figures gain0]]
                }
                dict set slowest ${corner}_${temperature}_$loop [lowest $pairs]
            }
        }
    }

    set figures [settle::transfer [settle::read_ac [file join $compare tt_-20_0.8_p_a_ac.txt]]]
    dict with figures {
        lappend report "" "Plan's point, tt -20 0.8 p at 0.5 pA a unit: gain0 [format %.4g $gain0],\
            -3 dB [format %.4g $edge] Hz, 45 degrees at [format %.4g $reading] Hz,\
            pole [format %.4g $pole] Hz, zero [format %.4g $zero] Hz"
    }

    # forms
    set choices [dict create]
    foreach form $forms {
        set datasets [dict values [dict get $data $form]]
        if {[catch {settle::choose $datasets $gains $resistances $capacitance $margin} choice]} {
            lappend report "" "Form $form: $choice"
            continue
        }
        dict set choices $form $choice
    }
    lappend report "" "Forms at the slowest supply of each row and loop (Hz, degrees, us)"
    set header [format "%-8s %5s %4s %5s" corner temp loop vdd]
    foreach form $forms {
        append header [format "  %9s %6s %8s" "fc $form" "pm $form" "t $form"]
    }
    lappend report $header
    foreach corner $corners {
        foreach temperature $temperatures {
            foreach loop $loops {
                set supply [dict get $slowest ${corner}_${temperature}_$loop]
                set line [format "%-8s %5s %4s %5s" $corner $temperature $loop $supply]
                foreach form $forms {
                    if {![dict exists $choices $form]} {
                        append line [format "  %9s %6s %8s" - - -]
                        continue
                    }
                    lassign [dict get $choices $form figures ${corner}_${temperature}_${supply}_${loop}_$form] fc pm time
                    append line [format "  %9.4g %6.1f %8.4g" $fc $pm [expr {$time * 1e6}]]
                }
                lappend report $line
            }
        }
    }
    lappend report "" [format "%-5s %8s %8s %9s %8s  %s" form g r "min pm" "t (us)" slowest]
    set pairs {}
    dict for {form choice} $choices {
        set least 180
        dict for {name figure} [dict get $choice figures] {
            set least [expr {min($least, [lindex $figure 1])}]
        }
        lappend report [format "%-5s %8.4g %8.4g %9.1f %8.4g  %s" $form [dict get $choice g] \
            [dict get $choice r] $least [expr {[dict get $choice time] * 1e6}] [dict get $choice worst]]
        lappend pairs [list $form [dict get $choice time]]
    }
    if {![llength $pairs]} {
        lappend report "" "No form keeps $margin degrees at every point."
        write_report $folder $report
        return 1
    }

    # feed steps in every form
    set decks {}
    set steps {}
    dict for {form choice} $choices {
        foreach corner $corners {
            foreach temperature $temperatures {
                set iref [dict get [programming::lookup $table $corner $temperature] iref]
                set runs [dict create]
                foreach loop $loops {
                    dict lappend runs [dict get $slowest ${corner}_${temperature}_$loop] $loop
                }
                dict for {supply members} $runs {
                    set longest 0
                    foreach loop $loops {
                        set time [lindex [dict get $choice figures ${corner}_${temperature}_${supply}_${loop}_$form] 2]
                        set longest [expr {max($longest, $time)}]
                    }
                    set stop [expr {40 * $longest}]
                    set initial [settle::read_final [file join $folder ${corner}_${temperature}_${supply}_p_${form}_final.txt]]
                    lappend decks [step_deck $folder $corner $temperature $supply $iref $form \
                        [dict get $choice g] [dict get $choice r] $stop $initial $netlist]
                    lappend steps [list $form $corner $temperature $supply $members [expr {$stop / 2000.0}]]
                }
            }
        }
    }
    ngspice::batch $decks $parallel

    # step against linear estimate
    set times [dict create]
    set worst [dict create]
    foreach step $steps {
        lassign $step form corner temperature supply members width
        set name ${corner}_${temperature}_${supply}_$form
        set final [settle::read_final [file join $folder ${name}_final.txt]]
        foreach loop $members {
            set bulk [dict get {p vbulkp n vbulkn} $loop]
            set linear [lindex [dict get $choices $form figures ${corner}_${temperature}_${supply}_${loop}_$form] 2]
            if {![dict exists $worst $form]} {
                dict set worst $form {0 0.0}
            }
            lassign [dict get $worst $form] unsettled slowest
            if {[catch {settle::step_time [file join $folder ${name}_step.txt] $bulk \
                    [dict get $final $bulk] [expr {1.05 * $width}]} time]} {
                lappend report "" "Form $form, $name $loop: $time"
                set time Inf
                incr unsettled
            } else {
                set slowest [expr {max($slowest, $time)}]
            }
            dict set worst $form [list $unsettled $slowest]
            dict set times ${corner}_${temperature}_$loop $form [list $linear $time]
        }
    }
    lappend report "" "Feed step of 10% against the linear estimate (us), not settled within 40 estimates shown as Inf"
    set header [format "%-8s %5s %4s" corner temp loop]
    dict for {form choice} $choices {
        append header [format "  %9s %9s" "lin $form" "step $form"]
    }
    lappend report $header
    foreach corner $corners {
        foreach temperature $temperatures {
            foreach loop $loops {
                set line [format "%-8s %5s %4s" $corner $temperature $loop]
                dict for {form choice} $choices {
                    lassign [dict get $times ${corner}_${temperature}_$loop $form] linear time
                    append line [format "  %9.4g %9.4g" [expr {$linear * 1e6}] [expr {$time * 1e6}]]
                }
                lappend report $line
            }
        }
    }

    # fastest form by its steps
    lappend report "" [format "%-5s %10s %14s" form unsettled "slowest (us)"]
    dict for {form entry} $worst {
        lassign $entry unsettled slowest
        lappend report [format "%-5s %10d %14.4g" $form $unsettled [expr {$slowest * 1e6}]]
    }
    set chosen [fastest [lmap form [dict keys $worst] {list $form {*}[dict get $worst $form]}]]
    lappend report "" "Chosen form: $chosen"
    write_report $folder $report
    return 0
}

proc settle_run::write_report {folder lines} {
    set channel [open [file join $folder summary.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [settle_run::main $argv]
}
