# -----------------------------------------------------------------------------
# generator_study.test : generator study's signoff figures and power-up table
# -----------------------------------------------------------------------------

namespace import -force tcltest::*

set generator_study_root  [file dirname [file dirname [file normalize [info script]]]]
set generator_study_cases [file join $generator_study_root tests cases generator_study]
source [file join $generator_study_root study generator run.tcl]

# =============================================================================
# Helpers
# =============================================================================

# startup figures of one point, every bias node at 10 us unless given
proc generator_study_found {args} {
    set found [dict create bulk_settle_us 80 vbulkp_settle_us 80 vbulkn_settle_us 30 iref_99_us 7 \
        iref_peak_ratio 1.3 enable_us 18 vbulkp_approach_us 9 vbulkn_approach_us 6 \
        vbulkp_low_v 0 vbulkp_high_v 1.7 vbulkn_low_v -1 vbulkn_high_v 0.13 bulk_gap_min_v 0 \
        forward_margin_v 0.08 reverse_margin_v 1.06 device_voltage_violations 0]
    foreach name [dict keys $startup::bias] {
        dict set found ${name}_settle_us 10
    }
    dict merge $found $args
}

# cells of the power-up table's one row
proc generator_study_row {found} {
    set lines [study::powered [list [list point [dict create startup $found]]]]
    lrange [split [lindex $lines end] |] 2 end-1
}

# =============================================================================
# Printed figures
# =============================================================================

test generator-study-printed {figures read as printed, notes skipped} -body {
    set found [study::printed [file join $generator_study_cases printed.txt]]
    list [dict get $found bulk_settle_us] [dict get $found enable_us] [dict size $found]
} -result {78.6639 17.4 7}

test generator-study-printed-garbled {a figure that is no number fails} -body {
    list [catch {study::printed [file join $generator_study_cases garbled.txt]} message] \
        [string match {*bulk_settle_us is not a number: 78.66us} $message]
} -result {1 1}

test generator-study-printed-nan {a figure that ngspice printed as nan fails} -body {
    list [catch {study::printed [file join $generator_study_cases nan.txt]} message] \
        [string match {*vbulkp_settle_us is not a number: nan} $message]
} -result {1 1}

test generator-study-printed-short {a log without the settle figure fails} -body {
    list [catch {study::printed [file join $generator_study_cases short.txt]} message] \
        [string match {*no bulk_settle_us} $message]
} -result {1 1}

test generator-study-printed-missing {a missing log fails} -body {
    catch {study::printed [file join $generator_study_cases none.txt]}
} -result 1

test generator-study-signoff-missing {a signoff folder without a point fails} -body {
    catch {study::signoff $generator_study_cases}
} -result 1

# =============================================================================
# Power-up table
# =============================================================================

test generator-study-slowest-orders {the later of two bias nodes, whichever comes first} -body {
    list [lindex [generator_study_row [generator_study_found ap_rg_settle_us 40 an_g_settle_us 50]] 6] \
        [lindex [generator_study_row [generator_study_found ap_rg_settle_us 50 an_g_settle_us 40]] 6]
} -result {{ 50.0 (an_g) } { 50.0 (ap_rg) }}

test generator-study-tail-p {the tail follows the later bulk, P} -body {
    lindex [generator_study_row [generator_study_found]] 9
} -result { 53.0 }

test generator-study-tail-n {the tail follows the later bulk, N} -body {
    lindex [generator_study_row [generator_study_found bulk_settle_us 60 vbulkp_settle_us 20 vbulkn_settle_us 60]] 9
} -result { 36.0 }

test generator-study-not-released {a run whose enable never rose has no tail} -body {
    lindex [generator_study_row [generator_study_found bulk_settle_us 200 vbulkp_settle_us 200 \
        vbulkn_settle_us 200 enable_us 200 vbulkp_approach_us 200 vbulkn_approach_us 200]] 9
} -result { not released }
