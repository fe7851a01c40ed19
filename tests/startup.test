# -----------------------------------------------------------------------------
# startup.test : startup bench figures of the generator
# -----------------------------------------------------------------------------

namespace import -force tcltest::*

set startup_root  [file dirname [file dirname [file normalize [info script]]]]
set startup_cases [file join $startup_root tests cases startup]
source [file join $startup_root benches startup.tcl]

# =============================================================================
# Helpers
# =============================================================================

proc startup_case {name} {
    file join $::startup_cases $name
}

proc startup_error {script} {
    list [catch {uplevel 1 $script} message] $message
}

# "ok" when VALUE lies within the fraction TOLERANCE of EXPECTED
proc startup_near {value expected tolerance} {
    if {$value ne "" && abs($value / double($expected) - 1.0) <= $tolerance} {
        return ok
    }
    return "$value not within $tolerance of $expected"
}

# Short run of five rows at 25 us, the supply up and both bulks moving
# inside the body range, settled by 50 us
set startup_length 100e-6
set startup_times  {0 25e-6 50e-6 75e-6 100e-6}
set startup_finals {vbulkp 2.2 vbulkn -0.4 iref 100e-12}
set startup_base {
    vdd    {1.8    1.8     1.8      1.8      1.8}
    vbulkp {2.0    2.3     2.2      2.2      2.2}
    vbulkn {-0.2   -0.5    -0.4     -0.4     -0.4}
    en     {0      1.8     1.8      1.8      1.8}
    iref   {0      80e-12  100e-12  100e-12  100e-12}
}

# Table of the short run with the columns named in ARGS put in place
proc startup_table {args} {
    set table [dict create]
    dict for {name values} [dict merge $::startup_base $args] {
        dict set table $name [lmap time $::startup_times value $values {list $time $value}]
    }
    return $table
}

# Figures of the short run with the columns named in ARGS put in place
proc startup_figures {args} {
    startup::figures [startup_table {*}$args] $::startup_finals $::startup_length
}

# FIGURES named by NAMES, each to 6 digits
proc startup_pick {figures args} {
    lmap name $args {format %.6g [dict get $figures $name]}
}

# Margins of the short run with the columns named in ARGS put in place,
# to a tenth of a millivolt
proc startup_margins {args} {
    set figures [startup_figures {*}$args]
    lmap name {bulk_gap_min_v forward_margin_v reverse_margin_v} {
        format %.4f [dict get $figures $name]
    }
}

# Table sampled at STEP from 0 to STOP, each column a command prefix that
# takes the time and gives the value
proc startup_sampled {columns step stop} {
    set table [dict create]
    for {set index 0} {$index <= round($stop / $step)} {incr index} {
        set time [expr {$index * $step}]
        dict for {name command} $columns {
            dict lappend table $name [list $time [{*}$command $time]]
        }
    }
    return $table
}

# First-order approach from 0 V to FINAL with TAU, starting after DELAY
proc startup_approach {final tau delay time} {
    expr {$time <= $delay ? 0.0 : $final * (1.0 - exp(-($time - $delay) / $tau))}
}

# Straight ramp from 0 at START to FINAL at STOP
proc startup_ramp {final start stop time} {
    expr {$time <= $start ? 0.0 : $time >= $stop ? $final : $final * ($time - $start) / ($stop - $start)}
}

# Folder under the scratch folder holding the case TABLE as op and the case
# RAW as op.raw, either left out when empty. The raw cases are named .txt
# because git ignores *.raw outside tests/cases/voltage.
proc startup_folder {name table raw} {
    set folder [file join [tcltest::configure -tmpdir] startup $name]
    file delete -force $folder
    file mkdir $folder
    if {$table ne ""} {
        file copy [startup_case $table] [file join $folder op]
    }
    if {$raw ne ""} {
        file copy [startup_case $raw] [file join $folder op.raw]
    }
    return $folder
}

# Voltage check of one thin nfet X1 with its drain at DRAIN, a list of one
# value a point, its gate at 1 V and its source and body at 0 V, with a
# thick nfet X2 on the same nets when THICK is set
proc startup_found {drain thick} {
    set devices [list {x1 sky130_fd_pr__nfet_01v8 d g 0 b}]
    if {$thick} {
        lappend devices {x2 sky130_fd_pr__nfet_g5v0d10v5 d g 0 0}
    }
    set points [llength $drain]
    voltage::check $devices [dict create d $drain g [lrepeat $points 1.0] b [lrepeat $points 0.0]]
}

# =============================================================================
# Run length
# =============================================================================

test startup-length {every process and temperature of the table has its length} -body {
    set lengths {}
    foreach process {tt ss ff} {
        foreach temperature {-20 27 110} {
            lappend lengths [startup::length [dict create process $process temperature $temperature]]
        }
    }
    return $lengths
} -result {200e-6 200e-6 200e-6 200e-6 200e-6 200e-6 200e-6 200e-6 200e-6}

test startup-length-process {a wrong kit or process name fails} -body {
    startup_error {startup::length {process nokit temperature 27}}
} -result {1 {startup::length: no run length for process "nokit"}}

test startup-length-temperature {a temperature not in the table fails} -body {
    list [startup_error {startup::length {process tt temperature 85}}] \
        [startup_error {startup::length {process ss temperature hot}}]
} -result {{1 {startup::length: no run length for tt at 85 C}} {1 {startup::length: no run length for ss at hot C}}}

test startup-length-corner {a corner without a temperature fails} -body {
    lindex [startup_error {startup::length {process tt}}] 0
} -result 1

# =============================================================================
# Bulk settling
# =============================================================================

# Both bulks rise from 0 V on a first-order response, so each enters the 1%
# band at its delay plus tau ln 100: 2 us + 8 us x 4.6052 = 38.841 us for
# the slow bulk and 5 us x 4.6052 = 23.026 us for the fast one. IREF ramps
# from 0 at 10 us to 100 pA at 60 us and passes 99 pA at
# 10 + 0.99 x 50 = 59.5 us.
proc startup_first_order {vbulkp vbulkn} {
    set columns [dict create vdd {startup_ramp 1.8 0 1e-6} vbulkp $vbulkp vbulkn $vbulkn \
        en {startup_ramp 1.8 0 1e-6} iref {startup_ramp 100e-12 10e-6 60e-6}]
    startup::figures [startup_sampled $columns 0.1e-6 100e-6] $::startup_finals $::startup_length
}

test startup-settle-p-later {a P bulk later than the N bulk sets the bulk settle time} -body {
    set figures [startup_first_order {startup_approach 2.2 8e-6 2e-6} {startup_approach -0.4 5e-6 0}]
    list [startup_near [dict get $figures bulk_settle_us] 38.841 1e-3] \
        [startup_near [dict get $figures vbulkp_settle_us] 38.841 1e-3] \
        [startup_near [dict get $figures vbulkn_settle_us] 23.026 1e-3] \
        [startup_near [dict get $figures iref_99_us] 59.5 1e-3]
} -result {ok ok ok ok}

test startup-settle-n-later {an N bulk later than the P bulk sets the bulk settle time} -body {
    set figures [startup_first_order {startup_approach 2.2 5e-6 0} {startup_approach -0.4 8e-6 2e-6}]
    list [startup_near [dict get $figures bulk_settle_us] 38.841 1e-3] \
        [startup_near [dict get $figures vbulkp_settle_us] 23.026 1e-3] \
        [startup_near [dict get $figures vbulkn_settle_us] 38.841 1e-3]
} -result {ok ok ok}

# VBULKP rises from 0 V to a final 2.2 V, so the band is 22 mV. Ending at
# 2.1777 V leaves it 22.3 mV short.
test startup-settle-outside {a bulk that ends just outside its band takes the run length} -body {
    startup_pick [startup_figures vbulkp {0 2.0 2.1 2.17 2.1777}] bulk_settle_us vbulkp_settle_us vbulkn_settle_us
} -output "note: vbulkp not settled by 100 us, ends -0.0223 from its final value 2.2, band 0.022\n" \
  -result {100 100 49.5}

# Ending at 2.1783 V, 21.7 mV short: -30 mV at 75 us, so the band edge is
# passed at 75 + 25 x (0.030 - 0.022) / (0.030 - 0.0217) = 99.0964 us.
test startup-settle-inside {a bulk that ends just inside its band settles} -body {
    startup_pick [startup_figures vbulkp {0 2.0 2.1 2.17 2.1783}] bulk_settle_us
} -output "" -result 99.0964

test startup-settle-stuck {a bulk that never leaves its start takes the run length} -body {
    startup_pick [startup_figures vbulkp {0 0 0 0 0}] bulk_settle_us vbulkp_settle_us
} -output "note: vbulkp not settled by 100 us, ends -2.2 from its final value 2.2, band 0.022\n" \
  -result {100 100}

# VBULKP settles at 25 + 25 x (0.1 - 0.002) / 0.1 = 49.5 us. VBULKN holds
# its final 0 V from the start, which is settled at once.
test startup-settle-flat {a bulk that holds its final value from the start settles at 0} -body {
    set figures [startup::figures [startup_table vbulkn {0 0 0 0 0}] \
        [dict merge $startup_finals {vbulkn 0}] $startup_length]
    startup_pick $figures vbulkn_settle_us bulk_settle_us
} -result {0 49.5}

# VBULKN dips to -0.3 V and returns to 0 V, band 3 mV: -100 mV at 50 us and
# -2 mV at 75 us, so 50 + 25 x (0.100 - 0.003) / (0.100 - 0.002) = 74.7449 us.
test startup-settle-zero-final {a bulk that ends at 0 V is judged by its swing} -body {
    set figures [startup::figures [startup_table vbulkn {0 -0.3 -0.1 -0.002 0}] \
        [dict merge $startup_finals {vbulkn 0}] $startup_length]
    startup_pick $figures vbulkn_settle_us bulk_settle_us
} -result {74.7449 74.7449}

# =============================================================================
# Run and inputs
# =============================================================================

test startup-run-end {a run that ends 0.11% short of or past its length fails} -body {
    list [startup_error {startup::figures [startup_table] $startup_finals 100.11e-6}] \
        [startup_error {startup::figures [startup_table] $startup_finals 99.89e-6}]
} -result {{1 {startup::figures: the run ends at 0.0001 s, not at its length 0.00010011 s}} {1 {startup::figures: the run ends at 0.0001 s, not at its length 9.989e-05 s}}}

test startup-run-end-inside {a run that ends 0.09% short of its length is taken} -body {
    startup_pick [startup::figures [startup_table] $startup_finals 100.09e-6] bulk_settle_us
} -result 49.5

test startup-waveform-missing {a table without the enable or VBULKP fails} -body {
    set table [startup_table]
    list [startup_error {startup::figures [dict remove $table en] $startup_finals $startup_length}] \
        [startup_error {startup::figures [dict remove $table vbulkp] $startup_finals $startup_length}]
} -result {{1 {startup::figures: no waveform en}} {1 {startup::figures: no waveform vbulkp}}}

test startup-final-missing {finals without VBULKN or IREF fail} -body {
    list [startup_error {startup::figures [startup_table] [dict remove $startup_finals vbulkn] $startup_length}] \
        [startup_error {startup::figures [startup_table] [dict remove $startup_finals iref] $startup_length}]
} -result {{1 {startup::figures: no final value of vbulkn}} {1 {startup::figures: no final value of iref}}}

test startup-garbled {a bulk value or a final value that is no number fails} -body {
    list [startup_error {startup_figures vbulkn {-0.2 -0.5 x -0.4 -0.4}}] \
        [startup_error {startup::figures [startup_table] [dict merge $startup_finals {vbulkp 2.2x}] $startup_length}]
} -result {{1 {settling::settle_time: row "50e-6 x" is not two numbers}} {1 {settling::settle_time: final "2.2x" is not a number}}}

# =============================================================================
# IREF and enable
# =============================================================================

# IREF is 50 pA at 50 us and 100 pA at 75 us, so 99 pA is passed at
# 50 + 25 x 49 / 50 = 74.5 us.
test startup-iref-ramp {IREF reaches 99% along its ramp} -body {
    startup_pick [startup_figures iref {0 0 50e-12 100e-12 100e-12}] iref_99_us iref_peak_ratio
} -result {74.5 1}

# 98 pA at 75 us and 99.1 pA at 100 us: 75 + 25 x 1 / 1.1 = 97.7273 us
test startup-iref-late {IREF that passes 99% in the last step reaches it} -body {
    startup_pick [startup_figures iref {0 50e-12 90e-12 98e-12 99.1e-12}] iref_99_us
} -result 97.7273

test startup-iref-short {IREF that ends 0.1 pA short of 99% takes the run length} -body {
    startup_pick [startup_figures iref {0 50e-12 90e-12 98e-12 98.9e-12}] iref_99_us
} -output "note: IREF never reaches 99% of 1e-10 A within 100 us\n" -result 100

# 120 pA at 25 us is 1.2 times the final value, and 99 pA is passed on the
# way up at 25 x 99 / 120 = 20.625 us.
test startup-iref-peak {an IREF overshoot reads as its peak ratio} -body {
    startup_pick [startup_figures iref {0 120e-12 95e-12 100e-12 100e-12}] iref_99_us iref_peak_ratio
} -result {20.625 1.2}

test startup-enable-once {an enable that rises once counts from its first high sample} -body {
    startup_pick [startup_figures en {0 0 0 1.8 1.8}] enable_us
} -output "" -result 75

test startup-enable-glitch {an early glitch of the enable is passed over for its last rise} -body {
    startup_pick [startup_figures en {0 1.8 0 1.8 1.8}] enable_us
} -result 75

test startup-enable-threshold {the enable is high just above half of VDD and low just below} -body {
    list [startup_pick [startup_figures en {0 0.89 0.91 0.91 0.91}] enable_us] \
        [startup_pick [startup_figures vdd {0.2 0.2 1.8 1.8 1.8} en {0 0.11 0.91 0.91 0.91}] enable_us]
} -result {50 25}

test startup-enable-low {an enable low at the end of the run takes the run length} -body {
    startup_pick [startup_figures en {0 0 1.8 1.8 0}] enable_us
} -output "note: the enable is not high at the end of the run, 100 us\n" -result 100

# =============================================================================
# Bias nodes
# =============================================================================

# IBP falls from 0.62 V to its final 0.6 V between 50 and 75 us, band 6 mV:
# 50 + 25 x (0.020 - 0.006) / 0.020 = 67.5 us
test startup-bias-settle {a bias node with a waveform and a final value has its settle time} -body {
    set figures [startup::figures [startup_table ibp {0 0.5 0.62 0.6 0.6}] \
        [dict merge $startup_finals {ibp 0.6}] $startup_length]
    startup_pick $figures ibp_settle_us
} -result 67.5

test startup-bias-absent {a bias node without a waveform or a final value is left out} -body {
    set first [startup::figures [startup_table] [dict merge $startup_finals {ibp 0.6}] $startup_length]
    set second [startup_figures ibp {0 0.5 0.62 0.6 0.6}]
    list [dict exists $first ibp_settle_us] [dict exists $second ibp_settle_us]
} -result {0 0}

# =============================================================================
# Bulk margins
# =============================================================================

# The short run alone: gap 2.0 + 0.2 V at 0 us, forward 2.0 - 1.7 V at
# 0 us, reverse 1.8 + 1.95 - 2.3 V and -0.5 + 1.95 V at 25 us
test startup-margins-base {margins of the short run} -body {
    startup_margins
} -result {2.2000 0.3000 1.4500}

test startup-gap-p {the least gap set by a dip of VBULKP} -body {
    startup_margins vbulkp {2.0 2.3 1.0 2.2 2.2}
} -result {1.4000 -0.7000 1.4500}

test startup-gap-n {the least gap set by a rise of VBULKN} -body {
    startup_margins vbulkn {-0.2 -0.5 -0.4 0.25 -0.4}
} -result {1.9500 0.0500 1.4500}

# 1.68 V against VDD - 0.1 V = 1.7 V at 50 us
test startup-forward-p {the least forward margin on the P side} -body {
    startup_margins vbulkp {2.0 2.3 1.68 2.2 2.2}
} -result {2.0800 -0.0200 1.4500}

# 0.3 V - 0.33 V at 75 us
test startup-forward-n {the least forward margin on the N side} -body {
    startup_margins vbulkn {-0.2 -0.5 -0.4 0.33 -0.4}
} -result {1.8700 -0.0300 1.4500}

test startup-forward-supply {VBULKP is held against VDD of its own sample} -body {
    startup_margins vdd {1.8 1.8 1.6 1.8 1.8} vbulkp {2.0 2.3 1.6 2.2 2.2}
} -result {2.0000 0.1000 1.4500}

# 1.8 V + 1.95 V - 3.77 V at 25 us
test startup-reverse-p {the least reverse margin on the P side} -body {
    startup_margins vbulkp {2.0 3.77 2.2 2.2 2.2}
} -result {2.2000 0.3000 -0.0200}

# -1.98 V + 1.95 V at 25 us
test startup-reverse-n {the least reverse margin on the N side} -body {
    startup_margins vbulkn {-0.2 -1.98 -0.4 -0.4 -0.4}
} -result {2.2000 0.3000 -0.0300}

test startup-forward-p-edge {VBULKP 1 mV past or inside VDD - 0.1 V} -body {
    list [lindex [startup_margins vbulkp {2.0 2.3 1.699 2.2 2.2}] 1] \
        [lindex [startup_margins vbulkp {2.0 2.3 1.701 2.2 2.2}] 1]
} -result {-0.0010 0.0010}

test startup-forward-n-edge {VBULKN 1 mV past or inside 0.3 V} -body {
    list [lindex [startup_margins vbulkn {-0.2 -0.5 -0.4 0.301 -0.4}] 1] \
        [lindex [startup_margins vbulkn {-0.2 -0.5 -0.4 0.299 -0.4}] 1]
} -result {-0.0010 0.0010}

test startup-reverse-p-edge {VBULKP 1 mV past or inside VDD + 1.95 V} -body {
    list [lindex [startup_margins vbulkp {2.0 3.751 2.2 2.2 2.2}] 2] \
        [lindex [startup_margins vbulkp {2.0 3.749 2.2 2.2 2.2}] 2]
} -result {-0.0010 0.0010}

test startup-reverse-n-edge {VBULKN 1 mV past or inside -1.95 V} -body {
    list [lindex [startup_margins vbulkn {-0.2 -1.951 -0.4 -0.4 -0.4}] 2] \
        [lindex [startup_margins vbulkn {-0.2 -1.949 -0.4 -0.4 -0.4}] 2]
} -result {-0.0010 0.0010}

test startup-extremes {low and high of each bulk, in either order} -body {
    set names {vbulkp_low_v vbulkp_high_v vbulkn_low_v vbulkn_high_v}
    list [startup_pick [startup_figures vbulkp {0.0 2.5 2.1 2.2 2.2} vbulkn {0.05 -0.6 -0.35 -0.4 -0.4}] {*}$names] \
        [startup_pick [startup_figures vbulkp {2.6 0.1 2.3 2.2 2.2} vbulkn {-0.7 0.02 -0.45 -0.4 -0.4}] {*}$names]
} -result {{0 2.5 -0.6 0.05} {0.1 2.6 -0.7 0.02}}

# =============================================================================
# Device voltages
# =============================================================================

# The drain at 1.5 V leaves 0.45 V to the 1.95 V limit, the body at 0 V
# leaves 0.3 V below the 0.3 V forward limit, and the thick device keeps
# 5.5 - 1 V on its gate and 11 - 1.5 V on its drain.
test startup-voltages-clean {no violation gives 0 and the least margin of each class} -body {
    set figures [startup::voltages [startup_found {1.0 1.5} 1]]
    dict map {name value} $figures {format %.6g $value}
} -output "" -result {device_voltage_violations 0 thin_terminal_margin_v 0.45 thin_body_margin_v 0.3 thick_gate_margin_v 4.5 thick_drain_margin_v 9.5}

test startup-voltages-three {three violations are counted and noted, a class without devices left out} -body {
    set figures [startup::voltages [startup_found {1.0 2.0 2.1 2.2} 0]]
    dict map {name value} $figures {format %.6g $value}
} -output [join {
    {note: over its limits: x1 sky130_fd_pr__nfet_01v8 vds 2 against 1.95 at point 1}
    {note: over its limits: x1 sky130_fd_pr__nfet_01v8 vds 2.1 against 1.95 at point 2}
    {note: over its limits: x1 sky130_fd_pr__nfet_01v8 vds 2.2 against 1.95 at point 3}
    {}} \n] -result {device_voltage_violations 3 thin_terminal_margin_v -0.25 thin_body_margin_v 0.3}

set startup_eleven [lmap point {0 1 2 3 4 5 6 7 8 9 10} {expr {2.0 + 0.01 * $point}}]

test startup-voltages-eleven {eleven violations are all counted and the first ten noted} -body {
    set figures [startup::voltages [startup_found $startup_eleven 0]]
    dict get $figures device_voltage_violations
} -output [join [lmap point {0 1 2 3 4 5 6 7 8 9} {
    format "note: over its limits: x1 sky130_fd_pr__nfet_01v8 vds %.6g against 1.95 at point %d\n" \
        [lindex $startup_eleven $point] $point
}] ""] -result 11

test startup-voltages-garbled {a check result without its violations fails} -body {
    startup_error {startup::voltages [dict remove [startup_found {1.0 1.5} 0] violations]}
} -result {1 {key "violations" not known in dictionary}}

# =============================================================================
# Final values
# =============================================================================

# The op table's DNFEED of 6.4 nA is 64 x 100 pA.
test startup-finals {bulks and IREF from the op table, bias nodes from the raw file} -body {
    set finals [startup::finals [startup_folder finals op.txt op_raw.txt]]
    dict map {name value} $finals {format %.6g $value}
} -result {vbulkp 2.3051 vbulkn -0.4123 iref 1e-10 ibp 0.6123 ibn 1.1877 ap_vcn 0.4512 ap_vcp 1.2034 ap_rg 0.8876 ap_g 1.0521 an_vcn 0.5133 an_vcp 1.2488 an_rg 0.9467 an_g 1.1012}

test startup-finals-absent {a folder without the op table or its raw file fails} -body {
    list [startup_error {startup::finals [startup_folder no_table "" op_raw.txt]}] \
        [startup_error {startup::finals [startup_folder no_raw op.txt ""]}]
} -match glob -result {{1 {ngspice::read_table: no file "*no_table/op"}} {1 {voltage::read_raw: no raw file "*no_raw/op.raw"}}}

test startup-finals-rows {an op table of two rows fails} -body {
    startup_error {startup::finals [startup_folder two_rows two_rows.txt op_raw.txt]}
} -match glob -result {1 {startup::finals: *two_rows/op has 2 rows, expected 1}}

test startup-finals-garbled {an op table with a value that is no number fails} -body {
    startup_error {startup::finals [startup_folder garbled garbled.txt op_raw.txt]}
} -match glob -result {1 {ngspice::read_table: *garbled/op line 2 has "6.4e-09x", not a number}}

test startup-finals-node {a raw file without one of the bias nodes fails} -body {
    startup_error {startup::finals [startup_folder missing op.txt missing_raw.txt]}
} -result {1 {startup::finals: the operating point has no node xabbg.xl.xn.xa.g}}
