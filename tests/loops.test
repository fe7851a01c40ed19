# -----------------------------------------------------------------------------
# loops.test : limits of the loops study
# -----------------------------------------------------------------------------

namespace import -force tcltest::*

set loops_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $loops_root study loops run.tcl]

set loops_good {inv1_vout_error_mv 0.5 inv1_current_error_pct 1.0 inv4_current_error_pct -2.0
    p_margin_deg 75 n_margin_deg 90}

test loops-misses-none {figures within every limit miss nothing} -body {
    loops::misses $loops_good
} -result {}

test loops-misses-edges {a figure on its limit is met} -body {
    loops::misses [dict merge $loops_good {inv1_vout_error_mv -10 inv4_current_error_pct 15 p_margin_deg 60}]
} -result {}

test loops-misses-past {a figure just past each limit misses} -body {
    list \
        [loops::misses [dict merge $loops_good {inv1_vout_error_mv 10.001}]] \
        [loops::misses [dict merge $loops_good {inv1_vout_error_mv -10.001}]] \
        [loops::misses [dict merge $loops_good {inv1_current_error_pct 10.001}]] \
        [loops::misses [dict merge $loops_good {inv1_current_error_pct -10.001}]] \
        [loops::misses [dict merge $loops_good {inv4_current_error_pct 15.001}]] \
        [loops::misses [dict merge $loops_good {inv4_current_error_pct -15.001}]] \
        [loops::misses [dict merge $loops_good {p_margin_deg 59.999}]] \
        [loops::misses [dict merge $loops_good {n_margin_deg 59.999}]]
} -result {inv1_vout_error_mv inv1_vout_error_mv inv1_current_error_pct inv1_current_error_pct inv4_current_error_pct inv4_current_error_pct p_margin_deg n_margin_deg}

test loops-misses-both {two misses are both named} -body {
    loops::misses [dict merge $loops_good {inv1_vout_error_mv 12 n_margin_deg 40}]
} -result {inv1_vout_error_mv n_margin_deg}

test loops-misses-absent {a figure that is absent fails} -body {
    list [catch {loops::misses [dict remove $loops_good n_margin_deg]} message] $message
} -result {1 {loops::misses: no figure n_margin_deg}}

test loops-misses-garbled {a figure that is no number fails} -body {
    list [catch {loops::misses [dict merge $loops_good {p_margin_deg unsettled}]} message] $message
} -result {1 {loops::misses: p_margin_deg "unsettled" is not a number}}

# A loop gain L with the bulk network at k times the amplifier's output
# impedance reads Ti = L (1 + k) + k by current and Tv = L (1 + 1/k) + 1/k by
# voltage; the two combine back into L.
test loops-combine {current and voltage return ratios give the loop gain} -body {
    lassign {2.0 -1.0 0.3} lre lim k
    set ti [list [expr {$lre * (1 + $k) + $k}] [expr {$lim * (1 + $k)}]]
    set tv [list [expr {$lre * (1 + 1 / $k) + 1 / $k}] [expr {$lim * (1 + 1 / $k)}]]
    set row [lindex [loops::combine [list [list 10.0 {*}$ti]] [list [list 10.0 {*}$tv]]] 0]
    lmap value $row {format %.6g $value}
} -result {10 2 -1}

test loops-combine-rows {tables of unequal length fail} -body {
    list [catch {loops::combine {{1 1 0} {10 0.5 0}} {{1 1 0}}} message] $message
} -result {1 {loops::combine: 2 current rows against 1 voltage rows}}

test loops-combine-frequency {rows at different frequencies fail} -body {
    list [catch {loops::combine {{1 1 0}} {{2 1 0}}} message] $message
} -result {1 {loops::combine: frequency 1 against 2}}

# -----------------------------------------------------------------------------
# Rerun of a loops deck at a tighter tolerance
# -----------------------------------------------------------------------------

test loops-tolerance-missing {a folder without a loops run fails} -setup {
    set folder [makeDirectory loops_tolerance_empty]
} -body {
    list [catch {loops::tolerance $folder} message] $message
} -cleanup {
    removeDirectory loops_tolerance_empty
} -result [list 1 "loops::tolerance: no loops run in [file join [temporaryDirectory] loops_tolerance_empty]"]

test loops-tolerance-garbled {a deck that is not a loops deck fails} -setup {
    set folder [makeDirectory loops_tolerance_garbled]
    makeFile "* not a loops deck\n.end" loops.sp $folder
    makeFile "y1 vref\n0.4 0.4" loops $folder
} -body {
    list [catch {loops::tolerance $folder} message] [string match {*is not a loops deck} $message]
} -cleanup {
    removeDirectory loops_tolerance_garbled
} -result {1 1}
