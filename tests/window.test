# -----------------------------------------------------------------------------
# window.test : island IREF window and its run folder checks
# -----------------------------------------------------------------------------

namespace import -force tcltest::*

set window_study [file join [file dirname [file dirname [file normalize [info script]]]] study window]
set window_cases [file join [file dirname [file normalize [info script]]] cases window]
source [file join $window_study window.tcl]
source [file join $window_study run.tcl]
set window_pdk /opt/pdk
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set window_pdk $env(PDK_ROOT)
}

# =============================================================================
# Helpers
# =============================================================================

proc window_case {name} {
    file join $::window_cases $name
}

# Writes a run folder of every point under the scratch folder. The P sweep
# peaks at P_HIGH, so 100 pA lies inside it only when P_HIGH exceeds 100 pA.
proc window_folder {name p_high} {
    set folder [file join [tcltest::configure -tmpdir] window $name]
    file delete -force $folder
    file mkdir $folder
    foreach point [window::points] {
        set supply [lindex [window::split_point $point] 2]
        file copy [window_case n_sweep.txt] [file join $folder ${point}_n.txt]
        set channel [open [file join $folder ${point}_p.txt] w]
        puts $channel "vbulkp drain bulk"
        puts $channel [format "%.2f %g 0" [expr {$supply - 0.1}] $p_high]
        puts $channel [format "%.2f 5e-12 0" [expr {$supply + 0.9}]]
        puts $channel [format "%.2f 1e-13 0" [expr {$supply + 1.95}]]
        close $channel
    }
    return $folder
}

proc window_error {script} {
    list [catch {uplevel 1 $script} message] $message
}

# =============================================================================
# Margin
# =============================================================================

test window-margin-low-inside {low end just inside the margin} -body {
    window::holds 79.9e-12 1e-9 100e-12
} -result 1

test window-margin-low-outside {low end just outside the margin} -body {
    window::holds 80.1e-12 1e-9 100e-12
} -result 0

test window-margin-high-inside {high end just inside the margin} -body {
    window::holds 1e-15 125.1e-12 100e-12
} -result 1

test window-margin-high-outside {high end just outside the margin} -body {
    window::holds 1e-15 124.9e-12 100e-12
} -result 0

test window-margin-bounds {both bounds are included} -body {
    list [window::holds 4.0 10.0 5.0] [window::holds 1.0 6.25 5.0]
} -result {1 1}

# =============================================================================
# Window and ranges
# =============================================================================

test window-window-orders {greatest low and least high in either order} -body {
    list [window::window 1 5 2 4] [window::window 2 4 1 5]
} -result {{2 4} {2 4}}

test window-window-empty {equal or crossed ends give no window} -body {
    list [window::window 1 3 3 5] [window::window 4 5 1 3]
} -result {{} {}}

test window-range-hand {row range from three windows by hand} -body {
    set range [window::common_range {{8e-12 1e-9} {2e-12 5e-10} {4e-12 2e-9}}]
    lmap value $range {format %.4g $value}
} -result {1e-11 4e-10}

test window-range-order {row range does not depend on the order of the windows} -body {
    expr {[window::common_range {{4e-12 2e-9} {8e-12 1e-9} {2e-12 5e-10}}]
        eq [window::common_range {{2e-12 5e-10} {4e-12 2e-9} {8e-12 1e-9}}]}
} -result 1

test window-range-closed {a row with an empty window or a closed range has none} -body {
    list [window::common_range {{1e-12 1e-9} {} {1e-12 1e-9}}] \
        [window::common_range {{1e-12 1e-11} {2e-11 1e-9}}]
} -result {{} {}}

# =============================================================================
# Best IREF
# =============================================================================

test window-best-first {the first candidate holds at more points} -body {
    window::best {{1e-12 1e-10} {1e-12 1e-10} {1e-9 1e-7}} {1e-11 1e-8}
} -result {1e-11 2}

test window-best-second {the second candidate holds at more points} -body {
    window::best {{1e-12 1e-10} {1e-9 1e-7} {1e-9 1e-7}} {1e-11 1e-8}
} -result {1e-8 2}

test window-best-tie {equal counts go to the lower current in either order} -body {
    set windows {{1e-12 1e-10} {1e-9 1e-7}}
    list [window::best $windows {1e-11 1e-8}] [window::best $windows {1e-8 1e-11}]
} -result {{1e-11 1} {1e-11 1}}

test window-best-none {no candidates is an error} -body {
    window_error {window::best {{1e-12 1e-10}} {}}
} -result {1 {window::best: no candidates}}

# =============================================================================
# Sweeps
# =============================================================================

test window-ends-at-range {end currents are the samples at the range ends, not beyond} -body {
    window::ends [window::read_sweep [window_case n_sweep.txt] n 0.8] n
} -result {1e-12 2e-9 1}

test window-ends-rising {a P sweep that turns up keeps its end values and is flagged} -body {
    window::ends [window::read_sweep [window_case p_rising.txt] p 0.8] p
} -result {2e-14 5e-10 0}

test window-crossing-hand {N body voltage at 100 pA, log midpoint of 10 pA and 1 nA} -body {
    lassign [window::crossing [window::read_sweep [window_case n_sweep.txt] n 0.8] n 100e-12] status voltage
    list $status [format %.6f $voltage]
} -result {ok -0.050000}

test window-crossing-p-hand {P body voltage at 100 pA, 0.7 + ln 5 / ln 100 V} -body {
    lassign [window::crossing [window::read_sweep [window_case p_sweep.txt] p 0.8] p 100e-12] status voltage
    list $status [format %.6f $voltage] [format %.6f [expr {0.7 + log(5) / log(100)}]]
} -result {ok 1.049485 1.049485}

test window-crossing-outside {IREF outside a sweep is reported, not extrapolated} -body {
    set rows [window::read_sweep [window_case n_sweep.txt] n 0.8]
    list [window::crossing $rows n 3e-9] [window::crossing $rows n 5e-13]
} -result {{above {}} {below {}}}

test window-sweep-missing {a missing sweep file fails} -body {
    window_error {window::read_sweep [window_case n_absent.txt] n 0.8}
} -match glob -result {1 {ngspice::read_table: no file *n_absent.txt"}}

test window-sweep-short-line {a line with a value missing fails} -body {
    window_error {window::read_sweep [window_case n_short_line.txt] n 0.8}
} -match glob -result {1 {*n_short_line.txt line 3 has 2 values, expected 3}}

test window-sweep-text {a value that is not a number fails} -body {
    window_error {window::read_sweep [window_case n_text.txt] n 0.8}
} -match glob -result {1 {*n_text.txt line 3 has "1.0e-11x", not a number}}

test window-sweep-truncated {a sweep that stops short of the range end fails} -body {
    window_error {window::read_sweep [window_case n_truncated.txt] n 0.8}
} -match glob -result {1 {*n_truncated.txt spans -1.95 to 0.2 V, not the body range -1.95 to 0.3 V}}

test window-sweep-header {a header that does not match fails} -body {
    window_error {window::read_sweep [window_case n_header.txt] n 0.8}
} -match glob -result {1 {*n_header.txt line 1 has header "vbulkp drain bulk", expected "vbulkn drain bulk"}}

test window-sweep-zero {a zero drain current fails} -body {
    window_error {window::read_sweep [window_case n_zero.txt] n 0.8}
} -match glob -result {1 {*n_zero.txt drain current 0 A at -1.95 V is not positive}}

test window-sweep-wrong-supply {a P sweep read at another supply does not reach its range} -body {
    window_error {window::read_sweep [window_case p_sweep.txt] p 0.88}
} -match glob -result {1 {*p_sweep.txt spans 0.7 to 2.75 V, not the body range 0.78 to 2.83 V}}

# =============================================================================
# Run folder
# =============================================================================

test window-folder-report {a folder without a bias run reports its counts} -body {
    set report [window::report [window::load [window_folder whole 5e-11]]]
    regexp -all -inline -line {^(?:IREF \d|Best).*$} $report
} -result {{IREF 100 pA holds with margin 1.25 at 0 of 27 points.} {Best single IREF of the 1-2-5 list: 2 pA, at 27 of 27 points.}}

test window-holding-orders {points inside and outside in the grid's order, whichever end binds} -body {
    set data [dict create]
    foreach point [window::points] {
        dict set data $point window {1e-12 1e-9}
    }
    dict set data tt_-20_0.72 window {1e-10 1e-9}
    dict set data ff_110_0.88 window {1e-12 1.2e-10}
    set outside [lindex [window::holding $data 1e-10] 1]
    list [llength [lindex [window::holding $data 1e-10] 0]] $outside
} -result {25 {tt_-20_0.72 ff_110_0.88}}

test window-holding-empty {an empty window holds nothing} -body {
    set data [dict create]
    foreach point [window::points] {
        dict set data $point window {}
    }
    llength [lindex [window::holding $data 1e-10] 1]
} -result 27

test window-main-bad-current {an extra IREF that is not a positive current is refused} -body {
    set code [catch {exec [auto_execok tclsh] [file join $window_study window.tcl] [window_folder current 5e-11] -5e-11} message options]
    list $code [lindex [dict get $options -errorcode] 2] [string match {*is not a positive current*} $message]
} -result {1 2 1}

test window-folder-missing-point {a folder without one point fails} -body {
    set folder [window_folder missing 5e-11]
    file delete [file join $folder ss_27_0.72_p.txt]
    window_error {window::load $folder}
} -match glob -result {1 {window::load: no p sweep for point ss_27_0.72 *}}

test window-folder-missing-bias {a point whose loops both reach IREF needs its bias run} -body {
    window_error {window::load [window_folder bias 5e-10]}
} -match glob -result {1 {window::load: no bias run for point tt_-20_0.72 *}}

test window-main-status {the main exits 1 on a folder with a point missing} -body {
    set folder [window_folder status 5e-11]
    file delete [file join $folder ff_110_0.88_n.txt]
    set code [catch {exec [auto_execok tclsh] [file join $window_study window.tcl] $folder} message options]
    list $code [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
        [string match {*no n sweep for point ff_110_0.88*} $message]
} -result {1 CHILDSTATUS 1 1}

# =============================================================================
# Inverter probe
# =============================================================================

test window-probe-schematic {the schematic inv_1 PMOS has VPWR1 as its drain terminal} -body {
    set root [file dirname [file dirname $window_study]]
    run::probe [list [file join $root designs abbg portil_island.spice] \
        [file join $root designs abbg portil_nrep.spice] [file join $root designs abbg portil_prep.spice] \
        [file join $window_pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
} -result {m.xisland.x1.x1.msky130_fd_pr__pfet_01v8_hvt ibd}

test window-probe-flat {a flat netlist drawn source first reads ibs} -body {
    run::probe [list [window_case flat.spice]]
} -result {m.xisland.x7.msky130_fd_pr__pfet_01v8_hvt ibs}

test window-probe-twice {two candidate devices fail} -body {
    window_error {run::probe [list [window_case flat_twice.spice]]}
} -result {1 {run::probe: expected one pfet_01v8_hvt between VPWR1 and Y1, found 2}}
