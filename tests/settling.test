# -----------------------------------------------------------------------------
# settling.test : settle, reach and excursion figures of transients
# -----------------------------------------------------------------------------

namespace import -force tcltest::*

set settling_root  [file dirname [file dirname [file normalize [info script]]]]
set settling_cases [file join $settling_root tests cases settling]
source [file join $settling_root benches settling.tcl]
set settling_columns {time vbulkp vbulkn}

# =============================================================================
# Helpers
# =============================================================================

proc settling_case {name} {
    file join $::settling_cases $name
}

proc settling_error {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc settling_code {script} {
    catch {uplevel 1 $script} message options
    dict get $options -errorcode
}

proc settling_bulk {name column} {
    settling::waveform [settling_case $name] $::settling_columns $column
}

# "ok" when VALUE lies within the fraction TOLERANCE of EXPECTED
proc settling_near {value expected tolerance} {
    if {$value ne "" && abs($value / double($expected) - 1.0) <= $tolerance} {
        return ok
    }
    return "$value not within $tolerance of $expected"
}

# Writes a run of the lambda FORMULA, which maps a time to {vbulkp vbulkn},
# at STEP from 0 to STOP, and returns its path.
proc settling_write {name formula step stop} {
    set folder [file join [tcltest::configure -tmpdir] settling]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel $::settling_columns
    for {set index 0} {$index <= round($stop / $step)} {incr index} {
        set time [expr {$index * $step}]
        puts $channel [join [lmap value [concat $time [apply $formula $time]] {format %.12e $value}]]
    }
    close $channel
    return $path
}

# P from -0.2 V towards 0.3 V with 1 ms, N the same upside down
set settling_creep {{time} {
    set value [expr {0.3 - 0.5 * exp(-$time / 1e-3)}]
    list $value [expr {-$value}]
}}

# =============================================================================
# Waveforms
# =============================================================================

test settling-waveform {a column of a wrdata table reads as {time value} rows} -body {
    lrange [settling_bulk bulks.txt vbulkn] 0 1
} -result {{0.0 0.5} {1e-6 0.2}}

test settling-waveform-absent {a missing file fails} -body {
    settling_error {settling_bulk absent.txt vbulkp}
} -match glob -result {1 {ngspice::read_table: no file "*absent.txt"}}

test settling-waveform-empty {an empty file fails} -body {
    settling_error {settling_bulk empty.txt vbulkp}
} -match glob -result {1 {ngspice::read_table: *empty.txt is empty}}

test settling-waveform-garbled {a line that is not numbers fails} -body {
    settling_error {settling_bulk garbled.txt vbulkp}
} -match glob -result {1 {ngspice::read_table: *garbled.txt line 3 has "x", not a number}}

test settling-waveform-header {a header without rows fails} -body {
    settling_error {settling_bulk header.txt vbulkp}
} -match glob -result {1 {ngspice::read_table: *header.txt has 0 data rows, expected at least 2}}

test settling-waveform-repeat {a time that does not rise fails} -body {
    settling_error {settling_bulk repeat.txt vbulkp}
} -result {1 {settling::waveform: time 2e-6 does not rise above 2e-6}}

test settling-waveform-column {a column not in the header fails} -body {
    settling_error {settling_bulk bulks.txt vdd}
} -result {1 {settling::waveform: no waveform "vdd" in "time vbulkp vbulkn"}}

test settling-waveform-time {a table whose first column is not time fails} -body {
    settling_error {settling::waveform [settling_case bulks.txt] {vbulkp time vbulkn} vbulkn}
} -result {1 {settling::waveform: the first column must be time, not "vbulkp"}}

# =============================================================================
# Settle time
# =============================================================================

# VBULKN falls from 0.5 V to 0 V, so the band is 5 mV. The last sample
# outside it is 50 mV at 2 us and the next is 4 mV at 3 us, so the edge is
# passed at 2 + (0.050 - 0.005) / (0.050 - 0.004) = 2.97826 us.
test settling-zero-final {a bulk that ends at 0 V is judged by its step, not its final value} -body {
    format %.6g [settling::settle_time [settling_bulk bulks.txt vbulkn] 0.0 0]
} -result 2.97826e-06

# VBULKP rises from 0 V to 0.8 V, band 8 mV: -10 mV at 2 us, -1 mV at 3 us,
# 2 + (0.010 - 0.008) / (0.010 - 0.001) = 2.22222 us
test settling-rise {a rise settles at the band edge} -body {
    format %.6g [settling::settle_time [settling_bulk bulks.txt vbulkp] 0.8 0]
} -result 2.22222e-06

# From 1 us VBULKN starts at 0.2 V, band 2 mV: 4 mV at 3 us, 1 mV at 4 us,
# 3 + (0.004 - 0.002) / (0.004 - 0.001) - 1 = 2.66667 us
test settling-start {the time counts from the start, the band from the samples after it} -body {
    format %.6g [settling::settle_time [settling_bulk bulks.txt vbulkn] 0.0 1e-6]
} -result 2.66667e-06

# VBULKP starts 50 mV below 0.5 V and overshoots by 400 mV, band 4 mV:
# 20 mV at 3 us, 3 mV at 4 us, 3 + (0.020 - 0.004) / (0.020 - 0.003) = 3.94118 us
test settling-overshoot {an overshoot larger than the step sets the band} -body {
    format %.6g [settling::settle_time [settling_bulk overshoot.txt vbulkp] 0.5 0]
} -result 3.94118e-06

test settling-stuck {a bulk that never leaves its start is unsettled} -body {
    settling_error {settling::settle_time [settling_bulk stuck.txt vbulkp] 0.5 0}
} -result {1 {settling::settle_time: not settled, ends -0.3 from the final value 0.5, band 0.003}}

test settling-stuck-code {an unsettled bulk fails with the code SETTLING UNSETTLED} -body {
    settling_code {settling::settle_time [settling_bulk stuck.txt vbulkn] 0.0 0}
} -result {SETTLING UNSETTLED}

test settling-creeping {a bulk still creeping at the end of the run is unsettled} -body {
    set path [settling_write creeping.txt $settling_creep 1e-5 3e-3]
    settling_code {settling::settle_time [settling::waveform $path $settling_columns vbulkp] 0.3 0}
} -result {SETTLING UNSETTLED}

# The run ends at 4.60 ms, 0.5 exp(-4.6) = 5.03 mV from the final value
# against a band of 5 mV.
test settling-creeping-outside {a run that ends just outside the band is unsettled} -body {
    set path [settling_write outside.txt $settling_creep 1e-5 4.60e-3]
    settling_code {settling::settle_time [settling::waveform $path $settling_columns vbulkn] -0.3 0}
} -result {SETTLING UNSETTLED}

# The run ends at 4.62 ms, 4.93 mV from the final value, and the band is
# reached at 1 ms x ln 100 = 4.605 ms.
test settling-creeping-inside {a run that ends just inside the band settles} -body {
    set path [settling_write inside.txt $settling_creep 1e-5 4.62e-3]
    settling_near [settling::settle_time [settling::waveform $path $settling_columns vbulkp] 0.3 0] 4.605e-3 0.001
} -result ok

# rc_step.txt was written by ngspice -b rc_step.sp in the case folder. It
# holds no line naming the deck, because wrdata puts the vector names first
# and can add no comment. With R = 1 MOhm and C = 1 pF, tau = 1 us, and a
# 1 V step comes within 1% of its end at tau ln 100 = 4.605 us.
test settling-rc-step {an RC step run in ngspice settles in tau ln 100} -body {
    set rows [settling::waveform [settling_case rc_step.txt] {time out} out]
    settling_near [settling::settle_time $rows 1.0 0] 4.605e-6 0.01
} -result ok

test settling-flat {a value that stays at its final value has no step to judge} -body {
    list [settling_error {settling::settle_time [settling_bulk overshoot.txt vbulkn] 0.0 0}] \
        [settling_code {settling::settle_time [settling_bulk overshoot.txt vbulkn] 0.0 0}]
} -result {{1 {settling::settle_time: no step to judge, the value stays at 0.0 from 0 s}} {SETTLING STEP}}

test settling-late-start {no sample at or after the start fails} -body {
    settling_error {settling::settle_time [settling_bulk bulks.txt vbulkn] 0.0 6e-6}
} -result {1 {settling::settle_time: no samples at or after 6e-6 s}}

test settling-one-row {a single row fails} -body {
    settling_error {settling::settle_time {{0 0.5}} 0.0 0}
} -result {1 {settling::settle_time: needs at least 2 rows, got 1}}

test settling-garbled-row {a row that is not two numbers fails} -body {
    list [settling_error {settling::settle_time {{0 0.5} {1 x}} 0.0 0}] \
        [settling_error {settling::settle_time {{0 0.5} {1 0.2 0.1}} 0.0 0}] \
        [settling_error {settling::settle_time {{0 0.5} {1 nan}} 0.0 0}]
} -result {{1 {settling::settle_time: row "1 x" is not two numbers}} {1 {settling::settle_time: row "1 0.2 0.1" is not two numbers}} {1 {settling::settle_time: row "1 nan" is not two numbers}}}

test settling-falling-time {times that do not rise fail} -body {
    settling_error {settling::settle_time {{0 0.5} {2 0.2} {1 0.0}} 0.0 0}
} -result {1 {settling::settle_time: time 1 does not rise above 2}}

test settling-final {a final value that is not a number fails} -body {
    settling_error {settling::settle_time {{0 0.5} {1 0.0}} unsettled 0}
} -result {1 {settling::settle_time: final "unsettled" is not a number}}

# =============================================================================
# Later of two bulks
# =============================================================================

test settling-later {the later of two bulks in either order} -body {
    set p [settling::settle_time [settling_bulk bulks.txt vbulkp] 0.8 0]
    set n [settling::settle_time [settling_bulk bulks.txt vbulkn] 0.0 0]
    list [format %.6g [settling::later $p $n]] [format %.6g [settling::later $n $p]]
} -result {2.97826e-06 2.97826e-06}

test settling-later-numbers {the later of two unequal times in either order} -body {
    list [settling::later 2e-6 3e-6] [settling::later 3e-6 2e-6] [settling::later 4e-6 4e-6]
} -result {3e-6 3e-6 4e-6}

test settling-later-garbled {a settle time that is not a number fails} -body {
    settling_error {settling::later 2e-6 unsettled}
} -result {1 {settling::later: second "unsettled" is not a number}}

# =============================================================================
# Reach time
# =============================================================================

test settling-reach-rise {a rise reaches 99% between the samples around it} -body {
    format %.6g [settling::reach_time {{0 0} {1e-6 0.5} {2e-6 0.98} {3e-6 1.0} {4e-6 1.0}} 1.0 0.99]
} -result 2.5e-06

# 495 pA lies 5/6 of the way from 490 pA at 2 us to 496 pA at 3 us
test settling-reach-iref {IREF reaches 99% of 500 pA} -body {
    format %.6g [settling::reach_time {{0 0} {1e-6 400e-12} {2e-6 490e-12} {3e-6 496e-12} {4e-6 500e-12}} 500e-12 0.99]
} -result 2.83333e-06

test settling-reach-fall {a fall reaches 99% of its travel} -body {
    format %.6g [settling::reach_time {{0 1.0} {1e-6 0.3} {2e-6 0.02} {3e-6 0.0}} 0.0 0.99]
} -result 2.5e-06

test settling-reach-edge {a run that ends exactly at 99% reaches it there} -body {
    settling::reach_time {{0 0} {1e-6 0.5} {2e-6 0.99}} 1.0 0.99
} -result 2e-6

test settling-reach-never {a run that ends just short of 99% fails} -body {
    list [settling_error {settling::reach_time {{0 0} {1e-6 0.5} {2e-6 0.9899}} 1.0 0.99}] \
        [settling_code {settling::reach_time {{0 0} {1e-6 0.5} {2e-6 0.9899}} 1.0 0.99}]
} -result {{1 {settling::reach_time: never reaches 0.99, ends at 0.9899}} {SETTLING UNREACHED}}

test settling-reach-rc-step {the RC step reaches 99% at tau ln 100} -body {
    set rows [settling::waveform [settling_case rc_step.txt] {time out} out]
    settling_near [settling::reach_time $rows 1.0 0.99] 4.605e-6 0.01
} -result ok

test settling-reach-still {a run that starts at its final value fails} -body {
    settling_error {settling::reach_time {{0 1.0} {1 1.0}} 1.0 0.99}
} -result {1 {settling::reach_time: no travel, the value starts at its final value 1.0}}

test settling-reach-fraction {a fraction of 0 or above 1 fails} -body {
    list [settling_error {settling::reach_time {{0 0} {1 1.0}} 1.0 0}] \
        [settling_error {settling::reach_time {{0 0} {1 1.0}} 1.0 1.01}]
} -result {{1 {settling::reach_time: fraction 0 is not above 0 and at most 1}} {1 {settling::reach_time: fraction 1.01 is not above 0 and at most 1}}}

test settling-reach-garbled {garbled rows fail} -body {
    list [settling_error {settling::reach_time {{0 0} {1 x}} 1.0 0.99}] \
        [settling_error {settling::reach_time {{0 0}} 1.0 0.99}]
} -result {{1 {settling::reach_time: row "1 x" is not two numbers}} {1 {settling::reach_time: needs at least 2 rows, got 1}}}

# =============================================================================
# Extremes
# =============================================================================

test settling-extremes {low and high after the start, the values in either order} -body {
    list [settling::extremes {{0 5.0} {1 0.1} {2 0.9} {3 0.4}} 1] \
        [settling::extremes {{0 5.0} {1 0.9} {2 0.1} {3 0.4}} 1]
} -result {{0.1 0.9} {0.1 0.9}}

test settling-extremes-start {samples before the start are left out} -body {
    list [settling::extremes {{0 -5.0} {1 0.1} {2 0.9}} 0] [settling::extremes {{0 -5.0} {1 0.1} {2 0.9}} 0.5]
} -result {{-5.0 0.9} {0.1 0.9}}

test settling-extremes-late {no sample at or after the start fails} -body {
    settling_error {settling::extremes {{0 0.1} {1 0.2}} 5}
} -result {1 {settling::extremes: no samples at or after 5 s}}

test settling-extremes-garbled {a row that is not two numbers fails} -body {
    settling_error {settling::extremes {{0 0.1} {1 {}}} 0}
} -result {1 {settling::extremes: row "1 {}" is not two numbers}}

# =============================================================================
# Excursion
# =============================================================================

test settling-excursion-monotone {a rise to its final value passes it never} -body {
    dict get [settling::excursion {{0 0.8} {1 0.9} {2 0.94} {3 0.94}} 0.94 0] passes
} -result 0

test settling-excursion-once {one overshoot of 20% of the travel passes once} -body {
    set found [settling::excursion {{0 0.0} {1 -0.6} {2 -0.55} {3 -0.5}} -0.5 0]
    list [dict get $found passes] [format %.3f [dict get $found overshoot]] [dict get $found low] [dict get $found high]
} -result {1 0.100 -0.6 0.0}

test settling-excursion-ring {a swing back short of the final value by more than 1% is a second pass} -body {
    dict get [settling::excursion {{0 0.8} {1 1.1} {2 0.83} {3 0.96} {4 0.94}} 0.94 0] passes
} -result 3

test settling-excursion-band {swings within 1% of the travel are no passes} -body {
    dict get [settling::excursion {{0 0.0} {1 1.0} {2 1.0099} {3 0.9901} {4 1.0}} 1.0 0] passes
} -result 0

test settling-excursion-edge {samples before the edge are left out} -body {
    dict get [settling::excursion {{0 5.0} {1 0.0} {2 1.0}} 1.0 1] travel
} -result 1.0

test settling-excursion-falling {a fall is measured against its own direction} -body {
    set found [settling::excursion {{0 1.0} {1 0.5} {2 0.49} {3 0.5}} 0.5 0]
    list [dict get $found passes] [format %.3f [dict get $found overshoot]]
} -result {1 0.010}

test settling-excursion-empty {no sample after the edge fails} -body {
    list [catch {settling::excursion {{0 0.1} {1 0.2}} 0.2 5} message] $message
} -result {1 {settling::excursion: no samples at or after 5 s}}

test settling-excursion-garbled {a row that is not two numbers fails} -body {
    list [catch {settling::excursion {{0 0.1} {1 x}} 0.2 0} message] $message
} -result {1 {settling::excursion: row "1 x" is not two numbers}}

test settling-excursion-still {a run that starts at its final value fails} -body {
    list [catch {settling::excursion {{0 0.2} {1 0.2}} 0.2 0} message] $message
} -result {1 {settling::excursion: no travel, the run starts at its final value 0.2}}
