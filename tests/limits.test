# -----------------------------------------------------------------------------
# limits.test : trip-point reader of the bulk limit study
# -----------------------------------------------------------------------------

namespace import -force tcltest::*

set limits_study [file join [file dirname [file dirname [file normalize [info script]]]] study limits]
set limits_cases [file join [file dirname [file normalize [info script]]] cases limits]
source [file join $limits_study limits.tcl]

# =============================================================================
# Helpers
# =============================================================================

proc limits_case {name} {
    file join $::limits_cases $name
}

proc limits_error {script} {
    list [catch {uplevel 1 $script} message] $message
}

# Whether TRIP lies in the band of LIMIT at SUPPLY
proc limits_inside {limit supply trip} {
    lassign [limits::band $limit $supply] low high
    limits::inside $trip $low $high
}

# =============================================================================
# Bands
# =============================================================================

test limits-band-p-forward {P forward band, just inside and just past each edge} -body {
    list [limits_inside p_forward 0.8 0.7001] [limits_inside p_forward 0.8 0.6999] \
        [limits_inside p_forward 0.8 0.7149] [limits_inside p_forward 0.8 0.7151]
} -result {1 0 1 0}

test limits-band-p-reverse {P reverse band, just inside and just past each edge} -body {
    list [limits_inside p_reverse 0.72 2.4201] [limits_inside p_reverse 0.72 2.4199] \
        [limits_inside p_reverse 0.72 2.6699] [limits_inside p_reverse 0.72 2.6701]
} -result {1 0 1 0}

test limits-band-n-forward {N forward band, just inside and just past each edge} -body {
    list [limits_inside n_forward 0.88 0.0501] [limits_inside n_forward 0.88 0.0499] \
        [limits_inside n_forward 0.88 0.2999] [limits_inside n_forward 0.88 0.3001]
} -result {1 0 1 0}

test limits-band-n-reverse {N reverse band, just inside and just past each edge} -body {
    list [limits_inside n_reverse 0.8 -1.9499] [limits_inside n_reverse 0.8 -1.9501] \
        [limits_inside n_reverse 0.8 -1.7001] [limits_inside n_reverse 0.8 -1.6999]
} -result {1 0 1 0}

test limits-band-unknown {a limit of no name fails} -body {
    limits_error {limits::band p_sideways 0.8}
} -result {1 {limits::band: no limit "p_sideways"}}

test limits-band-garbled-supply {a supply that is not a number fails} -body {
    limits_error {limits::band p_forward 0.8V}
} -result {1 {limits::band: supply "0.8V" is not a number}}

# =============================================================================
# Worst
# =============================================================================

test limits-worst-orders {least margin picked in either order} -body {
    set near {tt_27_0.72 -0.0985}
    set far {ff_27_0.8 -0.0925}
    list [limits::worst [list $near $far] -0.100 -0.085] [limits::worst [list $far $near] -0.100 -0.085]
} -result {{tt_27_0.72 -0.0985} {tt_27_0.72 -0.0985}}

test limits-worst-outside {a trip outside the band is worse than any inside} -body {
    set inside {ss_-20_0.8 -0.0870}
    set outside {tt_-20_0.8 -0.0840}
    list [limits::worst [list $inside $outside] -0.100 -0.085] [limits::worst [list $outside $inside] -0.100 -0.085]
} -result {{tt_-20_0.8 -0.0840} {tt_-20_0.8 -0.0840}}

test limits-worst-empty {no trip fails} -body {
    limits_error {limits::worst {} -0.1 -0.085}
} -result {1 {limits::worst: no trip given}}

test limits-worst-garbled {a trip that is not a number fails} -body {
    limits_error {limits::worst {{tt_27_0.8 low}} -0.1 -0.085}
} -result {1 {limits::worst: trip "low" of tt_27_0.8 is not a number}}

# =============================================================================
# Trips
# =============================================================================

test limits-trip-ramp {mean of the crossings out and back} -body {
    format %.4f [limits::trip [limits_case ramp.txt] p_forward]
} -result 0.7050

test limits-trip-never {a ramp that never crosses fails} -body {
    limits_error {limits::trip [limits_case never.txt] p_forward}
} -match glob -result {1 {limits::trip: p_forward output in *never.txt never crosses the middle of its swing}}

test limits-trip-once {a ramp that crosses out and never back fails} -body {
    limits_error {limits::trip [limits_case once.txt] p_forward}
} -match glob -result {1 {limits::trip: p_forward output in *once.txt crosses the middle of its swing 1 times, expected 2}}

test limits-trip-chatter {a ramp that crosses four times fails} -body {
    limits_error {limits::trip [limits_case chatter.txt] p_forward}
} -match glob -result {1 {*crosses the middle of its swing 4 times, expected 2}}

test limits-trip-wide {crossings out and back 10 mV apart fail} -body {
    limits_error {limits::trip [limits_case wide.txt] p_forward}
} -match glob -result {1 {limits::trip: p_forward in *wide.txt trips at 0.7050 V out and 0.7150 V back}}

test limits-trip-garbled {a garbled ramp file fails} -body {
    limits_error {limits::trip [limits_case garbled.txt] p_forward}
} -match glob -result {1 {ngspice::read_table: *garbled.txt line 3 has "abc", not a number}}

test limits-trip-header {a ramp file with a column missing fails} -body {
    limits_error {limits::trip [limits_case header.txt] p_forward}
} -match glob -result {1 {ngspice::read_table: *header.txt line 1 has header "time bulk down", expected "time bulk down upb"}}

test limits-trip-empty {an empty ramp file fails} -body {
    limits_error {limits::trip [limits_case empty.txt] p_forward}
} -match glob -result {1 {ngspice::read_table: *empty.txt is empty}}

test limits-trip-missing {a missing ramp file fails} -body {
    limits_error {limits::trip [limits_case absent.txt] p_forward}
} -match glob -result {1 {ngspice::read_table: no file "*absent.txt"}}

test limits-trip-unknown {a limit of no name fails} -body {
    limits_error {limits::trip [limits_case ramp.txt] p_sideways}
} -result {1 {limits::trip: no limit "p_sideways"}}

test limits-trip-range {whole-range ramp reaching both levels} -body {
    format %.4f [limits::trip [limits_case range.txt] p_forward range]
} -result 0.6500

test limits-trip-range-weak {an output that never reaches its level fails} -body {
    limits_error {limits::trip [limits_case range_weak.txt] p_forward range}
} -match glob -result {1 {limits::trip: p_forward output down in *range_weak.txt comes no nearer than 1 V to its level 0 V}}

test limits-trip-of-fine {the fine ramp gives the trip where it crosses} -body {
    format %.4f [limits::trip_of [limits_case range.txt] [limits_case ramp.txt] p_forward]
} -result 0.7050

test limits-trip-of-outside {the whole range gives the trip where the fine ramp does not cross} -body {
    format %.4f [limits::trip_of [limits_case range.txt] [limits_case never.txt] p_forward]
} -result 0.6500

test limits-trip-of-missing {a missing fine ramp fails even with a whole range} -body {
    limits_error {limits::trip_of [limits_case range.txt] [limits_case absent.txt] p_forward}
} -match glob -result {1 {ngspice::read_table: no file "*absent.txt"}}

# =============================================================================
# Currents
# =============================================================================

test limits-currents {two operating points keyed by column} -body {
    set entries [limits::currents [limits_case p_currents.txt] p]
    list [llength $entries] [dict get [lindex $entries 0] from_vddbb] [dict get [lindex $entries 1] bulk]
} -result {2 5.7e-10 2.4}

test limits-currents-garbled {a garbled current fails} -body {
    limits_error {limits::currents [limits_case p_currents_garbled.txt] p}
} -match glob -result {1 {ngspice::read_table: *p_currents_garbled.txt line 2 has "nan", not a number}}

test limits-currents-side {an N file read as P fails on its header} -body {
    limits_error {limits::currents [limits_case p_currents.txt] n}
} -match glob -result {1 {ngspice::read_table: *line 1 has header*}}

# =============================================================================
# Levels at the operating points
# =============================================================================

test limits-levels {lowest DOWN and highest UPB inside the bulk range} -body {
    limits::levels [limits_case range.txt] 0.66 0.8
} -result {3.3 0.0}

test limits-levels-outside {a bulk range that no row reaches fails} -body {
    limits_error {limits::levels [limits_case range.txt] 3.4 3.5}
} -match glob -result {1 {limits::levels: *range.txt has no row with the bulk from 3.4 to 3.5 V}}
