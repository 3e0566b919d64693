# Tests of doc/results.tcl on small values tables

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc table {name} {
    global root cases
    set here [pwd]
    cd $root
    try {
        return [exec tclsh doc/results.tcl [file join $cases $name]]
    } finally {
        cd $here
    }
}

test results-1 {both temperatures in one cell, margin of the worse} -body {
    set text [table results_values.csv]
    set start [string first "bit_cycle (ns)" $text]
    string range $text $start [expr {$start + 120}]
} -match glob -result {*1.8 / 2.1 (1.3)*3.5 (-0.1, missed)*}

test results-2 {a row with a min and a max takes the nearer bound} -body {
    set text [table results_values.csv]
    set start [string first "code128_width (own) (LSB)" $text]
    string range $text $start [expr {$start + 160}]
} -match glob -result {*at least 0.75, at most 1.25*-*-*1.1 (0.15)*}

test results-3 {a value that is not a number fails} -body {
    table results_garbled.csv
} -returnCodes error -match glob -result {*gives 'fast' for bit_cycle*}

cleanupTests
