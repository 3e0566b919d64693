# Tests of benches/measure.tcl on the synthetic records in tests/cases

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

proc case {name} {
    return [measure::read_record [file join $::root tests cases $name]]
}

# Equal within 0.1%, which still catches a factor of 2 or a sign.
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

# Reading records

test read-1 {a good record has every column and row} -body {
    set record [case good.rec]
    list [llength [dict keys $record]] [llength [dict get $record time]] \
        [lindex [dict keys $record] 0] [lindex [dict keys $record] end]
} -result {29 90 time i(vvref)}

test read-2 {a missing file fails} -body {
    measure::read_record [file join $root tests cases no_such.rec]
} -returnCodes error -match glob -result {*does not exist*}

test read-3 {an empty record fails} -body {
    case empty.rec
} -returnCodes error -match glob -result {*no rows*}

test read-4 {a header without rows fails} -body {
    case header_only.rec
} -returnCodes error -match glob -result {*no rows*}

test read-5 {a short row fails} -body {
    case short_row.rec
} -returnCodes error -match glob -result {*has 28 values, expected 29*}

test read-6 {a non-numeric value fails} -body {
    case bad_value.rec
} -returnCodes error -match glob -result {*bad value '1.2x'*}

test read-7 {nan fails} -body {
    case nan_value.rec
} -returnCodes error -match glob -result {*bad value 'nan'*}

test read-8 {time stepping back fails} -body {
    case time_back.rec
} -returnCodes error -match glob -result {*steps back*}

test read-9 {a missing column fails when asked for} -body {
    measure::column [case good.rec] v(ctlp9)
} -returnCodes error -match glob -result {*no column v(ctlp9)*}

# Waveform access

test value-1 {interpolation inside a clk edge} -body {
    # clk rises from 0 at 4.95 ns to 1.2 V at 5.05 ns
    list [measure::value_at [case good.rec] v(clk_pin) 5e-9] \
        [measure::value_at [case good.rec] v(clk_pin) 5.025e-9]
} -match near -result {0.6 0.9}

test value-2 {a time outside the record fails} -body {
    measure::value_at [case good.rec] v(clk_pin) 127e-9
} -returnCodes error -match glob -result {*outside the record*}

test crossings-1 {rising clk crossings at 5, 45, 85 and 125 ns} -body {
    measure::crossings [case good.rec] v(clk_pin) 0.6 rise
} -match near -result {5e-9 45e-9 85e-9 125e-9}

test crossings-2 {falling clk crossings at 15, 55 and 95 ns} -body {
    measure::crossings [case good.rec] v(clk_pin) 0.6 fall
} -match near -result {15e-9 55e-9 95e-9}

test crossings-3 {a crossing off the 50% point is interpolated} -body {
    # 0.3 V is a quarter of the way up the 100 ps edge
    lindex [measure::crossings [case good.rec] v(clk_pin) 0.3 rise] 1
} -match near -result 44.975e-9

test crossings-4 {a bad direction fails} -body {
    measure::crossings [case good.rec] v(clk_pin) 0.6 up
} -returnCodes error -match glob -result {*rise or fall*}

test mean-1 {mean vref current over the measured span} -body {
    measure::mean [case good.rec] i(vvref) 15e-9 125e-9
} -match near -result -10e-6

test mean-2 {mean straddling the dummy step} -body {
    # 50 uA up to 15 ns (less the 1 ps step), then -10 uA
    measure::mean [case good.rec] i(vvref) 5e-9 25e-9
} -match near -result 20e-6

test mean-3 {an empty interval fails} -body {
    measure::mean [case good.rec] i(vvref) 20e-9 20e-9
} -returnCodes error -match glob -result {*empty interval*}

# Windows

test windows-1 {windows run from clk falling to the next clk rising} -body {
    concat {*}[measure::windows [case good.rec] 1.2 3]
} -match near -result {15e-9 45e-9 55e-9 85e-9 95e-9 125e-9}

test windows-2 {a wrong window count fails} -body {
    measure::windows [case good.rec] 1.2 4
} -returnCodes error -match glob -result {found 3 conversion windows, expected 4}

test windows-3 {a record cut inside the last window has one window fewer} -body {
    measure::windows [case truncated.rec] 1.2 3
} -returnCodes error -match glob -result {found 2 conversion windows, expected 3}

# Logic levels

test logic-1 {levels against 0.3 and 0.7 vdd} -body {
    list [measure::logic 0.35 1.2] [measure::logic 0.37 1.2] [measure::logic 0.83 1.2] \
        [measure::logic 0.85 1.2]
} -result {0 {} {} 1}

test decision-1 {ctlp low is a 1, ctln low is a 0} -body {
    list [measure::decision 0.0 1.2 1.2] [measure::decision 1.2 0.0 1.2] \
        [measure::decision 1.2 1.2 1.2] [measure::decision 0.0 0.0 1.2] \
        [measure::decision 0.0 0.6 1.2]
} -result {1 0 {} {} {}}

# Conversions

proc summary {record count} {
    set result {}
    foreach conversion [measure::conversions $record 1.2 $count] {
        lappend result [list [dict get $conversion code] [dict get $conversion bits] \
            [format %.4f [expr {1e9 * [dict get $conversion slack]}]]]
    }
    return $result
}

test conversion-1 {codes, bits and slacks of clean conversions} -body {
    summary [case good.rec] 3
} -result {{165 8 10.0000} {60 8 25.0000} {129 8 5.0000}}

test conversion-2 {the same with the smallest slack first} -body {
    summary [case good_reversed.rec] 3
} -result {{165 8 5.0000} {60 8 25.0000} {129 8 10.0000}}

test conversion-3 {eoc time and latched decisions} -body {
    set conversion [lindex [measure::conversions [case good.rec] 1.2 3] 0]
    list [format %.4f [expr {1e9 * [dict get $conversion eoc]}]] \
        [dict get $conversion decisions] [dict get $conversion latch_code]
} -result {35.0000 {1 0 1 0 0 1 0 1} 165}

test conversion-4 {a window without eoc has minus its length as slack} -body {
    summary [case missing_eoc.rec] 3
} -result {{165 8 10.0000} {165 8 -30.0000} {129 8 5.0000}}

test conversion-5 {a conversion cut off by clk rising} -body {
    set conversion [lindex [measure::conversions [case cutoff.rec] 1.2 3] 1]
    list [dict get $conversion bits] [dict get $conversion decisions] \
        [format %.4f [expr {1e9 * [dict get $conversion slack]}]] [dict get $conversion eoc]
} -result {5 {0 0 1 1 1 {} {} {}} -30.0000 {}}

test conversion-6 {pins that differ from the latches give a negative slack} -body {
    set conversion [lindex [measure::conversions [case pin_mismatch.rec] 1.2 3] 2]
    list [dict get $conversion code] [dict get $conversion latch_code] \
        [format %.4f [expr {1e9 * [dict get $conversion slack]}]]
} -result {128 129 -30.0000}

test conversion-7 {a mid-level pin leaves no code and a negative slack} -body {
    summary [case pin_midlevel.rec] 3
} -result {{165 8 10.0000} {{} 8 -30.0000} {129 8 5.0000}}

test conversion-8 {a mid-level latch output is unresolved} -body {
    set conversion [lindex [measure::conversions [case latch_midlevel.rec] 1.2 3] 0]
    list [dict get $conversion bits] [dict get $conversion latch_code] \
        [format %.4f [expr {1e9 * [dict get $conversion slack]}]]
} -result {7 {} -30.0000}

test conversion-10 {latches are read before a reset that follows the edge closely} -body {
    summary [case edge_reset.rec] 3
} -result {{165 8 10.0000} {60 8 25.0000} {129 8 5.0000}}

test conversion-9 {missing latch columns fail} -body {
    set record [dict remove [case good.rec] v(xdut.xloop.ctln5)]
    measure::conversions $record 1.2 3
} -returnCodes error -match glob -result {*no column v(xdut.xloop.ctln5)*}

# Worst of several

test least-1 {smallest slack, smallest last} -body {
    expr {1e9 * [measure::least [measure::conversions [case good.rec] 1.2 3] slack]}
} -match near -result 5.0

test least-2 {smallest slack, smallest first} -body {
    expr {1e9 * [measure::least [measure::conversions [case good_reversed.rec] 1.2 3] slack]}
} -match near -result 5.0

test least-3 {a missing eoc sets the bench slack} -body {
    expr {1e9 * [measure::least [measure::conversions [case missing_eoc.rec] 1.2 3] slack]}
} -match near -result -30.0

test least-4 {fewest bits in either order} -body {
    list [measure::least {{bits 8} {bits 5}} bits] [measure::least {{bits 5} {bits 8}} bits]
} -result {5 5}

test least-5 {no conversions fails} -body {
    measure::least {} slack
} -returnCodes error -match glob -result {no conversions}

# Pin setup to eoc

proc setups {record} {
    set result {}
    foreach conversion [measure::conversions $record 1.2 3] {
        lappend result [expr {1e9 * [dict get $conversion setup]}]
    }
    return $result
}

test setup-1 {setup of each conversion, one pin late} -body {
    setups [case setup.rec]
} -match near -result {0.3 0.5 -0.1}

test setup-2 {least setup, late pin last} -body {
    expr {1e9 * [measure::least_setup [measure::conversions [case setup.rec] 1.2 3]]}
} -match near -result -0.1

test setup-3 {least setup, late pin first} -body {
    expr {1e9 * [measure::least_setup [measure::conversions [case setup_reversed.rec] 1.2 3]]}
} -match near -result -0.1

test setup-4 {a window without eoc has no setup and is left out} -body {
    set conversions [measure::conversions [case missing_eoc.rec] 1.2 3]
    list [dict get [lindex $conversions 1] setup] \
        [format %.4f [expr {1e9 * [measure::least_setup $conversions]}]]
} -result {{} 0.0000}

test setup-5 {pins that never move leave no setup, which fails} -body {
    measure::least_setup [measure::conversions [case setup_still.rec] 1.2 3]
} -returnCodes error -match glob -result {no conversion moved a pin*}

# Bit cycle

# A record from piecewise-linear columns {t v t v ...}, sampled at every
# breakpoint of any column, so interpolation gives the columns exactly.
proc pwl_record {columns} {
    set times {}
    dict for {name points} $columns {
        foreach {t v} $points {
            lappend times $t
        }
    }
    set record [dict create time [lsort -real -unique $times]]
    dict for {name points} $columns {
        set values {}
        foreach t [dict get $record time] {
            set value [lindex $points 1]
            foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
                if {$t >= $t0 && $t <= $t1} {
                    set value [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                    break
                }
                set value $v1
            }
            lappend values $value
        }
        dict set record $name $values
    }
    return $record
}

# Logic steps {time level ...} as 20 ps ramps centred on each time, 1.2 V.
proc steps {initial args} {
    set points [list 0 [expr {1.2 * $initial}]]
    set level $initial
    foreach {t new} $args {
        lappend points [expr {$t - 10e-12}] [expr {1.2 * $level}] [expr {$t + 10e-12}] [expr {1.2 * $new}]
        set level $new
    }
    lappend points 40e-9 [expr {1.2 * $level}]
    return $points
}

# clk falls at 1 ns; releases at the given times, each reset after the
# given delay; eoc rises at eoc unless it is "".
proc cycle_record {rises delays eoc} {
    set enable {}
    foreach rise $rises delay $delays {
        lappend enable $rise 1 [expr {$rise + $delay}] 0
    }
    set columns [dict create v(clk) [steps 1 1e-9 0] v(cmp_en) [steps 0 {*}$enable]]
    dict set columns v(eoc) [expr {$eoc eq "" ? [steps 0] : [steps 0 $eoc 1]}]
    return [pwl_record $columns]
}

proc cycle_ns {record} {
    set summary [measure::cycle_summary $record 0.6]
    list [format %.4f [expr {1e9 * [dict get $summary cycle]}]] \
        [format %.4f [expr {1e9 * [dict get $summary window]}]] \
        [format %.4f [expr {1e9 * [dict get $summary eoc]}]]
}

test cycle-1 {longest cycle late, shortest reset early} -body {
    cycle_ns [cycle_record {1.5e-9 3.5e-9 5.5e-9 7.5e-9 9.5e-9 11.5e-9 13.5e-9 16e-9} \
        {0.5e-9 0.9e-9 0.5e-9 0.5e-9 0.5e-9 0.5e-9 0.5e-9 0.5e-9} 17e-9]
} -result {2.5000 1.1000 16.0000}

test cycle-2 {longest cycle early, shortest reset late} -body {
    cycle_ns [cycle_record {1.5e-9 4e-9 6e-9 8e-9 10e-9 12e-9 14e-9 16e-9} \
        {0.5e-9 0.5e-9 0.5e-9 0.5e-9 0.5e-9 0.5e-9 0.9e-9 0.5e-9} 17e-9]
} -result {2.5000 1.1000 16.0000}

test cycle-3 {seven releases fail} -body {
    cycle_ns [cycle_record {1.5e-9 3.5e-9 5.5e-9 7.5e-9 9.5e-9 11.5e-9 13.5e-9} \
        {0.5e-9 0.5e-9 0.5e-9 0.5e-9 0.5e-9 0.5e-9 0.5e-9} 17e-9]
} -returnCodes error -match glob -result {expected 8 releases and 8 resets, found 7 and 7}

test cycle-4 {a conversion without eoc fails} -body {
    cycle_ns [cycle_record {1.5e-9 3.5e-9 5.5e-9 7.5e-9 9.5e-9 11.5e-9 13.5e-9 16e-9} \
        {0.5e-9 0.5e-9 0.5e-9 0.5e-9 0.5e-9 0.5e-9 0.5e-9 0.5e-9} ""]
} -returnCodes error -result {eoc never rises after clk falls}

test step-1 {least growth between trim codes} -body {
    measure::least_step {0.5 0.6 0.64 0.8}
} -match near -result 0.04

test step-2 {a window that shrinks gives a negative step} -body {
    measure::least_step {0.8 0.64 0.6 0.5}
} -match near -result -0.16

test step-3 {one value has no step} -body {
    measure::least_step {0.5}
} -returnCodes error -result {a step needs at least two values}

test analysis-1 {analysis times of two runs} -body {
    measure::analysis_seconds [file join $::root tests cases two_runs.log] 2
} -match near -result 99.75

test analysis-2 {a wrong count of runs fails} -body {
    measure::analysis_seconds [file join $::root tests cases two_runs.log] 7
} -returnCodes error -match glob -result {*holds 2 analysis times, not 7}

test analysis-3 {a missing log fails} -body {
    measure::analysis_seconds [file join $::root tests cases no_such.log] 2
} -returnCodes error -match glob -result {run log * does not exist}

# Fit

test fit-1 {exact line} -body {
    set fit [measure::fit {-2 -1 0 1 2} {108 118 128 138 148}]
    list [dict get $fit slope] [dict get $fit intercept] [dict get $fit error]
} -match near -result {10 128 0}

test fit-2 {one code off by one} -body {
    # codes 0 2 5 6 8 at levels 0 to 4: line 0.2 + 2x, worst residual 0.8
    set fit [measure::fit {0 1 2 3 4} {0 2 5 6 8}]
    list [dict get $fit slope] [dict get $fit intercept] [dict get $fit error]
} -match near -result {2 0.2 0.8}

test fit-3 {a code off at the end, in either order} -body {
    # line 1.6x - 0.4, worst residual 0.8 at level 2
    set a [dict get [measure::fit {0 1 2 3} {0 1 2 5}] error]
    set b [dict get [measure::fit {3 2 1 0} {5 2 1 0}] error]
    list $a $b
} -match near -result {0.8 0.8}

test fit-4 {a missing code fails} -body {
    measure::fit {0 1 2} {0 {} 2}
} -returnCodes error -match glob -result {*not a valid code*}

test fit-5 {unequal lengths fail} -body {
    measure::fit {0 1 2 3} {0 1 2}
} -returnCodes error -match glob -result {*4 levels but 3 codes*}

test fit-6 {equal levels fail} -body {
    measure::fit {1 1 1} {0 1 2}
} -returnCodes error -match glob -result {*all levels are equal*}

# Power and idle current

test power-1 {power over the measured windows} -body {
    # vdd: 70 ns at 100 uA and 40 ns at 20 uA over 110 ns; vref: 10 uA
    set record [case good.rec]
    measure::power_mw $record 1.2 0.9 15e-9 125e-9
} -match near -result [expr {1e3 * (1.2 * 7800e-15 / 110e-9 + 0.9 * 10e-6)}]

test power-2 {power with one eoc missing} -body {
    # vdd: 95 ns at 100 uA and 15 ns at 20 uA
    set record [case missing_eoc.rec]
    measure::power_mw $record 1.2 0.9 15e-9 125e-9
} -match near -result [expr {1e3 * (1.2 * 9800e-15 / 110e-9 + 0.9 * 10e-6)}]

test idle-1 {idle current after eoc} -body {
    set record [case good.rec]
    measure::idle_ua $record [measure::conversions $record 1.2 3]
} -match near -result 20.0

test idle-2 {windows without eoc are left out of the idle current} -body {
    set record [case missing_eoc.rec]
    measure::idle_ua $record [measure::conversions $record 1.2 3]
} -match near -result 20.0

test idle-3 {no eoc at all fails} -body {
    set record [case good.rec]
    measure::idle_ua $record {{eoc {} end 45e-9} {eoc {} end 85e-9}}
} -returnCodes error -match glob -result {*no window has an eoc*}

test idle-4 {a missing current column fails} -body {
    set record [dict remove [case good.rec] i(vvdd)]
    measure::power_mw $record 1.2 0.9 15e-9 125e-9
} -returnCodes error -match glob -result {*no column i(vvdd)*}

# Bisection

proc step {threshold level} {
    expr {$level > $threshold}
}

test bisect-1 {finds a threshold to the resolution} -body {
    set found [measure::bisect {step 0.0123} -0.05 0.05 5e-6]
    expr {abs($found - 0.0123) <= 5e-6}
} -result 1

test bisect-2 {finds a negative threshold} -body {
    set found [measure::bisect {step -0.0071} -0.05 0.05 5e-6]
    expr {abs($found + 0.0071) <= 5e-6}
} -result 1

test bisect-3 {a threshold below the interval fails} -body {
    measure::bisect {step -0.1} -0.05 0.05 5e-6
} -returnCodes error -match glob -result {*already 1 at the low end*}

test bisect-4 {a threshold above the interval fails} -body {
    measure::bisect {step 0.1} -0.05 0.05 5e-6
} -returnCodes error -match glob -result {*still 0 at the high end*}

test bisect-5 {a decision of the wrong sense fails} -body {
    measure::bisect {apply {{level} {expr {$level < 0.01}}}} -0.05 0.05 5e-6
} -returnCodes error -match glob -result {*already 1 at the low end*}

test bisect-6 {a garbled decision fails} -body {
    measure::bisect {apply {{level} {return ""}}} -0.05 0.05 5e-6
} -returnCodes error -match glob -result {*not 0 or 1*}

# Code width

test width-1 {thresholds one LSB apart give a width of one} -body {
    measure::code_width 0.2e-3 7.23125e-3 7.03125e-3
} -match near -result 1.0

test width-2 {unequal thresholds in order, either side of zero} -body {
    list [measure::code_width -1.0e-3 4.625e-3 7.03125e-3] \
        [measure::code_width 3.0e-3 11.4375e-3 7.03125e-3]
} -match near -result {0.8 1.2}

test width-3 {the same pair reversed fails} -body {
    list [catch {measure::code_width 4.625e-3 -1.0e-3 7.03125e-3} a] $a \
        [catch {measure::code_width 11.4375e-3 3.0e-3 7.03125e-3} b] $b
} -result {1 {upper threshold -1.0e-3 lies below lower threshold 4.625e-3} 1 {upper threshold 3.0e-3 lies below lower threshold 11.4375e-3}}

test width-4 {equal thresholds leave no code} -body {
    measure::code_width 2.5e-3 2.5e-3 7.03125e-3
} -result 0.0

test width-5 {a missing threshold fails} -body {
    list [catch {measure::code_width {} 7.2e-3 7.03125e-3} a] $a \
        [catch {measure::code_width 0.2e-3 {} 7.03125e-3} b] $b
} -result {1 {'' is not a number} 1 {'' is not a number}}

test width-6 {garbled thresholds and LSB fail} -body {
    list [catch {measure::code_width 0.2x 7.2e-3 7.03125e-3} a] $a \
        [catch {measure::code_width 0.2e-3 nan 7.03125e-3} b] $b \
        [catch {measure::code_width 0.2e-3 7.2e-3 inf} c] $c \
        [catch {measure::code_width 0.2e-3 7.2e-3 0} d] $d
} -result {1 {'0.2x' is not a number} 1 {'nan' is not a number} 1 {'inf' is not a number} 1 {the LSB must be positive, got 0}}

test width-7 {a missing argument fails} -body {
    measure::code_width 0.2e-3 7.2e-3
} -returnCodes error -match glob -result {wrong # args*}

# Settling

# Exponential approach with tau = 1 ns, sampled every 10 ps over 10 ns
proc approach {sign} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend times $t
        lappend values [expr {$sign * (1.0 - exp(-$t / 1e-9))}]
    }
    return [dict create time $times v $values]
}

test settled-1 {a rising exponential settles to 1% at ln(100) tau} -body {
    measure::settled [approach 1] v 0 10e-9 0.01
} -match near -result 4.6052e-9

test settled-2 {a falling one settles at the same time} -body {
    measure::settled [approach -1] v 0 10e-9 0.01
} -match near -result 4.6052e-9

test settled-3 {a tolerance twice as wide settles ln(2) tau sooner} -body {
    measure::settled [approach 1] v 0 10e-9 0.02
} -match near -result 3.9120e-9

test settled-4 {the last excursion counts, not the first entry} -body {
    set record [dict create time {0 1e-9 2e-9 3e-9 4e-9 5e-9} v {0 1 1 1.5 1 1}]
    measure::settled $record v 0 5e-9 0.1
} -match near -result 3.8e-9

test settled-5 {a column already settled gives the window start} -body {
    set record [dict create time {0 1e-9 2e-9} v {1 1 1}]
    measure::settled $record v 0.5e-9 2e-9 0.1
} -match near -result 5e-10

test settled-6 {a window that ends before it starts fails} -body {
    measure::settled [approach 1] v 5e-9 4e-9 0.01
} -returnCodes error -match glob -result {*ends before*}

test settled-7 {a missing column fails} -body {
    measure::settled [approach 1] w 0 10e-9 0.01
} -returnCodes error -match glob -result {*w*}

# Latch regeneration

set regeneration_rises {1e-9 3e-9 5e-9 7e-9 9e-9}

test regeneration-1 {median tau over five releases, past the kick at each release} -body {
    # taus 70, 40, 90, 50 and 44 ps
    measure::regeneration_tau [case regeneration.rec] v(cmpp) v(cmpn) $regeneration_rises 0.1 0.4
} -match near -result 50e-12

test regeneration-2 {each release keeps its own tau} -body {
    # taus 70, 40 and 90 ps
    measure::regeneration_tau [case regeneration.rec] v(cmpp) v(cmpn) {1e-9 3e-9 5e-9} 0.02 0.8
} -match near -result 70e-12

test regeneration-3 {even count takes the mean of the middle two} -body {
    # taus 70, 40, 90 and 50 ps
    measure::regeneration_tau [case regeneration.rec] v(cmpp) v(cmpn) {1e-9 3e-9 5e-9 7e-9} 0.1 0.4
} -match near -result 60e-12

test regeneration-4 {a missing column fails} -body {
    set record [dict remove [case regeneration.rec] v(cmpn)]
    measure::regeneration_tau $record v(cmpp) v(cmpn) $regeneration_rises 0.1 0.4
} -returnCodes error -match glob -result {*no column v(cmpn)*}

test regeneration-5 {a nan in the record fails} -body {
    case regeneration_nan.rec
} -returnCodes error -match glob -result {*bad value 'nan'*}

test regeneration-6 {two decisions are too few} -body {
    measure::regeneration_tau [case regeneration.rec] v(cmpp) v(cmpn) {1e-9 3e-9} 0.1 0.4
} -returnCodes error -result {a median needs at least three decisions, got 2}

test regeneration-7 {a latch that never decides fails} -body {
    measure::regeneration_tau [case regeneration_stuck.rec] v(cmpp) v(cmpn) $regeneration_rises 0.1 0.4
} -returnCodes error -result {|v(cmpp) - v(cmpn)| never reaches 0.4 after the release at 7e-9}

test regeneration-8 {a record cut before the last decision fails} -body {
    # rows every 10 ps, kept up to 9.2 ns
    set record {}
    dict for {name values} [case regeneration.rec] {
        dict set record $name [lrange $values 0 920]
    }
    measure::regeneration_tau $record v(cmpp) v(cmpn) $regeneration_rises 0.1 0.4
} -returnCodes error -result {|v(cmpp) - v(cmpn)| never reaches 0.4 after the release at 9e-9}

test regeneration-9 {a split already above the low level at release fails} -body {
    measure::regeneration_tau [case regeneration.rec] v(cmpp) v(cmpn) {1.1e-9 3.1e-9 5.1e-9} 1e-3 0.4
} -returnCodes error -result {|v(cmpp) - v(cmpn)| is already above 1e-3 at the release at 1.1e-9}

test regeneration-10 {garbled levels fail} -body {
    set record [case regeneration.rec]
    list [catch {measure::regeneration_tau $record v(cmpp) v(cmpn) $regeneration_rises 0.1 x} a] $a \
        [catch {measure::regeneration_tau $record v(cmpp) v(cmpn) $regeneration_rises 0.4 0.1} b] $b \
        [catch {measure::regeneration_tau $record v(cmpp) v(cmpn) {1e-9 {} 5e-9} 0.1 0.4} c] $c
} -result {1 {'x' is not a number} 1 {levels must rise from above zero, got 0.4 to 0.1} 1 {'' is not a number}}

cleanupTests
