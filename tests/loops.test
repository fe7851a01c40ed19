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

# reference drains after a release
set loops_reference {{0 0.40 0.40} {1e-5 0.43 0.40} {2e-5 0.402 0.40} {3e-5 0.4004 0.40} {4e-5 0.4001 0.40}}

test loops-reference-return {largest distance, last time outside the band and end offset} -body {
    lassign [loops::reference $loops_reference 5e-6 1e-3] largest last end
    list [format %.4f $largest] $last [format %.4f $end]
} -result {0.0300 2e-5 0.0001}

test loops-reference-from {samples before FROM are left out} -body {
    lassign [loops::reference $loops_reference 1.5e-5 1e-3] largest last end
    list [format %.4f $largest] $last
} -result {0.0020 2e-5}

test loops-reference-band {a drain just past the band counts, one on it does not} -body {
    list \
        [lindex [loops::reference {{0 0.4 0.4} {1e-6 0.4011 0.4} {2e-6 0.4 0.4}} 0 1e-3] 1] \
        [lindex [loops::reference {{0 0.4 0.4} {1e-6 0.4009 0.4} {2e-6 0.4 0.4}} 0 1e-3] 1]
} -result {1e-6 0}

test loops-reference-sign {the larger distance wins in either order and keeps its sign} -body {
    list \
        [format %.3f [lindex [loops::reference {{0 0.41 0.4} {1e-6 0.38 0.4}} 0 1e-3] 0]] \
        [format %.3f [lindex [loops::reference {{0 0.38 0.4} {1e-6 0.41 0.4}} 0 1e-3] 0]]
} -result {-0.020 -0.020}

test loops-reference-empty {no sample after FROM fails} -body {
    list [catch {loops::reference $loops_reference 1 1e-3} message] $message
} -result {1 {loops::reference: no samples at or after 1 s}}

test loops-reference-garbled {a row that is not three numbers fails} -body {
    list [catch {loops::reference {{0 0.4 0.4} {1e-6 x 0.4}} 0 1e-3} message] $message
} -result {1 {loops::reference: row "1e-6 x 0.4" is not three numbers}}

# drain window share
test loops-window-share {the largest follower over 64 x IREF, either order} -body {
    list \
        [format %.3f [loops::window_share {1e-12 -3e-12 0 2e-12} 1e-10]] \
        [format %.3f [loops::window_share {2e-12 0 -3e-12 1e-12} 1e-10]]
} -result {0.047 0.047}

test loops-window-share-limit {0.3% of 64 x IREF, just over and just under} -body {
    list \
        [expr {[loops::window_share {1.921e-10 0 0 0} 1e-9] > 0.3}] \
        [expr {[loops::window_share {1.919e-10 0 0 0} 1e-9] > 0.3}]
} -result {1 0}

test loops-window-share-garbled {a missing or garbled current fails} -body {
    list \
        [catch {loops::window_share {1e-12 2e-12 3e-12} 1e-10}] \
        [catch {loops::window_share {1e-12 2e-12 3e-12 nan} 1e-10}] \
        [catch {loops::window_share {1e-12 2e-12 3e-12 4e-12} 0}]
} -result {1 1 1}

test loops-window-missing {a folder without a loops deck fails} -setup {
    set folder [makeDirectory loops_window_missing]
} -body {
    list [catch {loops::window_currents $folder} message] [string match "*no loops deck*" $message]
} -cleanup {
    removeDirectory loops_window_missing
} -result {1 1}
