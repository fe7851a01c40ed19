# -----------------------------------------------------------------------------
# replica.test : loops and loop bench figures
# -----------------------------------------------------------------------------

namespace import -force tcltest::*

set replica_root  [file dirname [file dirname [file normalize [info script]]]]
set replica_cases [file join $replica_root tests cases replica]
source [file join $replica_root benches replica.tcl]

# =============================================================================
# Helpers
# =============================================================================

# Environment of a run at PROCESS and TEMPERATURE with the case files
proc replica_environment {process temperature} {
    set folder [file join [tcltest::configure -tmpdir] replica]
    file mkdir $folder
    dict create SIGNOFF_PROCESS $process SIGNOFF_TEMP $temperature SIGNOFF_VDD 0.8 \
        SIGNOFF_VDDBB 3.3 SIGNOFF_HEADER [file join $::replica_cases header.spice] \
        SIGNOFF_NETLIST [file join $::replica_cases netlist.spice] SIGNOFF_DIR $folder
}

# Loop gain A / (j f/f1 (1 + j f/fp)) from 1 Hz to 1 MHz, 20 points a decade
proc replica_integrator {gain f1 fp} {
    set rows {}
    for {set step 0} {$step <= 120} {incr step} {
        set frequency [expr {pow(10.0, $step / 20.0)}]
        set x [expr {$frequency / $f1}]
        set y [expr {$frequency / $fp}]

        # 1 / (j x (1 + j y)) = 1 / (-x y + j x)
        set re [expr {-$x * $y}]
        set im $x
        set norm [expr {$re * $re + $im * $im}]
        lappend rows [list $frequency [expr {$gain * $re / $norm}] [expr {-$gain * $im / $norm}]]
    }
    return $rows
}

set replica_row {0.4052 0.4 66e-12 216e-12 -6.6e-12 -5.282e-9 -1.2e-6 0.5e-6 0.95 -0.55 0.401 0.4 0.398 0.3995}

# =============================================================================
# Corner
# =============================================================================

test replica-corner {the run's corner is read from the environment} -body {
    set corner [replica::corner [replica_environment tt 27]]
    list [dict get $corner process] [dict get $corner temperature] [dict get $corner vdd] [dict get $corner vddbb]
} -result {tt 27 0.8 3.3}

test replica-corner-missing {a missing variable fails} -body {
    set environment [replica_environment tt 27]
    dict unset environment SIGNOFF_TEMP
    list [catch {replica::corner $environment} message] $message
} -result {1 {replica::corner: SIGNOFF_TEMP is not set}}

test replica-corner-garbled {a temperature that is no number fails} -body {
    set environment [replica_environment tt 27]
    dict set environment SIGNOFF_TEMP 27C
    list [catch {replica::corner $environment} message] $message
} -result {1 {replica::corner: temperature "27C" is not a number}}

test replica-corner-netlist {a netlist that is not there fails} -body {
    set environment [replica_environment tt 27]
    dict set environment SIGNOFF_NETLIST [file join $replica_cases absent.spice]
    list [catch {replica::corner $environment} message] $message
} -match glob -result {1 {replica::corner: no netlist file *absent.spice"}}

test replica-iref {IREF comes from the programming table by process and temperature} -body {
    set corner [replica::corner [replica_environment tt 27]]
    set low [replica::iref $corner]
    dict set corner process ff
    dict set corner temperature 110
    list [format %.4g $low] [format %.4g [replica::iref $corner]]
} -result {6.123e-11 2.246e-09}

test replica-iref-process {a process that the table does not hold fails} -body {
    set corner [replica::corner [replica_environment nokit 27]]
    list [catch {replica::iref $corner} message] $message
} -result {1 {programming::lookup: no line for nokit 27 °C}}

# =============================================================================
# Probe
# =============================================================================

test replica-probe {the inv_1 PMOS is found below xloops.xi with its VPWR1 junction} -body {
    replica::probe [file join $replica_cases netlist.spice]
} -result {@m.xloops.xi.x1.x1.msky130_fd_pr__pfet_01v8_hvt ibd}

test replica-probe-include {the island is found through an include line} -body {
    replica::probe [file join $replica_cases include.spice]
} -result {@m.xloops.xi.x1.x1.msky130_fd_pr__pfet_01v8_hvt ibd}

test replica-probe-include-missing {an included file that is not there fails} -body {
    list [catch {replica::probe [file join $replica_cases missing.spice]} message] $message
} -match glob -result {1 {replica::included: no netlist *absent.spice"}}

test replica-probe-island {a netlist without the island fails} -body {
    list [catch {replica::probe [file join $replica_cases header.spice]} message] $message
} -match glob -result {1 {run::probe: no subcircuit portil_island in *header.spice}}

# =============================================================================
# Loops figures
# =============================================================================

# Worked out from the row: (0.4052 - 0.4) V, 66/60, 216/240, 5.282 nA less
# the two load cells, 1.2 and 0.5 uA, 1 and -1.5 mV, 6.6/66.
test replica-loops-figures {each figure of a known row} -body {
    set figures [replica::loops_figures $replica_row 60e-12]
    lmap name {inv1_vout_error_mv inv1_current_error_pct inv4_current_error_pct vdd_current_ua
        vddbb_current_ua vssbb_current_ua vbulkp_v vbulkn_v dp_offset_mv dn_offset_mv junction_share_pct} {
        format %.4g [dict get $figures $name]
    }
} -result {5.2 10 -10 0.005 1.2 0.5 0.95 -0.55 1 -1.5 10}

test replica-loops-count {a row with a value missing fails} -body {
    list [catch {replica::loops_figures [lrange $replica_row 0 end-1] 60e-12} message] $message
} -result {1 {replica::loops_figures: 13 values, expected 14}}

test replica-loops-garbled {a value that is no number fails} -body {
    list [catch {replica::loops_figures [lreplace $replica_row 0 0 nan] 60e-12} message] $message
} -result {1 {replica::loops_figures: y1 "nan" is not a number}}

test replica-loops-supply {an inv_1 current that is not positive fails} -body {
    list [catch {replica::loops_figures [lreplace $replica_row 2 2 -66e-12] 60e-12} message] $message
} -result {1 {replica::loops_figures: inv_1 supply current -66e-12 is not positive}}

test replica-loops-iref {an IREF of zero fails} -body {
    list [catch {replica::loops_figures $replica_row 0} message] $message
} -result {1 {replica::loops_figures: IREF "0" is not a positive number}}

# =============================================================================
# Loop figures
# =============================================================================

# An integrator through 1414 Hz with a pole at 1 kHz crosses where
# (f / 1414) sqrt(1 + (f / 1000)^2) = 1, at 1 kHz, with 90 + 45 degrees of lag.
test replica-margin {crossover and margin of an integrator with one pole} -body {
    lassign [replica::margin [replica_integrator 1.0 [expr {1000 * sqrt(2)}] 1000]] fc pm
    list [format %.3g $fc] [format %.3g $pm]
} -result {1e+03 45}

test replica-margin-low {a loop already below 0 dB at its lowest frequency fails} -body {
    list [catch {replica::margin [replica_integrator 1e-3 1.0 1000]} message] $message
} -match glob -result {1 {settle::crossover: |T| never crosses 0 dB*}}

test replica-margin-table {a loop table with a garbled line fails} -body {
    set path [file join [tcltest::configure -tmpdir] replica garbled.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "frequency gain gain"
    puts $channel "1 2.0 -1.0"
    puts $channel "10 x -0.1"
    close $channel
    list [catch {ngspice::read_table $path [dict get $replica::columns loop] 1} message] $message
} -match glob -result {1 {ngspice::read_table: *garbled.txt line 3 has "x", not a number}}

test replica-main-environment {the bench exits non-zero when the corner is missing} -body {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_PROCESS)
    set code [replica::main loops]
    array set ::env $saved
    set code
} -result 1 -errorOutput {loops bench: replica::corner: SIGNOFF_PROCESS is not set
}

# -----------------------------------------------------------------------------
# Bias selection bits
# -----------------------------------------------------------------------------

test replica-selection-ratios {each ratio sets its two bits, P and N apart} -body {
    list \
        [replica::selection {process tt temperature 27 ratio_p 2 ratio_n 3}] \
        [replica::selection {process ss temperature -20 ratio_p 4 ratio_n 1}]
} -result {{@SP0@ {{vdd}} @SP1@ 0 @SN0@ 0 @SN1@ {{vdd}}} {@SP0@ {{vdd}} @SP1@ {{vdd}} @SN0@ 0 @SN1@ 0}}

test replica-selection-range {a ratio just past either end fails} -body {
    list \
        [catch {replica::selection {process tt temperature 27 ratio_p 5 ratio_n 4}}] \
        [catch {replica::selection {process tt temperature 27 ratio_p 1 ratio_n 0}}]
} -result {1 1}

test replica-selection-corner {a corner that the table lacks fails} -body {
    catch {replica::selection {process nokit temperature 27}}
} -result 1
