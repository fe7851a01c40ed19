# -----------------------------------------------------------------------------
# voltage.test : device voltages against the kit limits
# -----------------------------------------------------------------------------

namespace import -force tcltest::*

set voltage_root  [file dirname [file dirname [file normalize [info script]]]]
set voltage_cases [file join $voltage_root tests cases voltage]
set voltage_check [file join $voltage_root checks voltage.tcl]
source $voltage_check

# =============================================================================
# Helpers
# =============================================================================

proc voltage_case {name} {
    file join $::voltage_cases $name
}

proc voltage_error {script} {
    list [catch {uplevel 1 $script} message] $message
}

# Violations of one device X1 of MODEL at one point, as {quantity value}
proc voltage_one {model drain gate source body} {
    set result [voltage::check [list [list x1 $model d g s b]] \
        [dict create d $drain g $gate s $source b $body]]
    lmap violation [dict get $result violations] {
        lassign $violation path model quantity value
        list $quantity [format %.6g $value]
    }
}

# Worst of CLASS as {path quantity value point}
proc voltage_worst {result class} {
    dict with result $class {
        list $path $quantity [format %.6g $value] $point
    }
}

# Worst margin of CLASS as {path quantity value margin instant}
proc voltage_margin {found class} {
    dict with found $class {
        if {$instant ne "op"} {
            set instant [format %.6g $instant]
        }
        list $path $quantity [format %.6g $value] [format %.6g $margin] $instant
    }
}

# Runs the check as a script and returns {status stdout stderr}.
proc voltage_run {args} {
    set errors [file join [tcltest::configure -tmpdir] voltage_stderr.txt]
    set status 0
    if {[catch {exec [auto_execok tclsh] $::voltage_check {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set text [string trimright [read $channel] \n]
    close $channel
    list $status $output $text
}

set voltage_replica [list [voltage_case replica.sp] [voltage_case cells.spice]]

# =============================================================================
# Netlist
# =============================================================================

test voltage-devices {paths and nets through two levels, ports and ground} -body {
    voltage::netlist [list [voltage_case stage.sp] [voltage_case cells.spice]]
} -result {devices {{xstage.xa.xu1 sky130_fd_pr__nfet_01v8 out in xstage.mid b} {xstage.xa.xd1 sky130_fd_pr__nfet_01v8 b b b b} {xstage.xb.xu1 sky130_fd_pr__nfet_01v8 xstage.mid in 0 b} {xstage.xb.xd1 sky130_fd_pr__nfet_01v8 b b b b} {xpair.xi1 sky130_fd_pr__pfet_g5v0d10v5 d1 in1 tail vdd} {xpair.xi2 sky130_fd_pr__pfet_g5v0d10v5 d2 in2 tail vdd}} unchecked {sky130_fd_pr__cap_mim_m3_1 1 sky130_fd_pr__res_high_po_0p35 1}}

test voltage-devices-replica {the replica unit and its dummy at the top level} -body {
    voltage::devices $voltage_replica
} -result {{xrep.xu1 sky130_fd_pr__nfet_01v8 d d 0 b} {xrep.xd1 sky130_fd_pr__nfet_01v8 b b b b}}

test voltage-devices-unknown {an instance of a cell that no file defines fails} -body {
    voltage_error {voltage::devices [list [voltage_case unknown.spice]]}
} -match glob -result {1 {voltage::devices: *unknown.spice line 6: xload.x1 is an instance of sky130_fd_sc_hd__inv_1, which no file defines}}

test voltage-devices-ports {an instance with a node missing fails} -body {
    voltage_error {voltage::devices [list [voltage_case ports.spice] [voltage_case cells.spice]]}
} -match glob -result {1 {voltage::devices: *ports.spice line 5: xrep has 3 nodes, unit_n takes 4}}

test voltage-devices-missing {a netlist that is not there fails} -body {
    voltage_error {voltage::devices [list [voltage_case absent.spice]]}
} -match glob -result {1 {voltage::devices: no netlist *absent.spice"}}

# =============================================================================
# Raw file
# =============================================================================

test voltage-raw-op {node voltages of an operating point, currents left out} -body {
    voltage::read_raw [voltage_case ff110.raw]
} -result {vdd 8.800000000000000e-01 b -1.850000000000000e+00 d 4.400000000000000e-01}

test voltage-raw-index-line {a transient with each index on a line of its own} -body {
    voltage::read_raw [voltage_case rising.raw]
} -result {vdd {8.800000000000000e-01 8.800000000000000e-01} b {-1.850000000000000e+00 -1.850000000000000e+00} d {1.000000000000000e+00 1.500000000000000e+00}}

# Divider of 1 V over 1k, 1k + 1k in x1, 1k: 0.75, 0.5 and 0.25 V.
test voltage-raw-ngspice {plots that ngspice writes read with their subcircuit nodes} -body {
    set folder [file join [tcltest::configure -tmpdir] voltage]
    file delete -force $folder
    file mkdir $folder
    file copy [voltage_case divider.sp] $folder
    set working [pwd]
    cd $folder
    try {
        exec ngspice -b divider.sp 2>@1
    } finally {
        cd $working
    }
    set op [voltage::read_raw [file join $folder divider_op.raw]]
    set transient [voltage::read_raw [file join $folder divider_tran.raw]]
    list [lsort [dict keys $op]] [lmap name {a b x1.n c} {format %.4f [dict get $op $name]}] \
        [lsort [dict keys $transient]] [expr {[llength [dict get $transient c]] > 1}]
} -result {{a b c x1.n} {1.0000 0.7500 0.5000 0.2500} {a b c x1.n} 1}

test voltage-raw-missing {a raw file that is not there fails} -body {
    voltage_error {voltage::read_raw [voltage_case absent.raw]}
} -match glob -result {1 {voltage::read_raw: no raw file *absent.raw"}}

test voltage-raw-number {a value that is no number fails} -body {
    voltage_error {voltage::read_raw [voltage_case nonnumber.raw]}
} -match glob -result {1 {voltage::read_raw: *nonnumber.raw point 0 has "4.4000000000000e-01x" for d, not a number}}

test voltage-raw-truncated {a Values block cut short fails} -body {
    voltage_error {voltage::read_raw [voltage_case truncated.raw]}
} -match glob -result {1 {voltage::read_raw: *truncated.raw has 2 fields of values, expected 6 for 1 points of 5 variables}}

test voltage-raw-header {a point count that is no number fails} -body {
    voltage_error {voltage::read_raw [voltage_case header.raw]}
} -match glob -result {1 {voltage::read_raw: *header.raw has No. Points "one", expected a whole number above 0}}

test voltage-raw-complex {a complex value in a real plot fails} -body {
    voltage_error {voltage::read_raw [voltage_case complex.raw]}
} -match glob -result {1 {voltage::read_raw: *complex.raw point 0 has the complex value * in a real plot}}

# =============================================================================
# Thin devices
# =============================================================================

# VGB is 2.29 V here, which the limits leave to the body range.
test voltage-ff110 {replica unit at the low end of ff 110 °C 0.88 V passes} -body {
    set result [voltage::check [voltage::devices $voltage_replica] [voltage::read_raw [voltage_case ff110.raw]]]
    list [dict get $result violations] [voltage_worst $result thin_body] \
        [format %.4f [dict get $result thin_body margin]] [dict exists $result thick_gate]
} -result {{} {xrep.xu1 vbs -1.85 0} 0.1000 0}

test voltage-thin-vds {VDS of 1.95 V passes and 1.951 V fails} -body {
    list \
        [voltage_one sky130_fd_pr__nfet_01v8 1.95 0.975 0 0] \
        [voltage_one sky130_fd_pr__nfet_01v8 1.951 0.9755 0 0]
} -result {{} {{vds 1.951}}}

# The body at 0 V lies below the drain, which acts as the source of a pfet
# there, so the body reads forward as well.
test voltage-thin-vgs {VGS of 1.95 V passes and 1.951 V fails} -body {
    list \
        [voltage_one sky130_fd_pr__pfet_01v8_hvt 0.975 1.95 0 0] \
        [voltage_one sky130_fd_pr__pfet_01v8_hvt 0.9755 1.951 0 0]
} -result {{{vbs -0.975}} {{vgs 1.951} {vbs -0.9755}}}

# The body at 0 V lies above the drain, which acts as the source of an nfet
# there, so the body reads forward as well.
test voltage-thin-vgd {VGD of 1.95 V passes and 1.951 V fails} -body {
    list \
        [voltage_one sky130_fd_pr__nfet_01v8_lvt -0.975 0.975 0 0] \
        [voltage_one sky130_fd_pr__nfet_01v8_lvt -0.9755 0.9755 0 0]
} -result {{{vbs 0.975}} {{vgd 1.951} {vbs 0.9755}}}

test voltage-thin-nfet-body {nfet VBS just past either end fails, on either end passes} -body {
    lmap body {0.301 -1.951 0.3 -1.95} {
        voltage_one sky130_fd_pr__nfet_01v8 0 0 0 $body
    }
} -result {{{vbs 0.301}} {{vbs -1.951}} {} {}}

test voltage-thin-pfet-body {pfet VBS just past either end fails, on either end passes} -body {
    lmap body {-0.101 1.951 -0.1 1.95} {
        voltage_one sky130_fd_pr__pfet_01v8 0 0 0 $body
    }
} -result {{{vbs -0.101}} {{vbs 1.951}} {} {}}

# d 1.0421, g 4.1234, s -0.9876: VGS 5.1110, VGD 3.0813, VDS 2.0297 V.
test voltage-thin-calculation {the three differences of one device, worked out apart} -body {
    set vectors [voltage::read_raw [voltage_case calc.raw]]
    dict with vectors {
        set expected [list \
            vgs [format %.4f [expr {$g - $s}]] \
            vgd [format %.4f [expr {$g - $d}]] \
            vds [format %.4f [expr {$d - $s}]]]
    }
    set devices [voltage::devices [list [voltage_case calc.sp]]]
    set reported {}
    foreach violation [dict get [voltage::check $devices $vectors] violations] {
        lassign $violation path model quantity value
        lappend reported $quantity [format %.4f $value]
    }
    list [expr {$reported eq $expected}] $reported
} -result {1 {vgs 5.1110 vgd 3.0813 vds 2.0297}}

# =============================================================================
# Thick devices
# =============================================================================

test voltage-thick-gate {VGS just past 5.5 V fails on either type} -body {
    list \
        [voltage_one sky130_fd_pr__nfet_g5v0d10v5 0 5.5 0 0] \
        [voltage_one sky130_fd_pr__nfet_g5v0d10v5 0 5.501 0 0] \
        [voltage_one sky130_fd_pr__pfet_g5v0d10v5 3.3 -2.201 3.3 3.3]
} -result {{} {{vgs 5.501}} {{vgs -5.501}}}

test voltage-thick-drain {VDS just past 11.0 V fails on either type} -body {
    list \
        [voltage_one sky130_fd_pr__nfet_g5v0d10v5 11.0 0 0 0] \
        [voltage_one sky130_fd_pr__nfet_g5v0d10v5 11.001 0 0 0] \
        [voltage_one sky130_fd_pr__pfet_g5v0d10v5 -7.701 3.3 3.3 3.3]
} -result {{} {{vds 11.001}} {{vds -11.001}}}

test voltage-thick-swapped {an nfet's gate is held against its lower channel terminal} -body {
    voltage_one sky130_fd_pr__nfet_g5v0d10v5 0 6 6 0
} -result {{vgs 6}}

test voltage-body-swapped-pfet {a pfet's body is held against its higher channel terminal} -body {
    # inv_1 PMOS as the kit netlists it, drain on VPWR: ff 110 C 0.88 V with
    # VBULKP at 2.604 V and the output at VREF
    list \
        [voltage_one sky130_fd_pr__pfet_01v8_hvt 0.88 0.44 0.44 2.604] \
        [voltage_one sky130_fd_pr__pfet_01v8_hvt 0.88 0.44 0.44 2.831]
} -result {{} {{vbs 1.951}}}

test voltage-body-swapped-nfet {an nfet's body is held against its lower channel terminal} -body {
    # inv_1 NMOS as the kit netlists it, drain on VGND, with VBULKN at -1.85 V
    list \
        [voltage_one sky130_fd_pr__nfet_01v8 0 0.44 0.44 -1.85] \
        [voltage_one sky130_fd_pr__nfet_01v8 0 0.44 0.44 -1.951] \
        [voltage_one sky130_fd_pr__nfet_01v8 0.44 0.44 0 0.301]
} -result {{} {{vbs -1.951}} {{vbs 0.301}}}

test voltage-model {a kit transistor without limits fails} -body {
    voltage_error {voltage_one sky130_fd_pr__nfet_05v0_nvt 0 0 0 0}
} -result {1 {voltage::check: x1 has model sky130_fd_pr__nfet_05v0_nvt, which has no limits}}

# =============================================================================
# Worst margin
# =============================================================================

test voltage-worst-devices {the worst of two devices in either order} -body {
    set vectors {d1 1.2 d2 1.5 g 0.9 b -0.5}
    set first  {x1 sky130_fd_pr__nfet_01v8 d1 g 0 b}
    set second {x2 sky130_fd_pr__nfet_01v8 d2 g 0 b}
    list \
        [voltage_worst [voltage::check [list $first $second] $vectors] thin_terminal] \
        [voltage_worst [voltage::check [list $second $first] $vectors] thin_terminal]
} -result {{x2 vds 1.5 0} {x2 vds 1.5 0}}

test voltage-worst-body {the worst body of two devices in either order} -body {
    set vectors {b1 -1.2 b2 0.2 d 0.5}
    set first  {x1 sky130_fd_pr__nfet_01v8 d d 0 b1}
    set second {x2 sky130_fd_pr__nfet_01v8 d d 0 b2}
    list \
        [voltage_worst [voltage::check [list $first $second] $vectors] thin_body] \
        [voltage_worst [voltage::check [list $second $first] $vectors] thin_body]
} -result {{x2 vbs 0.2 0} {x2 vbs 0.2 0}}

test voltage-worst-points {the worst of two transient points in either order} -body {
    lmap name {rising.raw falling.raw} {
        voltage_worst [voltage::check [voltage::devices $voltage_replica] [voltage::read_raw [voltage_case $name]]] thin_terminal
    }
} -result {{xrep.xu1 vgs 1.5 1} {xrep.xu1 vgs 1.5 0}}

test voltage-worst-thick {the worst thick gate and drain of two devices in either order} -body {
    set vectors {g1 4.0 g2 5.0 d1 9.0 d2 7.0}
    set first  {x1 sky130_fd_pr__nfet_g5v0d10v5 d1 g1 0 0}
    set second {x2 sky130_fd_pr__nfet_g5v0d10v5 d2 g2 0 0}
    lmap devices [list [list $first $second] [list $second $first]] {
        set result [voltage::check $devices $vectors]
        list [voltage_worst $result thick_gate] [voltage_worst $result thick_drain]
    }
} -result {{{x2 vgs 5 0} {x1 vds 9 0}} {{x2 vgs 5 0} {x1 vds 9 0}}}

test voltage-vector {a device node without a vector fails} -body {
    voltage_error {voltage::check {{x1 sky130_fd_pr__nfet_01v8 d g s b}} {d 0.4 g 0.4 s 0}}
} -result {1 {voltage::check: no vector for node b, the body of x1}}

test voltage-empty {a netlist without transistors fails} -body {
    voltage_error {voltage::check {} {d 0.4}}
} -result {1 {voltage::check: no devices to check}}

# =============================================================================
# Instants and margins
# =============================================================================

test voltage-instants-transient {a transient's instants are its times} -body {
    voltage::read_raw [voltage_case once.raw] instants
    set instants
} -result {0.000000000000000e+00 2.500000000000000e-06 4.000000000000000e-06 7.500000000000000e-06}

test voltage-instants-op {an operating point's one instant is op} -body {
    voltage::read_raw [voltage_case ff110.raw] instants
    set instants
} -result op

# d rises to 1.951 V at 2.5 us only, and the diode unit sees it as VGS and VDS.
test voltage-margins-once {a limit passed at one instant only is reported with it} -body {
    set found [voltage::margins [voltage::devices $voltage_replica] [list [voltage_case once.raw]]]
    list [voltage_margin $found thin_terminal] [voltage_margin $found thin_body] \
        [string match *once.raw [dict get $found thin_terminal raw]] [dict exists $found thick_gate]
} -result {{xrep.xu1 vgs 1.951 -0.001 2.5e-06} {xrep.xu1 vbs -1.85 0.1 0} 1 0}

test voltage-margins-once-violation {the one violating instant is the only point reported} -body {
    set vectors [voltage::read_raw [voltage_case once.raw] instants]
    lmap violation [dict get [voltage::check [voltage::devices $voltage_replica] $vectors] violations] {
        lassign $violation path model quantity value limit point
        list $path $quantity [format %.6g $value] [format %.6g [lindex $instants $point]]
    }
} -result {{xrep.xu1 vgs 1.951 2.5e-06} {xrep.xu1 vds 1.951 2.5e-06}}

test voltage-margins-inside {on the limit at that instant passes with no margin} -body {
    set devices [voltage::devices $voltage_replica]
    set vectors [voltage::read_raw [voltage_case inside.raw]]
    set found [voltage::margins $devices [list [voltage_case inside.raw]]]
    list [dict get [voltage::check $devices $vectors] violations] [voltage_margin $found thin_terminal]
} -result {{} {xrep.xu1 vgs 1.95 0 2.5e-06}}

test voltage-margins-instants {the worst of two instants in either order} -body {
    lmap name {late.raw early.raw} {
        voltage_margin [voltage::margins [voltage::devices $voltage_replica] [list [voltage_case $name]]] thin_terminal
    }
} -result {{xrep.xu1 vgs 1.8 0.15 7.5e-06} {xrep.xu1 vgs 1.8 0.15 2.5e-06}}

test voltage-margins-raws {the worst of two raw files in either order names its file} -body {
    set devices [voltage::devices $voltage_replica]
    lmap names {{ff110.raw late.raw} {late.raw ff110.raw}} {
        set found [voltage::margins $devices [lmap name $names {voltage_case $name}]]
        list [voltage_margin $found thin_terminal] [file tail [dict get $found thin_terminal raw]]
    }
} -result {{{xrep.xu1 vgs 1.8 0.15 7.5e-06} late.raw} {{xrep.xu1 vgs 1.8 0.15 7.5e-06} late.raw}}

test voltage-margins-op {an operating point's worst is at op} -body {
    voltage_margin [voltage::margins [voltage::devices $voltage_replica] [list [voltage_case ff110.raw]]] thin_body
} -result {xrep.xu1 vbs -1.85 0.1 op}

test voltage-margins-missing {a raw file that is not there fails} -body {
    voltage_error {voltage::margins [voltage::devices $voltage_replica] [list [voltage_case once.raw] [voltage_case absent.raw]]}
} -match glob -result {1 {voltage::read_raw: no raw file *absent.raw"}}

test voltage-margins-none {no raw file fails} -body {
    voltage_error {voltage::margins [voltage::devices $voltage_replica] {}}
} -result {1 {voltage::margins: no raw file}}

test voltage-margins-truncated {a transient cut short fails} -body {
    voltage_error {voltage::margins [voltage::devices $voltage_replica] [list [voltage_case cut.raw]]}
} -match glob -result {1 {voltage::read_raw: *cut.raw has 13 fields of values, expected 20 for 4 points of 4 variables}}

test voltage-margins-garbled {a transient with a value that is no number fails} -body {
    voltage_error {voltage::margins [voltage::devices $voltage_replica] [list [voltage_case garbled.raw]]}
} -match glob -result {1 {voltage::read_raw: *garbled.raw point 2 has "1.2000000000000Oe+00" for d, not a number}}

test voltage-margins-untimed {a transient without a time vector fails} -body {
    voltage_error {voltage::margins [voltage::devices $voltage_replica] [list [voltage_case untimed.raw]]}
} -match glob -result {1 {voltage::read_raw: *untimed.raw is a transient without a time vector}}

test voltage-margins-backward {a transient whose time runs back fails} -body {
    voltage_error {voltage::margins [voltage::devices $voltage_replica] [list [voltage_case backward.raw]]}
} -match glob -result {1 {voltage::read_raw: *backward.raw point 2 has time 2.000000000000000e-06, before 2.500000000000000e-06 of the point ahead of it}}

# =============================================================================
# Command line
# =============================================================================

test voltage-main-clean {a clean run prints no violation and exits 0} -body {
    lassign [voltage_run --deck [voltage_case replica.sp] --netlist [voltage_case cells.spice] \
        [voltage_case ff110.raw] [voltage_case falling.raw]] status output errors
    list $status [lindex [split $output \n] end] [regexp -all -line {^worst} $output] $errors
} -result {0 {device_voltage_violations = 0} 8 {}}

test voltage-main-violation {a violation is printed and exits 1} -body {
    lassign [voltage_run --deck [voltage_case calc.sp] --netlist [voltage_case cells.spice] \
        [voltage_case calc.raw]] status output errors
    list $status [lindex [split $output \n] end] [regexp -all -line {^violation +xm } $output]
} -result {1 {device_voltage_violations = 3} 3}

test voltage-main-garbled {a garbled raw exits 1 without a count} -body {
    lassign [voltage_run --deck [voltage_case replica.sp] --netlist [voltage_case cells.spice] \
        [voltage_case ff110.raw] [voltage_case truncated.raw]] status output errors
    list $status $output [string match {voltage check: voltage::read_raw: *truncated.raw has 2 fields*} $errors]
} -result {1 {} 1}

test voltage-main-input {a run without a raw file exits 1} -body {
    lassign [voltage_run --deck [voltage_case replica.sp] --netlist [voltage_case cells.spice]] status output errors
    list $status $output $errors
} -result {1 {} {voltage check: a deck, a netlist and a raw file are needed, usage: tclsh voltage.tcl [--margins] --deck DECK --netlist NETLIST RAW ...}}

test voltage-main-margins {margins print each class's worst with its instant, and the one-instant violation exits 1} -body {
    lassign [voltage_run --margins --deck [voltage_case replica.sp] --netlist [voltage_case cells.spice] \
        [voltage_case ff110.raw] [voltage_case once.raw]] status output errors
    set lines [lmap line [split $output \n] {
        if {![string match margin* $line]} continue
        lmap field [regexp -all -inline {\S+} $line] {file tail $field}
    }]
    list $status [lindex [split $output \n] end] $lines $errors
} -result {1 {device_voltage_violations = 2} {{margin thin_terminal xrep.xu1 vgs 1.951 limit 1.95 margin -0.001 at 2.5e-06 once.raw} {margin thin_body xrep.xu1 vbs -1.85 limit -1.95 margin 0.1 at op ff110.raw} {margin thick_gate no device} {margin thick_drain no device}} {}}

test voltage-main-margins-inside {margins on the limit exit 0} -body {
    lassign [voltage_run --margins --deck [voltage_case replica.sp] --netlist [voltage_case cells.spice] \
        [voltage_case inside.raw]] status output errors
    list $status [lindex [split $output \n] end] [regexp -all -line {^margin +thin_terminal +xrep.xu1 +vgs +1.95 .* margin +0 +at 2.5e-06 } $output]
} -result {0 {device_voltage_violations = 0} 1}

test voltage-main-margins-untimed {margins on a transient without time exit 1 without a count} -body {
    lassign [voltage_run --margins --deck [voltage_case replica.sp] --netlist [voltage_case cells.spice] \
        [voltage_case once.raw] [voltage_case untimed.raw]] status output errors
    list $status $output [string match {voltage check: voltage::read_raw: *untimed.raw is a transient without a time vector} $errors]
} -result {1 {} 1}

test voltage-main-margins-missing {margins on a missing raw exit 1 without a count} -body {
    lassign [voltage_run --margins --deck [voltage_case replica.sp] --netlist [voltage_case cells.spice] \
        [voltage_case absent.raw]] status output errors
    list $status $output [string match {voltage check: voltage::read_raw: no raw file *absent.raw"} $errors]
} -result {1 {} 1}
