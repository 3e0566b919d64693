# Tests of doc/plots/sheet.tcl on small synthetic records and run folders

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc plots sheet.tcl]

proc near {value expected {tolerance 1e-3}} {
    return [expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}]
}

customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![near $a $e]} {
            return 0
        }
    }
    return 1
}}}

# Piecewise-linear column on a 0.05 ns grid from {time value ...} corners in ns.
proc wave {corners stop} {
    set values {}
    for {set k 0} {$k * 0.05 <= $stop + 1e-9} {incr k} {
        set t [expr {$k * 0.05}]
        set value [lindex $corners 1]
        foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
            if {$t >= $t0 && $t <= $t1} {
                set value [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
            if {$t > $t1} {
                set value $v1
            }
        }
        lappend values $value
    }
    return $values
}

proc grid {stop} {
    set times {}
    for {set k 0} {$k * 0.05 <= $stop + 1e-9} {incr k} {
        lappend times [expr {$k * 0.05e-9}]
    }
    return $times
}

# Two windows, 10 to 40 ns and 50 to 80 ns, at vdd 1 V. eoc rises at 30 and
# 70 ns and falls 2.5 ns and 3 ns after the clk rises. d0 moves first in
# the first window (28.5 ns), d7 first in the second (68 ns).
proc timing_record {{stop 90} {eoc {}}} {
    set clk {0 1 9.95 1 10.05 0 39.95 0 40.05 1 49.95 1 50.05 0 79.95 0 80.05 1}
    if {$eoc eq ""} {
        set eoc {0 0 29.95 0 30.05 1 42.45 1 42.55 0 69.95 0 70.05 1 82.95 1 83.05 0}
    }
    set d7 {0 0 28.95 0 29.05 1 67.95 1 68.05 0}
    set d0 {0 1 28.45 1 28.55 0 68.95 0 69.05 1}
    return [dict create time [grid $stop] v(clk_pin) [wave $clk $stop] v(eoc) [wave $eoc $stop] \
        v(d7) [wave $d7 $stop] v(d0) [wave $d0 $stop]]
}

proc timing_windows {record} {
    return [measure::windows $record 1.0 2]
}

# Power

test power-1 {vdd and vref power and the vref current, with their signs} -body {
    set record [dict create time {0 1e-6} i(vvdd) {-100e-6 -100e-6} i(vvref) {-50e-6 -50e-6}]
    set split [sheet::power_split $record 1.2 0.9 0 1e-6]
    list [dict get $split vdd_mw] [dict get $split vref_mw] [dict get $split vref_ua]
} -match near -result {0.12 0.045 50}

test power-2 {the mean is taken over the interval alone} -body {
    set record [dict create time {0 1e-6 1e-6 2e-6} i(vvdd) {0 0 -200e-6 -200e-6} \
        i(vvref) {-10e-6 -10e-6 0 0}]
    set split [sheet::power_split $record 1.0 1.0 1e-6 2e-6]
    list [dict get $split vdd_mw] [dict get $split vref_ua]
} -match near -result {0.2 0}

test power-3 {a record without the vref current fails} -body {
    sheet::power_split [dict create time {0 1e-6} i(vvdd) {0 0}] 1.2 0.9 0 1e-6
} -returnCodes error -match glob -result {*no column i(vvref)*}

# Edges

test edges-1 {clk rise to eoc fall in each window} -body {
    set record [timing_record]
    sheet::eoc_fall_delays $record 1.0 [timing_windows $record]
} -match near -result {2.5e-9 3e-9}

test edges-2 {a record that ends before the last eoc fall leaves that window out} -body {
    set record [timing_record 81]
    sheet::eoc_fall_delays $record 1.0 [timing_windows $record]
} -match near -result {2.5e-9}

test edges-3 {eoc still high when the next window opens fails} -body {
    set record [timing_record 90 {0 0 29.95 0 30.05 1 82.95 1 83.05 0}]
    sheet::eoc_fall_delays $record 1.0 [timing_windows $record]
} -returnCodes error -match glob -result {*does not fall*}

test edges-4 {the previous code is held from clk fall to the first pin move, either pin first} -body {
    set record [timing_record]
    sheet::code_holds $record 1.0 [timing_windows $record] {v(d7) v(d0)}
} -match near -result {18.5e-9 18e-9}

test edges-5 {no pin moving in any window fails} -body {
    set record [timing_record]
    dict set record v(d7) [lrepeat [llength [dict get $record time]] 0.0]
    sheet::code_holds $record 1.0 [timing_windows $record] {v(d7)}
} -returnCodes error -match glob -result {*no data pin moved*}

test edges-6 {pins still in track, then one moving in track} -body {
    set record [timing_record]
    set windows [timing_windows $record]
    set still [sheet::track_moves $record 1.0 $windows {v(d7) v(d0)}]
    dict set record v(d0) [wave {0 1 28.45 1 28.55 0 44.95 0 45.05 1} 90]
    list $still [sheet::track_moves $record 1.0 $windows {v(d7) v(d0)}]
} -result {0 1}

test edges-7 {largest and smallest in both orders, and an empty list fails} -body {
    list [sheet::largest {1.5 3.0}] [sheet::largest {3.0 1.5}] \
        [sheet::smallest {1.5 3.0}] [sheet::smallest {3.0 1.5}] \
        [catch {sheet::largest {}}] [catch {sheet::smallest {}}]
} -result {3.0 3.0 1.5 1.5 1 1}

# Run folders

test folder-1 {the last .param wins} -body {
    sheet::param ".param fsample=25e6\n.param fsample=40e6\n" fsample
} -result 40e6

test folder-2 {a missing or garbled .param fails} -body {
    list [catch {sheet::param ".param vref=0.9\n" vdd} one] $one \
        [catch {sheet::param ".param vdd=1.2x\n" vdd} two] $two
} -match glob -result {1 {no .param vdd} 1 {*not a positive number}}

test folder-3 {settings of a ramp folder} -setup {
    set dir [makeDirectory ramp_case]
    makeFile ".temp 27\n.param vdd=1.08\n.param vref=0.9" [file join $dir header.spice]
    makeFile "* UMBRA whole-macro testbench, 17 conversions\n.param fsample=10e6" [file join $dir ramp.sp]
} -body {
    set settings [sheet::ramp_settings $dir]
    list [dict get $settings vdd] [dict get $settings vref] [dict get $settings fsample] \
        [dict get $settings count]
} -cleanup {
    removeDirectory ramp_case
} -result {1.08 0.9 10e6 17}

test folder-4 {a folder without its header fails} -setup {
    set dir [makeDirectory ramp_bare]
    makeFile "* UMBRA whole-macro testbench, 17 conversions\n.param fsample=10e6" [file join $dir ramp.sp]
} -body {
    sheet::ramp_settings $dir
} -cleanup {
    removeDirectory ramp_bare
} -returnCodes error -match glob -result {*header.spice does not exist}

test folder-5 {a deck that is not the whole-macro testbench fails} -setup {
    set dir [makeDirectory ramp_other]
    makeFile ".param vdd=1.2\n.param vref=0.9" [file join $dir header.spice]
    makeFile "* some other deck\n.param fsample=10e6" [file join $dir ramp.sp]
} -body {
    sheet::ramp_settings $dir
} -cleanup {
    removeDirectory ramp_other
} -returnCodes error -match glob -result {*not a whole-macro testbench}

test folder-6 {a run without ramp folders fails} -setup {
    set dir [makeDirectory run_empty]
} -body {
    sheet::ramp_folders $dir
} -cleanup {
    removeDirectory run_empty
} -returnCodes error -match glob -result {no ramp folders*}

cleanupTests
