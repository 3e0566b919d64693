# Runs every tests/*.test in one interpreter; exits 1 on any failure

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 {*}$argv

# runAllTests finds nothing to fail on when no file matches, so an empty
# set of tests is an error here.
if {[llength [glob -nocomplain -directory $here *.test]] == 0} {
    puts stderr "no test files in $here"
    exit 1
}
exit [runAllTests]
