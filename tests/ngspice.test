# -----------------------------------------------------------------------------
# ngspice.test : deck filling and batch runs
# -----------------------------------------------------------------------------

namespace import -force tcltest::*

set ngspice_root  [file dirname [file dirname [file normalize [info script]]]]
set ngspice_cases [file join $ngspice_root tests cases ngspice]
source [file join $ngspice_root benches ngspice.tcl]

# Copy of case NAME in a scratch folder of its own
proc ngspice_scratch {name} {
    set folder [file join [tcltest::configure -tmpdir] ngspice [file rootname $name]]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder $name]
    file copy [file join $::ngspice_cases $name] $path
    return $path
}

test ngspice-fill {every token is replaced} -body {
    set path [file join [file dirname [ngspice_scratch template.sp]] filled.sp]
    ngspice::fill [file join $ngspice_cases template.sp] $path {@SUPPLY@ 0.8 @LOAD@ 1k}
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp {v1 a 0 0.8} $text] [regexp {r1 a 0 1k} $text]
} -result {1 1}

test ngspice-fill-left {a token left unfilled fails} -body {
    set path [file join [file dirname [ngspice_scratch template.sp]] filled.sp]
    list [catch {ngspice::fill [file join $ngspice_cases template.sp] $path {@SUPPLY@ 0.8}} message] $message
} -match glob -result {1 {ngspice::fill: *template.sp left @LOAD@ unfilled}}

test ngspice-batch-good {a deck that runs leaves its log} -body {
    set deck [ngspice_scratch divider.sp]
    ngspice::batch [list $deck] 1
    set channel [open [file rootname $deck].log]
    set text [read $channel]
    close $channel
    regexp {v\(b\) = 5\.0+e-01} $text
} -result 1

test ngspice-batch-error {a deck whose control block fails is named} -body {
    set good [ngspice_scratch divider.sp]
    set bad [ngspice_scratch unknown.sp]
    list [catch {ngspice::batch [list $good $bad] 2} message] $message
} -match glob -result {1 {ngspice::batch: ngspice failed on *unknown.sp}}

test ngspice-batch-missing {a deck that does not exist fails} -body {
    set missing [file join [tcltest::configure -tmpdir] ngspice none.sp]
    list [catch {ngspice::batch [list $missing] 1} message] $message
} -match glob -result {1 {ngspice::batch: ngspice failed on *none.sp}}

test ngspice-includes {one include line a netlist, in order} -body {
    set first [ngspice_scratch divider.sp]
    set second [ngspice_scratch template.sp]
    expr {[ngspice::includes [list $first $second]] eq ".include \"$first\"\n.include \"$second\""}
} -result 1

test ngspice-includes-missing {a netlist that does not exist fails} -body {
    list [catch {ngspice::includes [list [file join [tcltest::configure -tmpdir] ngspice none.spice]]} message] $message
} -match glob -result {1 {ngspice::includes: no netlist "*none.spice"}}
