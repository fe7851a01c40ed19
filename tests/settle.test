# -----------------------------------------------------------------------------
# settle.test : loop figures and run readers of the settle study
# -----------------------------------------------------------------------------

namespace import -force tcltest::*

set settle_study [file join [file dirname [file dirname [file normalize [info script]]]] study settle]
set settle_cases [file join [file dirname [file normalize [info script]]] cases settle]
source [file join $settle_study settle.tcl]
set settle_pi [expr {acos(-1.0)}]

# =============================================================================
# Helpers
# =============================================================================

proc settle_case {name} {
    file join $::settle_cases $name
}

proc settle_error {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc settle_scratch {name} {
    set folder [file join [tcltest::configure -tmpdir] settle]
    file mkdir $folder
    file join $folder $name
}

# "ok" when VALUE lies within the fraction TOLERANCE of EXPECTED
proc settle_near {value expected tolerance} {
    if {$value ne "" && abs($value / double($expected) - 1.0) <= $tolerance} {
        return ok
    }
    return "$value not within $tolerance of $expected"
}

# "ok" when VALUE lies within TOLERANCE of EXPECTED, in degrees
proc settle_degrees {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value not within $tolerance degrees of $expected"
}

# H = -GAIN (1 - s/wz) / (1 + s/wp) turned by TURN degrees, as {re im};
# an empty ZERO leaves the zero out
proc settle_h {gain pole zero turn frequency} {
    set x [expr {$zero eq "" ? 0.0 : $frequency / $zero}]
    set y [expr {$frequency / $pole}]
    set re [expr {-$gain * (1.0 - $x * $y) / (1.0 + $y * $y)}]
    set im [expr {$gain * ($x + $y) / (1.0 + $y * $y)}]
    set angle [expr {$turn * $::settle_pi / 180.0}]
    list [expr {$re * cos($angle) - $im * sin($angle)}] [expr {$re * sin($angle) + $im * cos($angle)}]
}

# Y = G + j w CP as {re im}
proc settle_y {conductance capacitance frequency} {
    list $conductance [expr {2.0 * $::settle_pi * $frequency * $capacitance}]
}

# Frequencies from 1 Hz to 10 MHz at 50 a decade
proc settle_frequencies {} {
    set found {}
    for {set step 0} {$step <= 350} {incr step} {
        lappend found [expr {pow(10.0, $step / 50.0)}]
    }
    return $found
}

# Writes an AC run of the lambda FORMULA, which maps a frequency to
# {hre him yre yim}, and returns its path.
proc settle_write_ac {name formula} {
    set path [settle_scratch $name]
    set channel [open $path w]
    puts $channel "frequency transfer transfer admittance admittance"
    foreach frequency [settle_frequencies] {
        puts $channel [join [lmap value [concat $frequency [apply $formula $frequency]] {format %.12e $value}]]
    }
    close $channel
    return $path
}

# Writes a transient run of the lambda FORMULA, which maps a time to
# {vbulkp vbulkn}, at STEP from 0 to STOP, and returns its path.
proc settle_write_transient {name formula step stop} {
    set path [settle_scratch $name]
    set channel [open $path w]
    puts $channel "time vbulkp vbulkn"
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        puts $channel [join [lmap value [concat $time [apply $formula $time]] {format %.12e $value}]]
    }
    close $channel
    return $path
}

# Frequency where -H of settle_h lags 135 + TURN degrees, by bisection
proc settle_zero_reading {pole zero turn} {
    set low 1e-3
    set high 1e12
    set target [expr {(135.0 + $turn) * $::settle_pi / 180.0}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {atan($middle / $zero) + atan($middle / $pole) < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

# Loop rows {f 0 -m} at 1, 2, 3 ... Hz with magnitudes MAGNITUDES
proc settle_magnitudes {magnitudes} {
    set found {}
    set frequency 0
    foreach magnitude $magnitudes {
        lappend found [list [incr frequency] 0.0 [expr {-$magnitude}]]
    }
    return $found
}

# Normalised g that gives a phase margin MARGIN in degrees for a loop of
# H = -GAIN / (1 + s/wp), bulk load CP and compensation C
proc settle_g_for {gain pole cp capacitance iref margin} {
    set ratio [expr {tan((90.0 - $margin) * $::settle_pi / 180.0)}]
    set omega [expr {2.0 * $::settle_pi * $pole * $ratio}]
    set gm [expr {$omega * ($capacitance + $cp) * sqrt(1.0 + $ratio * $ratio) / $gain}]
    expr {$gm / (64 * $iref)}
}

# =============================================================================
# Test runs
# =============================================================================

set settle_iref 100e-12
set settle_cb   3e-12

# pole 100 Hz, RHP zero 1.4 kHz, gain 4
set settle_hand [settle_write_ac hand_ac.txt {{frequency} {
    concat [settle_h 4.0 100.0 1400.0 0.0 $frequency] [settle_y 0.0 0.3e-12 $frequency]
}}]

# as above, turned by one degree at every frequency
set settle_turned [settle_write_ac turned_ac.txt {{frequency} {
    concat [settle_h 4.0 100.0 1400.0 1.0 $frequency] [settle_y 0.0 0.3e-12 $frequency]
}}]

set settle_one_pole [settle_write_ac one_pole_ac.txt {{frequency} {
    concat [settle_h 4.0 100.0 {} 0.0 $frequency] [settle_y 0.0 0.3e-12 $frequency]
}}]

set settle_flat [settle_write_ac flat_ac.txt {{frequency} {
    list -4.0 0.0 0.0 0.0
}}]

set settle_positive [settle_write_ac positive_ac.txt {{frequency} {
    concat [settle_h -4.0 100.0 {} 0.0 $frequency] [settle_y 0.0 0.3e-12 $frequency]
}}]

# loop sets, H pole 2 kHz and 20 kHz
set settle_near_pole [settle_write_ac near_pole_ac.txt {{frequency} {
    concat [settle_h 4.0 2000.0 {} 0.0 $frequency] [settle_y 0.0 0.3e-12 $frequency]
}}]
set settle_fast [settle_write_ac fast_ac.txt {{frequency} {
    concat [settle_h 4.0 20e3 {} 0.0 $frequency] [settle_y 0.0 0.3e-12 $frequency]
}}]
set settle_slow [settle_write_ac slow_ac.txt {{frequency} {
    concat [settle_h 2.0 20e3 {} 0.0 $frequency] [settle_y 0.0 0.3e-12 $frequency]
}}]

# bulk load far above the compensation, with a small conductance
set settle_heavy [settle_write_ac heavy_ac.txt {{frequency} {
    concat [settle_h 4.0 20e3 {} 0.0 $frequency] [settle_y 1e-15 3e-12 $frequency]
}}]

# step at 2 us: P from 0.8 V to 0.5 + 0.2 exp(-t/1 us), N from -0.3 V to 0 V with 2 us
set settle_exponential [settle_write_transient exponential_step.txt {{time} {
    if {$time < 2e-6} {
        return {0.8 -0.3}
    }
    set elapsed [expr {$time - 2e-6}]
    list [expr {0.5 + 0.2 * exp(-$elapsed / 1e-6)}] [expr {-0.3 * exp(-$elapsed / 2e-6)}]
}} 2e-8 14e-6]

# =============================================================================
# Transfer
# =============================================================================

test settle-transfer-hand {gain, -3 dB pole, 45 degree reading and zero of a pole with a RHP zero} -body {
    set figures [settle::transfer [settle::read_ac $settle_hand]]
    list [settle_near [dict get $figures gain0] 4.0 1e-3] \
        [settle_near [dict get $figures pole] 100.0 0.02] \
        [settle_near [dict get $figures reading] [settle_zero_reading 100.0 1400.0 0.0] 0.005] \
        [settle_near [dict get $figures zero] 1400.0 0.02]
} -result {ok ok ok ok}

test settle-transfer-zero-offset {the 45 degree reading of a RHP zero at 14 times the pole lies above the zero} -body {
    set figures [settle::transfer [settle::read_ac $settle_hand]]
    format %.2f [expr {[dict get $figures reading] / 1400.0}]
} -result 1.13

test settle-transfer-zero-near {a RHP zero at twice the pole is solved within 2%} -body {
    set path [settle_write_ac near_ac.txt {{frequency} {
        concat [settle_h 4.0 100.0 200.0 0.0 $frequency] [settle_y 0.0 1e-12 $frequency]
    }}]
    settle_near [dict get [settle::transfer [settle::read_ac $path]] zero] 200.0 0.02
} -result ok

test settle-transfer-start {a first point just below the negative real axis starts at 180 degrees, not -180} -body {
    set first [settle_h 4.0 100.0 1400.0 1.0 1.0]
    set figures [settle::transfer [settle::read_ac $settle_turned]]
    list [expr {[lindex $first 1] < 0}] \
        [settle_near [dict get $figures reading] [settle_zero_reading 100.0 1400.0 1.0] 0.005]
} -result {1 ok}

test settle-transfer-unwrap-start {first phases on either side of the negative real axis} -body {
    lmap phase [settle::unwrapped {{-4 -1e-3} {-4 1e-3}} 0.0] {format %.3f $phase}
} -result {180.014 179.986}

test settle-transfer-no-zero {a transfer without a zero has an empty zero} -body {
    set figures [settle::transfer [settle::read_ac $settle_one_pole]]
    list [settle_near [dict get $figures pole] 100.0 0.005] [dict get $figures zero]
} -result {ok {}}

test settle-transfer-second-pole {a second left-half-plane pole turns the phase but is no zero} -body {
    set path [settle_write_ac second_pole_ac.txt {{frequency} {
        set first [settle_h 4.0 100.0 {} 0.0 $frequency]
        set second [settle_h 1.0 2000.0 {} 0.0 $frequency]
        set re [expr {-([lindex $first 0] * [lindex $second 0] - [lindex $first 1] * [lindex $second 1])}]
        set im [expr {-([lindex $first 0] * [lindex $second 1] + [lindex $first 1] * [lindex $second 0])}]
        concat $re $im [settle_y 0.0 1e-12 $frequency]
    }}]
    set figures [settle::transfer [settle::read_ac $path]]
    list [dict get $figures zero] [expr {[dict get $figures reading] > 100.0}] \
        [settle_near [dict get $figures pole] 100.0 0.05]
} -result {{} 1 ok}

test settle-transfer-no-pole {a flat transfer has no pole} -body {
    settle_error {settle::transfer [settle::read_ac $settle_flat]}
} -result {1 {settle::transfer: |H| never falls to gain0/sqrt(2) = 2.82843 V/V}}

test settle-transfer-positive {a positive transfer at the lowest frequency fails} -body {
    settle_error {settle::transfer [settle::read_ac $settle_positive]}
} -match glob -result {1 {settle::transfer: H at 1.0 Hz has real part 3.9996* expected negative}}

# =============================================================================
# Loop gain and crossover
# =============================================================================

test settle-loop-hand {crossover and margin of an integrator with the H pole at 2 kHz} -body {
    set gm 5e-9
    set crossing [settle::crossover [settle::loop [settle::read_ac $settle_near_pole] $gm 0 $settle_cb]]
    set corner [expr {2.0 * $settle_pi * 2000.0}]
    set unity [expr {4.0 * $gm / ($settle_cb + 0.3e-12)}]
    set omega [expr {$corner * sqrt((sqrt(1.0 + 4.0 * $unity * $unity / ($corner * $corner)) - 1.0) / 2.0)}]
    list [settle_near [dict get $crossing fc] [expr {$omega / (2.0 * $settle_pi)}] 0.005] \
        [settle_degrees [dict get $crossing pm] [expr {90.0 - atan($omega / $corner) * 180.0 / $settle_pi}] 0.2]
} -result {ok ok}

test settle-loop-resistance {a series resistance at half the loop's high-frequency gain gives 120 degrees} -body {
    set gm 5e-9
    set resistance [expr {0.5 / (4.0 * $gm)}]
    set crossing [settle::crossover [settle::loop [settle::read_ac $settle_flat] $gm $resistance $settle_cb]]
    set omega [expr {4.0 * $gm / ($settle_cb * sqrt(0.75))}]
    list [settle_near [dict get $crossing fc] [expr {$omega / (2.0 * $settle_pi)}] 0.005] \
        [settle_degrees [dict get $crossing pm] 120.0 0.2]
} -result {ok ok}

test settle-loop-bad-gm {a transconductance that is not positive fails} -body {
    settle_error {settle::loop [settle::read_ac $settle_flat] 0 0 $settle_cb}
} -result {1 {settle::loop: transconductance must be a positive number, not "0"}}

test settle-loop-bad-resistance {a negative resistance fails} -body {
    settle_error {settle::loop [settle::read_ac $settle_flat] 5e-9 -1 $settle_cb}
} -result {1 {settle::loop: resistance must be zero or positive, not "-1"}}

test settle-crossover-wrap {a phase that passes -180 before crossover gives a negative margin} -body {
    set corner 1000.0
    set fc [expr {$corner * tan(55.0 * $settle_pi / 180.0)}]
    set scale [expr {$fc * (1.0 + pow($fc / $corner, 2))}]
    set loop {}
    foreach frequency [settle_frequencies] {
        set magnitude [expr {$scale / ($frequency * (1.0 + pow($frequency / $corner, 2)))}]
        set phase [expr {(-90.0 - 2.0 * atan($frequency / $corner) * 180.0 / $settle_pi) * $settle_pi / 180.0}]
        lappend loop [list $frequency [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    set crossing [settle::crossover $loop]
    list [settle_near [dict get $crossing fc] $fc 0.005] [settle_degrees [dict get $crossing pm] -20.0 0.2]
} -result {ok ok}

test settle-crossover-last-below {a last point just below 0 dB crosses} -body {
    set crossing [settle::crossover [settle_magnitudes {4 2 0.999}]]
    list [format %.4f [dict get $crossing fc]] [format %.1f [dict get $crossing pm]]
} -result {2.9982 90.0}

test settle-crossover-last-above {a last point just above 0 dB never crosses} -body {
    settle_error {settle::crossover [settle_magnitudes {4 2 1.001}]}
} -result {1 {settle::crossover: |T| never crosses 0 dB from 1 to 3 Hz}}

test settle-crossover-below {a loop below 0 dB throughout never crosses} -body {
    settle_error {settle::crossover [settle_magnitudes {0.5 0.4 0.3}]}
} -result {1 {settle::crossover: |T| never crosses 0 dB from 1 to 3 Hz}}

test settle-crossover-down-up {down then up again is two crossings} -body {
    settle_error {settle::crossover [settle_magnitudes {3 2 0.5 0.5 2 3}]}
} -result {1 {settle::crossover: |T| crosses 0 dB 2 times}}

test settle-crossover-up-down {up then down again is two crossings} -body {
    settle_error {settle::crossover [settle_magnitudes {0.5 2 0.5}]}
} -result {1 {settle::crossover: |T| crosses 0 dB 2 times}}

test settle-crossover-three {down, up and down is three crossings} -body {
    settle_error {settle::crossover [settle_magnitudes {3 0.5 2 0.5}]}
} -result {1 {settle::crossover: |T| crosses 0 dB 3 times}}

test settle-crossover-rising {a single crossing going up fails} -body {
    settle_error {settle::crossover [settle_magnitudes {0.5 2 3}]}
} -result {1 {settle::crossover: |T| crosses 0 dB going up near 2 Hz}}

test settle-crossover-code {crossing errors carry their own code} -body {
    catch {settle::crossover [settle_magnitudes {4 3 2}]} message options
    dict get $options -errorcode
} -result {SETTLE CROSSOVER}

test settle-linear-time {five time constants at 1 kHz} -body {
    format %.6g [settle::linear_time 1e3]
} -result 0.000795775

test settle-linear-time-zero {a crossover of zero fails} -body {
    settle_error {settle::linear_time 0}
} -result {1 {settle::linear_time: crossover must be a positive number, not "0"}}

# =============================================================================
# Choice
# =============================================================================

set settle_g_60_2 [settle_g_for 4.0 20e3 0.3e-12 $settle_cb $settle_iref 60.2]
set settle_g_59_8 [settle_g_for 4.0 20e3 0.3e-12 $settle_cb $settle_iref 59.8]
set settle_g_80   [settle_g_for 4.0 20e3 0.3e-12 $settle_cb $settle_iref 80.0]
set settle_g_70   [settle_g_for 4.0 20e3 0.3e-12 $settle_cb $settle_iref 70.0]

proc settle_fast_set {} {
    list [list fast [settle::read_ac $::settle_fast] $::settle_iref]
}

test settle-choose-margin-above {a margin just above 60 degrees qualifies} -body {
    set choice [settle::choose [settle_fast_set] [list $settle_g_60_2] {0} $settle_cb 60]
    set pm [lindex [dict get $choice figures fast] 1]
    list [expr {[dict get $choice g] == $settle_g_60_2}] [settle_degrees $pm 60.2 0.05]
} -result {1 ok}

test settle-choose-margin-below {a margin just below 60 degrees does not qualify} -body {
    settle_error {settle::choose [settle_fast_set] [list $settle_g_59_8] {0} $settle_cb 60}
} -result {1 {settle::choose: no pair of g and r crosses once with a margin of at least 60 degrees on every dataset}}

test settle-choose-margin-equal {a margin equal to the limit qualifies, one just past it does not} -body {
    set data [settle::read_ac $settle_fast]
    set gm [expr {$settle_g_60_2 * 64 * $settle_iref}]
    set pm [dict get [settle::crossover [settle::loop $data $gm [expr {0 / (64 * $settle_iref)}] $settle_cb]] pm]
    list [dict get [settle::choose [settle_fast_set] [list $settle_g_60_2] {0} $settle_cb $pm] r] \
        [lindex [settle_error {settle::choose [settle_fast_set] [list $settle_g_60_2] {0} $settle_cb [expr {$pm + 1e-9}]}] 0]
} -result {0 1}

test settle-choose-margin-rejects-faster {the faster pair below the margin loses in either order} -body {
    set first [settle::choose [settle_fast_set] [list $settle_g_59_8 $settle_g_60_2] {0} $settle_cb 60]
    set second [settle::choose [settle_fast_set] [list $settle_g_60_2 $settle_g_59_8] {0} $settle_cb 60]
    list [expr {[dict get $first g] == $settle_g_60_2}] [expr {[dict get $second g] == $settle_g_60_2}]
} -result {1 1}

test settle-choose-faster {the faster of two qualifying pairs wins in either order} -body {
    set first [settle::choose [settle_fast_set] [list $settle_g_80 $settle_g_70] {0} $settle_cb 60]
    set second [settle::choose [settle_fast_set] [list $settle_g_70 $settle_g_80] {0} $settle_cb 60]
    list [expr {[dict get $first g] == $settle_g_70}] [expr {[dict get $second g] == $settle_g_70}]
} -result {1 1}

test settle-choose-worst {the slower dataset is the worst in either order} -body {
    set fast [list fast [settle::read_ac $settle_fast] $settle_iref]
    set slow [list slow [settle::read_ac $settle_slow] $settle_iref]
    set found {}
    foreach datasets [list [list $fast $slow] [list $slow $fast]] {
        set choice [settle::choose $datasets [list $settle_g_80] {0} $settle_cb 60]
        set figures [dict get $choice figures]
        lappend found [dict get $choice worst] \
            [expr {[dict get $choice time] == [lindex [dict get $figures slow] 2]}] \
            [expr {[lindex [dict get $figures slow] 2] > [lindex [dict get $figures fast] 2]}]
    }
    set found
} -result {slow 1 1 slow 1 1}

test settle-choose-figures {figures hold fc, pm and time of each dataset} -body {
    set data [settle::read_ac $settle_fast]
    set choice [settle::choose [settle_fast_set] [list $settle_g_70] {0} $settle_cb 60]
    set crossing [settle::crossover [settle::loop $data [expr {$settle_g_70 * 64 * $settle_iref}] 0 $settle_cb]]
    lassign [dict get $choice figures fast] fc pm time
    list [dict keys [dict get $choice figures]] [expr {$fc == [dict get $crossing fc]}] \
        [expr {$pm == [dict get $crossing pm]}] [expr {$time == [settle::linear_time $fc]}]
} -result {fast 1 1 1}

test settle-choose-resistance-tie {pairs that differ only in an r of no effect go to the smaller r in either order} -body {
    set datasets [list [list heavy [settle::read_ac $settle_heavy] $settle_iref]]
    set g [settle_g_for 4.0 20e3 3e-12 0.0 $settle_iref 70.0]
    set first [settle::choose $datasets [list $g] {0 5} 1e-30 60]
    set second [settle::choose $datasets [list $g] {5 0} 1e-30 60]
    list [dict get $first r] [dict get $second r] [expr {[dict get $first time] == [dict get $second time]}]
} -result {0 0 1}

test settle-choose-rank {equal times go to the smaller g, then the smaller r, in either order} -body {
    list [settle::ahead {1e-3 2 0} {1e-3 3 0}] [settle::ahead {1e-3 3 0} {1e-3 2 0}] \
        [settle::ahead {1e-3 2 0} {1e-3 2 5}] [settle::ahead {1e-3 2 5} {1e-3 2 0}] \
        [settle::ahead {1e-3 9 9} {2e-3 1 0}] [settle::ahead {2e-3 1 0} {1e-3 9 9}]
} -result {1 0 1 0 1 0}

test settle-choose-skip-failed-crossover {a pair whose loop never crosses is skipped, not fatal} -body {
    set choice [settle::choose [settle_fast_set] [list 1e-6 $settle_g_70] {0} $settle_cb 60]
    expr {[dict get $choice g] == $settle_g_70}
} -result 1

test settle-choose-none {no qualifying pair fails naming the margin} -body {
    settle_error {settle::choose [settle_fast_set] [list $settle_g_70 $settle_g_80] {0} $settle_cb 95}
} -result {1 {settle::choose: no pair of g and r crosses once with a margin of at least 95 degrees on every dataset}}

test settle-choose-duplicate {a dataset name given twice fails} -body {
    set data [settle::read_ac $settle_fast]
    settle_error {settle::choose [list [list a $data 1e-10] [list a $data 1e-10]] {1} {0} $settle_cb 60}
} -result {1 {settle::choose: dataset "a" given twice}}

# =============================================================================
# Step response
# =============================================================================

test settle-step-exponential {an exponential settles to 1% in tau ln 100 after the start} -body {
    settle_near [settle::step_time $settle_exponential vbulkp 0.5 2e-6] [expr {1e-6 * log(100)}] 0.01
} -result ok

test settle-step-zero-final {a bulk that settles at 0 V} -body {
    settle_near [settle::step_time $settle_exponential vbulkn 0.0 2e-6] [expr {2e-6 * log(100)}] 0.01
} -result ok

test settle-step-overshoot {an overshoot larger than the step sets the band} -body {
    format %.4g [settle::step_time [settle_case overshoot.txt] vbulkp 0.5 0]
} -result 3.9

test settle-step-dip {a step larger than the overshoot sets the band} -body {
    format %.4g [settle::step_time [settle_case dip.txt] vbulkp 0.5 0]
} -result 3.8

test settle-step-ringing {a swing through the final value is read at the band edge} -body {
    format %.4g [settle::step_time [settle_case ringing.txt] vbulkn 0.0 0]
} -result 3.4

test settle-step-inside {a last sample just inside the band settles} -body {
    format %.4g [settle::step_time [settle_case inside.txt] vbulkp 0.5 0]
} -result 3.909

test settle-step-unsettled {a last sample just outside the band fails} -body {
    settle_error {settle::step_time [settle_case unsettled.txt] vbulkp 0.5 0}
} -match glob -result {1 {settle::step_time: *unsettled.txt vbulkp not settled, ends 0.0021 V from the final value, band 0.002 V}}

test settle-step-none {a response that never leaves its final value fails} -body {
    settle_error {settle::step_time [settle_case flat.txt] vbulkp 0.5 0}
} -match glob -result {1 {settle::step_time: *flat.txt vbulkp shows no step after 0 s}}

test settle-step-late-start {a start after the last sample fails} -body {
    settle_error {settle::step_time [settle_case overshoot.txt] vbulkp 0.5 20}
} -match glob -result {1 {settle::step_time: *overshoot.txt has no samples at or after 20 s}}

test settle-step-column {a column that is not a bulk fails} -body {
    settle_error {settle::step_time [settle_case overshoot.txt] time 0.5 0}
} -result {1 {settle::step_time: column must be vbulkp or vbulkn, not "time"}}

test settle-final {the operating point is read by name} -body {
    settle::read_final [settle_case final.txt]
} -result {vbulkp 0.8123 vbulkn -0.0456}

test settle-final-two-rows {an operating point of two rows fails} -body {
    settle_error {settle::read_final [settle_case final_two_rows.txt]}
} -match glob -result {1 {settle::read_final: *final_two_rows.txt has 2 data rows, expected 1}}

test settle-final-header {an operating point with its columns swapped fails} -body {
    settle_error {settle::read_final [settle_case final_header.txt]}
} -match glob -result {1 {ngspice::read_table: *final_header.txt line 1 has header "vbulkn vbulkp", expected "vbulkp vbulkn"}}

# =============================================================================
# Readers
# =============================================================================

test settle-read-missing {a missing file fails} -body {
    settle_error {settle::read_ac [settle_case ac_absent.txt]}
} -match glob -result {1 {ngspice::read_table: no file "*ac_absent.txt"}}

test settle-read-empty {an empty file fails} -body {
    set path [settle_scratch empty_ac.txt]
    close [open $path w]
    settle_error {settle::read_ac $path}
} -match glob -result {1 {ngspice::read_table: *empty_ac.txt is empty}}

test settle-read-header {a header with a column missing fails} -body {
    settle_error {settle::read_ac [settle_case ac_header.txt]}
} -match glob -result {1 {ngspice::read_table: *ac_header.txt line 1 has header "frequency transfer transfer admittance", expected "frequency transfer transfer admittance admittance"}}

test settle-read-short-row {a row with a value missing fails} -body {
    settle_error {settle::read_ac [settle_case ac_short_row.txt]}
} -match glob -result {1 {ngspice::read_table: *ac_short_row.txt line 6 has 4 values, expected 5}}

test settle-read-text {a value that is not a number fails} -body {
    settle_error {settle::read_ac [settle_case ac_text.txt]}
} -match glob -result {1 {ngspice::read_table: *ac_text.txt line 5 has "nan", not a number}}

test settle-read-few-rows {nine data rows fail} -body {
    settle_error {settle::read_ac [settle_case ac_few_rows.txt]}
} -match glob -result {1 {ngspice::read_table: *ac_few_rows.txt has 9 data rows, expected at least 10}}

test settle-read-ten-rows {ten data rows are read} -body {
    llength [settle::read_ac [settle_case ac_ten_rows.txt]]
} -result 10

test settle-read-frequency-repeat {a frequency that does not rise fails} -body {
    settle_error {settle::read_ac [settle_case ac_repeat.txt]}
} -match glob -result {1 {settle::read_ac: *ac_repeat.txt line 7 frequency 5.0 does not rise above 5.0}}

test settle-read-frequency-zero {a frequency of zero fails} -body {
    settle_error {settle::read_ac [settle_case ac_zero_frequency.txt]}
} -match glob -result {1 {settle::read_ac: *ac_zero_frequency.txt line 2 frequency 0.0 is not positive}}

test settle-read-time-repeat {a time that falls back fails} -body {
    settle_error {settle::read_transient [settle_case tran_repeat.txt]}
} -match glob -result {1 {settle::read_transient: *tran_repeat.txt line 8 time 4.0 does not rise above 5.0}}

test settle-read-transient-few-rows {a transient run of nine rows fails} -body {
    settle_error {settle::read_transient [settle_case tran_few_rows.txt]}
} -match glob -result {1 {ngspice::read_table: *tran_few_rows.txt has 9 data rows, expected at least 10}}

# =============================================================================
# Command line
# =============================================================================

test settle-main-figures {the main prints gain0, pole and zero} -body {
    set output [exec [auto_execok tclsh] [file join $settle_study settle.tcl] $settle_one_pole]
    regsub -all {= [0-9.]+} $output {= N}
} -result "gain0 = N\npole = N\nzero = none"

test settle-main-status {the main exits 1 on a missing file} -body {
    set code [catch {exec [auto_execok tclsh] [file join $settle_study settle.tcl] [settle_case ac_absent.txt]} message options]
    list $code [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
        [string match {*no file*ac_absent.txt*} $message]
} -result {1 CHILDSTATUS 1 1}
