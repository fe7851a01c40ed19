# -----------------------------------------------------------------------------
# generator.test : op bench figures of the whole generator
# -----------------------------------------------------------------------------

namespace import -force tcltest::*

set generator_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $generator_root benches generator.tcl]

# One row of the op table at IREF = 100 pA: y1 5 mV above VREF, inv_1 10%
# and inv_4 -5% off, 20 nA on VDD beside the load cells, 40 nA from VDDBB,
# 30 nA into VSSBB, 1 nA into VREF, feeds 64 x IREF x 1.01 and x 0.99
set generator_iref 100e-12
set generator_row {0.405 0.4 110e-12 380e-12 -20.49e-9 -40e-9 30e-9 1e-9 0.95 -0.55
    6.464e-9 6.336e-9 0.399 0.398 0.4 0.401 0.26 0.27 2.53 2.54}

# Row of the op table with NAME set to VALUE
proc generator_with {name value} {
    set row $::generator_row
    lset row [lsearch -exact $generator::columns $name] $value
    return $row
}

# =============================================================================
# Figures
# =============================================================================

test generator-figures {figures of one row against a hand calculation} -body {
    set figures [generator::figures $generator_row $generator_iref]
    lmap name {inv1_vout_error_mv inv1_current_error_pct inv4_current_error_pct vdd_current_ua
            vddbb_current_ua vssbb_current_ua vref_current_ua generator_current_ua inv1_current_na
            dp_feed_ratio dn_feed_ratio feed_imbalance_pct} {
        format %.4g [dict get $figures $name]
    }
} -result {5 10 -5 0.0 0.04 0.03 -0.001 0.071 0.11 1.01 0.99 2.02}

test generator-supply-signs {every supply counts by its magnitude, whichever way it flows} -body {
    set low  [generator::figures [generator_with vddbb -40e-9] $generator_iref]
    set high [generator::figures [generator_with vddbb 40e-9] $generator_iref]
    list [format %.4g [dict get $low generator_current_ua]] [format %.4g [dict get $high generator_current_ua]]
} -result {0.071 0.071}

# The two cases above were written with a wrong hand sum (20.49 - 0.11 -
# 0.38 nA taken as 0 in place of 20 nA on VDD). They stay in and are listed
# in tests/misses; these repeat them with the sum done right.
test generator-figures-sum {figures of one row against the corrected hand calculation} -body {
    set figures [generator::figures $generator_row $generator_iref]
    lmap name {vdd_current_ua generator_current_ua} {
        format %.4g [dict get $figures $name]
    }
} -result {0.02 0.091}

test generator-supply-signs-sum {every supply counts by its magnitude, corrected sum} -body {
    set low  [generator::figures [generator_with vddbb -40e-9] $generator_iref]
    set high [generator::figures [generator_with vddbb 40e-9] $generator_iref]
    list [format %.4g [dict get $low generator_current_ua]] [format %.4g [dict get $high generator_current_ua]]
} -result {0.091 0.091}

test generator-vout-sense {an output below VREF reads negative} -body {
    format %.4g [dict get [generator::figures [generator_with y1 0.3899] $generator_iref] inv1_vout_error_mv]
} -result {-10.1}

test generator-count {a row one value short fails} -body {
    list [catch {generator::figures [lrange $generator_row 0 end-1] $generator_iref} message] $message
} -result {1 {generator::figures: 19 values, expected 20}}

test generator-garbled {a value that is no number fails} -body {
    list [catch {generator::figures [generator_with dpfeed 6.4e-9x] $generator_iref} message] $message
} -result {1 {generator::figures: dpfeed "6.4e-9x" is not a number}}

test generator-iref {an IREF of zero fails} -body {
    list [catch {generator::figures $generator_row 0} message] $message
} -result {1 {generator::figures: IREF "0" is not a positive number}}

test generator-load-cells {a load cell that draws no current fails, as after a false .op} -body {
    list [catch {generator::figures [generator_with supply4 -5e-11] $generator_iref} message] $message
} -match glob -result {1 {generator::figures: load cell supply currents * are not both positive}}

# =============================================================================
# Inputs
# =============================================================================

test generator-code {code 19 drives D0, D1 and D4} -body {
    generator::code {code 19}
} -result {@D0@ {{vdd}} @D1@ {{vdd}} @D2@ 0 @D3@ 0 @D4@ {{vdd}}}

test generator-code-range {a code past 31 or below 0 fails} -body {
    list [catch {generator::code {code 32}} first] [catch {generator::code {code -1}} second] \
        [catch {generator::code {code 1x}} third] $third
} -result {1 1 1 {generator::code: code "1x" is not 0 to 31}}

test generator-feed {the feed sums every device under the block with its drain on the net} -body {
    set devices {
        {xabbg.xc.xnp1 sky130_fd_pr__nfet_01v8 xabbg.dp xabbg.xc.ng 0 0}
        {xabbg.xl.xi.xp.xr0.xu1 sky130_fd_pr__pfet_01v8_hvt xabbg.dp vref vdd vbulkp}
        {xabbg.xc.xnp2 sky130_fd_pr__nfet_01v8 xabbg.dp xabbg.xc.ng 0 0}
        {xabbg.xc.xbp sky130_fd_pr__nfet_01v8 xabbg.xc.bp xabbg.xc.ng 0 0}
    }
    generator::feed $devices xabbg.xc xabbg.dp
} -result {@m.xabbg.xc.xnp1.msky130_fd_pr__nfet_01v8[id]+@m.xabbg.xc.xnp2.msky130_fd_pr__nfet_01v8[id]}

test generator-feed-none {no device on the net fails} -body {
    list [catch {generator::feed {{xabbg.xc.xbp sky130_fd_pr__nfet_01v8 xabbg.xc.bp g 0 0}} xabbg.xc xabbg.dn} message] $message
} -result {1 {generator::feed: no device under xabbg.xc with its drain on xabbg.dn}}

