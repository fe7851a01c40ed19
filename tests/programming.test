# -----------------------------------------------------------------------------
# programming.test : IREF programming table reader
# -----------------------------------------------------------------------------

namespace import -force tcltest::*

set programming_root  [file dirname [file dirname [file normalize [info script]]]]
set programming_cases [file join $programming_root tests cases programming]
source [file join $programming_root designs abbg programming.tcl]

# =============================================================================
# Helpers
# =============================================================================

proc programming_case {name} {
    file join $::programming_cases $name
}

# Copy of the case table with FIELD of the line for PROCESS and TEMPERATURE
# set to VALUE, or the line removed when FIELD is "line" and VALUE empty
proc programming_variant {name process temperature field value} {
    set channel [open [programming_case table.tsv]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set columns {process temperature iin code iref low high ratio_p ratio_n}
    set changed {}
    foreach line $lines {
        set fields [split $line \t]
        if {[lindex $fields 0] eq $process && [lindex $fields 1] eq $temperature} {
            if {$field eq "line"} {
                if {$value ne ""} {
                    lappend changed $value
                }
                continue
            }
            lset fields [lsearch $columns $field] $value
            set line [join $fields \t]
        }
        lappend changed $line
    }
    set path [file join [tcltest::configure -tmpdir] programming $name.tsv]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $changed \n]
    close $channel
    return $path
}

proc programming_error {path {limits {}}} {
    if {$limits eq ""} {
        set limits [programming_case limits.toml]
    }
    list [catch {programming::load $path $limits} message] $message
}

# =============================================================================
# Grid
# =============================================================================

test programming-grid-case {rows with and without corners and temperature} -body {
    programming::grid [programming_case limits.toml]
} -result {{ss -20} {ss 27} {ss 110} {tt -20} {tt 27}}

test programming-grid-specification {the specification asks for nine lines} -body {
    llength [programming::grid [file join $programming_root signoff abbg.limits.toml]]
} -result 9

test programming-grid-unknown-corner {a row that names no defined corner fails} -body {
    list [catch {programming::grid [programming_case no_corner.toml]} message] $message
} -match glob -result {1 {*names no corner "fs"}}

test programming-grid-garbled {a temperature that is not a number fails} -body {
    list [catch {programming::grid [programming_case garbled.toml]} message] $message
} -match glob -result {1 {*line 13: cannot read*}}

test programming-grid-missing {a missing limits file fails} -body {
    list [catch {programming::grid [programming_case none.toml]} message] $message
} -match glob -result {1 {programming::grid: no limits file*}}

# =============================================================================
# Table
# =============================================================================

test programming-table-case {the case table reads whole} -body {
    set table [programming::load [programming_case table.tsv] [programming_case limits.toml]]
    list [dict size $table] [dict get [programming::lookup $table ss 110] code] \
        [dict get [programming::lookup $table tt 27.0] iref]
} -result {5 16 31e-12}

test programming-table-project {the committed table meets the specification grid} -body {
    set table [programming::load [file join $programming_root designs abbg programming.tsv] \
        [file join $programming_root signoff abbg.limits.toml]]
    set codes {}
    foreach key [lsort [dict keys $table]] {
        lappend codes [dict get $table $key code]
    }
    list [dict size $table] [expr {[tcl::mathfunc::min {*}$codes] >= 16}]
} -result {9 1}

test programming-table-missing-line {a missing corner and temperature fails} -body {
    programming_error [programming_variant missing ss 27 line {}]
} -match glob -result {1 {*has no line for ss 27 °C}}

test programming-table-extra-line {a line for a temperature not in the specification fails} -body {
    programming_error [programming_variant extra tt 27 temperature 85]
} -match glob -result {1 {*tt 85 °C is not a corner of the specification}}

test programming-table-second-line {two lines for one corner and temperature fail} -body {
    programming_error [programming_variant second tt 27 temperature -20]
} -match glob -result {1 {*second line for tt -20 °C}}

test programming-table-missing-file {a missing table fails} -body {
    programming_error [programming_case none.tsv]
} -match glob -result {1 {programming::load: no table*}}

test programming-table-short-line {a line with a field missing fails} -body {
    programming_error [programming_variant short tt 27 line "tt\t27\t1024e-12\t31\t31e-12\t20e-12\t4\t1"]
} -match glob -result {1 {*short.tsv line 6: 8 fields, expected 9, none under ratio_n}}

test programming-table-text {a current that is not a number fails} -body {
    programming_error [programming_variant text tt 27 iin 1nA]
} -match glob -result {1 {*iin "1nA" is not a number}}

test programming-table-header {a table without its header fails} -body {
    programming_error [programming_variant header process temperature line {}]
} -match glob -result {1 {*header is not*}}

# =============================================================================
# Code
# =============================================================================

test programming-code-above {code 32 is just past the top} -body {
    programming_error [programming_variant above tt 27 code 32]
} -match glob -result {1 {*code 32 outside 1 to 31}}

test programming-code-below {code 0 is just past the bottom} -body {
    programming_error [programming_variant below ss -20 code 0]
} -match glob -result {1 {*code 0 outside 1 to 31}}

test programming-code-fraction {a code that is not an integer fails} -body {
    programming_error [programming_variant fraction tt 27 code 15.5]
} -match glob -result {1 {*code "15.5" is not an integer}}

test programming-code-hot {code 15 on a 110 °C line fails} -body {
    programming_error [programming_variant hot ss 110 line "ss\t110\t2048e-12\t15\t30e-12\t16e-12\t32e-12\t1\t4"]
} -match glob -result {1 {*code 15 below 16 on a 110 °C line*}}

test programming-code-cold {code 1 is allowed on a cold line} -body {
    dict get [programming::lookup [programming::load [programming_case table.tsv] \
        [programming_case limits.toml]] ss -20] code
} -result 1

# =============================================================================
# IREF
# =============================================================================

test programming-iref-high {IREF just above its range fails} -body {
    programming_error [programming_variant high tt -20 high 15.99e-12]
} -match glob -result {1 {*iref 16e-12 outside its range 10e-12 to 15.99e-12}}

test programming-iref-low {IREF just below its range fails} -body {
    programming_error [programming_variant low tt -20 low 16.01e-12]
} -match glob -result {1 {*iref 16e-12 outside its range 16.01e-12 to 20e-12}}

test programming-iref-bounds {IREF on either bound of its range holds} -body {
    set first [programming_variant upper tt -20 high 16e-12]
    set second [programming_variant lower tt -20 low 16e-12]
    list [lindex [programming_error $first] 0] [lindex [programming_error $second] 0]
} -result {0 0}

test programming-iref-given {IREF that code and IIN do not give fails} -body {
    programming_error [programming_variant given tt -20 iref 16.1e-12]
} -match glob -result {1 {*iref 16.1e-12 differs from code x iin / 1024 = 1.6e-11}}

test programming-iref-range-empty {a range whose ends cross fails} -body {
    programming_error [programming_variant crossed tt -20 line "tt\t-20\t1024e-12\t16\t16e-12\t20e-12\t10e-12\t1\t4"]
} -match glob -result {1 {*range 20e-12 to 10e-12 is empty}}

# =============================================================================
# Bias ratio
# =============================================================================

test programming-ratio-ends {ratios 1 and 4 read in both columns and both orders} -body {
    set table [programming::load [programming_case table.tsv] [programming_case limits.toml]]
    lmap temperature {-20 27} {
        dict with table [list tt $temperature] {list $ratio_p $ratio_n}
    }
} -result {{1 4} {4 1}}

test programming-ratio-lookup {a lookup returns both ratios next to the currents} -body {
    set table [programming::load [programming_case table.tsv] [programming_case limits.toml]]
    set row [programming::lookup $table ss -20]
    list [dict keys $row] [dict get $row ratio_p] [dict get $row ratio_n] \
        [dict get [programming::lookup $table ss 27.0] ratio_p] \
        [dict get [programming::lookup $table ss 27] ratio_n]
} -result {{iin code iref low high ratio_p ratio_n} 2 3 3 2}

test programming-ratio-header {a table without the ratio columns fails at its header} -body {
    programming_error [programming_case no_ratio.tsv]
} -match glob -result {1 {*no_ratio.tsv line 4: header is not "* ratio_p ratio_n", column ratio_p missing}}

test programming-ratio-header-n {a header without ratio_n fails and names it} -body {
    programming_error [programming_variant header_n process temperature line \
        "process\ttemperature\tiin\tcode\tiref\tlow\thigh\tratio_p"]
} -match glob -result {1 {*header_n.tsv line 4: header is not *, column ratio_n missing}}

test programming-ratio-line {a line without both ratios fails} -body {
    programming_error [programming_variant unset ss 27 line "ss\t27\t2048e-12\t10\t20e-12\t10e-12\t30e-12"]
} -match glob -result {1 {*unset.tsv line 8: 7 fields, expected 9, none under ratio_p ratio_n}}

test programming-ratio-empty-p {an empty ratio_p fails} -body {
    programming_error [programming_variant empty_p tt 27 ratio_p {}]
} -match glob -result {1 {*empty_p.tsv line 6: ratio_p is empty}}

test programming-ratio-empty-n {an empty ratio_n at the end of its line fails} -body {
    programming_error [programming_variant empty_n ss -20 ratio_n {}]
} -match glob -result {1 {*empty_n.tsv line 7: ratio_n is empty}}

test programming-ratio-fraction {a ratio of 2.5 fails} -body {
    programming_error [programming_variant fraction_ratio ss 27 ratio_p 2.5]
} -match glob -result {1 {*fraction_ratio.tsv line 8: ratio_p "2.5" is not a whole number}}

test programming-ratio-word {a ratio written as a word fails} -body {
    programming_error [programming_variant word tt -20 ratio_n two]
} -match glob -result {1 {*word.tsv line 5: ratio_n "two" is not a whole number}}

test programming-ratio-below {ratio 0 is just past the bottom in either column} -body {
    list [programming_error [programming_variant zero_p tt -20 ratio_p 0]] \
        [programming_error [programming_variant zero_n tt 27 ratio_n 0]]
} -match glob -result {{1 {*zero_p.tsv line 5: ratio_p 0 outside 1 to 4}} {1 {*zero_n.tsv line 6: ratio_n 0 outside 1 to 4}}}

test programming-ratio-above {ratio 5 is just past the top in either column} -body {
    list [programming_error [programming_variant five_p tt 27 ratio_p 5]] \
        [programming_error [programming_variant five_n tt -20 ratio_n 5]]
} -match glob -result {{1 {*five_p.tsv line 6: ratio_p 5 outside 1 to 4}} {1 {*five_n.tsv line 5: ratio_n 5 outside 1 to 4}}}

test programming-ratio-negative {a negative ratio fails} -body {
    programming_error [programming_variant negative ss 110 ratio_p -1]
} -match glob -result {1 {*negative.tsv line 9: ratio_p -1 outside 1 to 4}}

test programming-ratio-decimal {ratios with leading zeros read as decimal} -body {
    set table [programming::load [programming_variant padded ss 110 ratio_n 04] [programming_case limits.toml]]
    list [dict get [programming::lookup $table ss 110] ratio_n] \
        [programming_error [programming_variant octal ss 110 ratio_n 08]]
} -match glob -result {4 {1 {*octal.tsv line 9: ratio_n 8 outside 1 to 4}}}

test programming-bits-each {select bits of every ratio} -body {
    lmap ratio {1 2 3 4} {programming::bits $ratio}
} -result {{0 0} {0 1} {1 0} {1 1}}

test programming-bits-ends {ratios 0 and 5 have no select bits} -body {
    lmap ratio {0 5} {list [catch {programming::bits $ratio} message] $message}
} -result {{1 {programming::bits: ratio 0 outside 1 to 4}} {1 {programming::bits: ratio 5 outside 1 to 4}}}

test programming-bits-garbled {a ratio that is not a whole number has no select bits} -body {
    lmap ratio {2.5 two {}} {list [catch {programming::bits $ratio} message] $message}
} -result {{1 {programming::bits: ratio "2.5" is not a whole number}} {1 {programming::bits: ratio "two" is not a whole number}} {1 {programming::bits: ratio is empty}}}

test programming-lookup-missing {a lookup of a temperature not in the table fails} -body {
    set table [programming::load [programming_case table.tsv] [programming_case limits.toml]]
    list [catch {programming::lookup $table tt 110} message] $message
} -result {1 {programming::lookup: no line for tt 110 °C}}

test programming-programmed {the IREF that a code and IIN program, by hand 23 x 100 nA / (16 x 64)} -body {
    format %.8g [programming::programmed 23 100e-9]
} -result {2.2460938e-09}
