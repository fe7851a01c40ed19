# -----------------------------------------------------------------------------
# all.tcl : runs the Portil tests inside Magic
# -----------------------------------------------------------------------------

package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root portil]
package require portil

tcltest::configure -verbose {body error} -testdir $here -tmpdir [file join $root build tests]
file mkdir [tcltest::configure -tmpdir]

# misses kept in the suite, listed in tests/misses
set misses {}
set channel [open [file join $here misses]]
foreach line [split [read $channel] \n] {
    if {[string trim $line] ne "" && ![string match #* [string trim $line]]} {
        lappend misses [lindex $line 0]
    }
}
close $channel

set failed_names {}
rename tcltest::test tcltest::test_original
proc tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list tcltest::test_original $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed_names $name
    }
}

# Magic goes on with status 0 after an error in a script, so a test file
# that cannot be read or run stops the suite here with status 1.
foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {source $file} message]} {
        puts "tests: $file did not run: $message"
        exit 1
    }
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set unlisted {}
foreach name $failed_names {
    if {$name ni $misses} {
        lappend unlisted $name
    }
}
foreach name $misses {
    if {$name ni $failed_names} {
        puts "listed miss $name now passes: take it off tests/misses"
        lappend unlisted $name
    }
}
if {[llength $failed_names]} {
    puts "failed: [join $failed_names {, }]"
}
puts "$passed passed, $failed failed"
set channel [open [file join $root build tests summary] w]
puts $channel "$passed passed, $failed failed"
close $channel
exit [expr {[llength $unlisted] ? 1 : 0}]
