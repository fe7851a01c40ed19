# -----------------------------------------------------------------------------
# centroid.test : group centroid check of built arrays
# -----------------------------------------------------------------------------

namespace import -force tcltest::*

set centroid_check [file join $root checks centroid.tcl]
set centroid_cases [file join $root tests cases centroid]
source $centroid_check

# =============================================================================
# Helpers
# =============================================================================

proc centroid_case {name} {
    file join $::centroid_cases $name
}

proc centroid_error {script} {
    list [catch {uplevel 1 $script} message] $message
}

# Numbers of a nested list to 4 decimals
proc centroid_rounded {values} {
    lmap value $values {
        if {[string is double -strict $value]} {
            format %.4f $value
        } elseif {[llength $value] > 1} {
            centroid_rounded $value
        } else {
            set value
        }
    }
}

# Runs the check as a script and returns {status stdout stderr}.
proc centroid_run {args} {
    set errors [file join [tcltest::configure -tmpdir] centroid_stderr.txt]
    set status 0
    if {[catch {exec [auto_execok tclsh] $::centroid_check {*}$args 2> $errors} output options]} {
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

# =============================================================================
# Placements
# =============================================================================

# Tiles are 480 x 760 units at magscale 1 2, so 2.4 x 3.8 um.
test centroid-placements-abba {centres of an ABBA row in file order} -body {
    centroid_rounded [centroid::placements [centroid_case abba.mag]]
} -result {{dummy_1 dummy 1.2000 1.9000} {A_1 A 3.6000 1.9000} {B_1 B 6.0000 1.9000} {B_2 B 8.4000 1.9000} {A_2 A 10.8000 1.9000} {dummy_2 dummy 13.2000 1.9000}}

# Mirrored, transform -1 0 960 0 1 0: the box centre (240, 380) goes to
# (-240 + 960, 380) = (720, 380) units, so (3.6, 1.9) um.
test centroid-placements-mirrored {centre of a mirrored placement} -body {
    centroid_rounded [lindex [centroid::placements [centroid_case turned.mag]] 0]
} -result {M_1 M 3.6000 1.9000}

# Rotated, transform 0 1 960 -1 0 480: (240, 380) goes to
# (380 + 960, -240 + 480) = (1340, 240) units, so (6.7, 1.2) um.
test centroid-placements-rotated {centre of a rotated placement} -body {
    centroid_rounded [lindex [centroid::placements [centroid_case turned.mag]] 1]
} -result {R_1 R 6.7000 1.2000}

# Flipped, transform 1 0 0 0 -1 1600, box 0 14 480 760: the box centre
# (240, 387) goes to (240, 1600 - 387) = (240, 1213) units, so (1.2, 6.065) um.
test centroid-placements-flipped {centre of a flipped box off the origin} -body {
    centroid_rounded [lindex [centroid::placements [centroid_case turned.mag]] 2]
} -result {S_1 S 1.2000 6.0650}

# The placed boxes span x 0 to 1720 (S at 0, R to 1720) and y 0 to 1586
# (S from 840 to 1586), so the centre is (860, 793) units. M at (720, 380)
# is off by (-140, -413) units, R at (1340, 240) by (480, -553) and S at
# (240, 1213) by (-620, 420).
test centroid-offsets-turned {array centre from turned boxes} -body {
    centroid_rounded [centroid::offsets [centroid_case turned.mag]]
} -result {M {-0.7000 -2.0650 2.1804} R {2.4000 -2.7650 3.6613} S {-3.1000 2.1000 3.7443}}

# =============================================================================
# Offsets
# =============================================================================

test centroid-offsets-abba {a centred ABBA row is exactly zero} -body {
    centroid::offsets [centroid_case abba.mag]
} -result {A {0.0 0.0 0.0} B {0.0 0.0 0.0}}

# Six tiles at 2.4 um pitch span 0 to 14.4 um, centre 7.2. A at tiles 1 and
# 2 has centres 3.6 and 6.0, mean 4.8, so dx = -2.4 um. B at 8.4 and 10.8
# has mean 9.6, so dx = +2.4 um.
test centroid-offsets-aabb {an AABB row is one pitch off} -body {
    centroid_rounded [centroid::offsets [centroid_case aabb.mag]]
} -result {A {-2.4000 0.0000 2.4000} B {2.4000 0.0000 2.4000}}

# Both B tiles of the ABBA row sit 1 unit (5 nm) to the right.
test centroid-offsets-shifted {one grid step off} -body {
    centroid_rounded [centroid::offsets [centroid_case shifted.mag]]
} -result {A {0.0000 0.0000 0.0000} B {0.0050 0.0000 0.0050}}

# =============================================================================
# Worst group
# =============================================================================

# Five tiles span 0 to 12 um, centre 6.0. The near group at 3.6 and 6.0 um
# has mean 4.8 and lies 1.2 um off, the far group at 8.4 lies 2.4 um off.
test centroid-worst-far-b-first {far B listed first} -body {
    centroid_rounded [centroid::worst [centroid::offsets [centroid_case far_b_first.mag]]]
} -result {B 2.4000}

test centroid-worst-far-b-last {far B listed last} -body {
    centroid_rounded [centroid::worst [centroid::offsets [centroid_case far_b_last.mag]]]
} -result {B 2.4000}

test centroid-worst-far-a-first {far A listed first} -body {
    centroid_rounded [centroid::worst [centroid::offsets [centroid_case far_a_first.mag]]]
} -result {A 2.4000}

test centroid-worst-far-a-last {far A listed last} -body {
    centroid_rounded [centroid::worst [centroid::offsets [centroid_case far_a_last.mag]]]
} -result {A 2.4000}

test centroid-worst-tie {a tie goes to the first name} -body {
    centroid::worst {B {1.0 0.0 1.0} A {0.0 1.0 1.0}}
} -result {A 1.0}

test centroid-worst-empty {no groups fails} -body {
    centroid_error {centroid::worst {}}
} -result {1 {centroid::worst: no groups}}

# =============================================================================
# Failures
# =============================================================================

test centroid-missing-file {a missing file fails} -body {
    centroid_error {centroid::offsets [centroid_case absent.mag]}
} -match glob -result {1 {centroid::read_layout: cannot read *absent.mag (*no such file*)}}

# Without magscale a unit is 10 nm, so the box centre 240 380 is 2.4 3.8 um.
test centroid-no-magscale {a file without magscale is read at Magic's own scale of 1:1} -body {
    lrange [lindex [centroid::placements [centroid_case no_magscale.mag]] 0] 2 3
} -result {2.4 3.8}

test centroid-bad-magscale {a magscale of one field fails} -body {
    centroid_error {centroid::offsets [centroid_case bad_magscale.mag]}
} -match glob -result {1 {centroid::read_layout: *bad_magscale.mag line 3: magscale must be two positive integers, not "1"}}

test centroid-bad-transform {a transform field that is no integer fails} -body {
    centroid_error {centroid::offsets [centroid_case bad_transform.mag]}
} -match glob -result {1 {centroid::read_layout: *bad_transform.mag line 7: transform of A_1 must be 6 integers, not "1 0 48O 0 1 0"}}

test centroid-no-box {a use without box fails} -body {
    centroid_error {centroid::offsets [centroid_case no_box.mag]}
} -match glob -result {1 {centroid::read_layout: *no_box.mag line 5: use of A_1 has no box line}}

test centroid-no-transform {a use without transform fails} -body {
    centroid_error {centroid::offsets [centroid_case no_transform.mag]}
} -match glob -result {1 {centroid::read_layout: *no_transform.mag line 5: use of A_1 has no transform line}}

test centroid-arrayed {an arrayed use fails} -body {
    centroid_error {centroid::offsets [centroid_case arrayed.mag]}
} -match glob -result {1 {centroid::read_layout: *arrayed.mag line 6: use of A_1 is an array, which is not supported}}

test centroid-bad-id {an id without _N fails} -body {
    centroid_error {centroid::placements [centroid_case bad_id.mag]}
} -match glob -result {1 {centroid::read_layout: *bad_id.mag line 5: instance id "A" is not NAME_N}}

test centroid-dummies-only {a file of dummies only fails} -body {
    centroid_error {centroid::offsets [centroid_case dummies.mag]}
} -match glob -result {1 {centroid::read_layout: *dummies.mag has no group other than dummy}}

# =============================================================================
# Command line
# =============================================================================

test centroid-script-abba {a centred row passes} -body {
    centroid_run [centroid_case abba.mag]
} -result [list 0 [join [list \
    "[centroid_case abba.mag] A 0.0000 0.0000 0.0000" \
    "[centroid_case abba.mag] B 0.0000 0.0000 0.0000" \
    "[centroid_case abba.mag] worst A 0.0000"] \n] {}]

test centroid-script-shifted {one grid step off fails} -body {
    centroid_run [centroid_case shifted.mag]
} -result [list 1 [join [list \
    "[centroid_case shifted.mag] A 0.0000 0.0000 0.0000" \
    "[centroid_case shifted.mag] B 0.0050 0.0000 0.0050" \
    "[centroid_case shifted.mag] worst B 0.0050"] \n] {}]

test centroid-script-at-limit {a step of exactly the limit passes} -body {
    lindex [centroid_run -limit 0.005 [centroid_case shifted.mag]] 0
} -result 0

test centroid-script-within-tolerance {a step within 1e-6 um of the limit passes} -body {
    lindex [centroid_run -limit 0.0049995 [centroid_case shifted.mag]] 0
} -result 0

test centroid-script-below-limit {a limit under the step fails} -body {
    lindex [centroid_run -limit 0.0049 [centroid_case shifted.mag]] 0
} -result 1

test centroid-script-two-files {one failing file of two fails the run} -body {
    lassign [centroid_run [centroid_case abba.mag] [centroid_case shifted.mag]] status output
    list $status [llength [split $output \n]]
} -result {1 6}

test centroid-script-no-files {no file arguments fail} -body {
    lassign [centroid_run] status output errors
    list $status $output [string match centroid:* $errors]
} -result {1 {} 1}

test centroid-script-missing-file {a missing file fails} -body {
    centroid_run [centroid_case absent.mag]
} -match glob -result {1 {} {centroid::read_layout: cannot read *absent.mag*}}

# A bad file is reported and the files after it are still read.
test centroid-script-bad-then-good {an error fails the run} -body {
    lassign [centroid_run [centroid_case bad_id.mag] [centroid_case abba.mag]] status output errors
    list $status [llength [split $output \n]] [string match {centroid:*bad_id.mag*} $errors]
} -result {1 3 1}

test centroid-script-bad-limit {a limit that is no number fails} -body {
    lassign [centroid_run -limit wide [centroid_case abba.mag]] status output errors
    list $status $output [string match centroid:* $errors]
} -result {1 {} 1}
