# Writes the synthetic wrdata records in this folder: tclsh tests/cases/generate.tcl
#
# Every record has vdd = 1.2 V and a 25 MS/s clock: the dummy cycle, then
# three windows (15-45 ns, 55-85 ns, 95-125 ns at the clk 50% points). All
# signals are piecewise linear and every breakpoint is a row, so the answers
# in the tests are exact up to rounding.

set here [file dirname [file normalize [info script]]]
set vdd 1.2
set edge 100e-12
set windows {{15e-9 45e-9} {55e-9 85e-9} {95e-9 125e-9}}
set stop 126e-9

# Value of a PWL {t v t v ...} at t, constant outside its points.
proc pwl_value {points t} {
    if {$t <= [lindex $points 0]} {
        return [lindex $points 1]
    }
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t >= $t0 && $t <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

# Steps of a logic signal: list of {time level}, each a 100 ps ramp centred
# on its time.
proc logic_pwl {initial steps} {
    global vdd edge
    set points [list 0 [expr {$initial * $vdd}]]
    set level $initial
    foreach step $steps {
        lassign $step t new
        lappend points [expr {$t - $edge / 2}] [expr {$level * $vdd}]
        lappend points [expr {$t + $edge / 2}] [expr {$new * $vdd}]
        set level $new
    }
    return $points
}

proc clock_pwl {} {
    global windows
    set steps [list [list 5e-9 1]]
    foreach window $windows {
        lassign $window start end
        lappend steps [list $start 0] [list $end 1]
    }
    return [logic_pwl 0 $steps]
}

# conversions: one dict a window with keys eoc (time or ""), code (the
# pins after eoc), latches (8 decisions, 1, 0 or "" undecided), optional
# setup, the time the pins move before eoc (0 by default), and optional
# midlevel {node volts} forced from 1 ns before the window end, and optional
# reset, the latch reset time after the window end (0.2 ns by default).
proc write_record {name comment conversions {vdd_dummy -1e-3}} {
    global here vdd windows stop

    set columns [dict create v(clk_pin) [clock_pwl]]

    # eoc and pins
    set eoc_steps {}
    set pin_steps [lrepeat 8 {}]
    set pins [lrepeat 8 0]
    foreach conversion $conversions window $windows {
        lassign $window start end
        set t [dict get $conversion eoc]
        if {$t eq ""} {
            continue
        }
        lappend eoc_steps [list $t 1] [list [expr {$end + 0.2e-9}] 0]
        set code [dict get $conversion code]
        set moved $t
        if {[dict exists $conversion setup]} {
            set moved [expr {$t - [dict get $conversion setup]}]
        }
        for {set bit 0} {$bit < 8} {incr bit} {
            set level [expr {($code >> (7 - $bit)) & 1}]
            lset pin_steps $bit end+1 [list $moved $level]
        }
    }
    dict set columns v(eoc) [logic_pwl 0 $eoc_steps]
    foreach pin {d7 d6 d5 d4 d3 d2 d1 d0} steps $pin_steps {
        dict set columns v($pin) [logic_pwl 0 $steps]
    }

    # Latches are both high during track, latch K decides at start + 2K ns
    # and all reset 0.2 ns after the clk rising edge.
    for {set k 1} {$k <= 8} {incr k} {
        set p_steps {}
        set n_steps {}
        foreach conversion $conversions window $windows {
            lassign $window start end
            set bit [lindex [dict get $conversion latches] $k-1]
            if {$bit eq ""} {
                continue
            }
            set t [expr {$start + 2e-9 * $k}]
            set reset [expr {$end + ([dict exists $conversion reset]
                ? [dict get $conversion reset] : 0.2e-9)}]
            if {$bit} {
                lappend p_steps [list $t 0] [list $reset 1]
            } else {
                lappend n_steps [list $t 0] [list $reset 1]
            }
        }
        dict set columns v(xdut.xloop.ctlp$k) [logic_pwl 1 $p_steps]
        dict set columns v(xdut.xloop.ctln$k) [logic_pwl 1 $n_steps]
    }

    # Forced mid-level nodes
    foreach conversion $conversions window $windows {
        if {![dict exists $conversion midlevel]} {
            continue
        }
        lassign $window start end
        lassign [dict get $conversion midlevel] node volts
        set points [dict get $columns $node]
        set from [expr {$end - 1e-9}]
        set before [pwl_value $points $from]
        set after [pwl_value $points [expr {$end + 0.1e-9}]]
        set lower {}
        set upper {}
        foreach {t v} $points {
            if {$t < $from} {
                lappend lower $t $v
            } elseif {$t > $end + 0.1e-9} {
                lappend upper $t $v
            }
        }
        set points [concat $lower [list $from $before [expr {$from + 1e-12}] $volts \
            $end $volts [expr {$end + 0.1e-9}] $after] $upper]
        dict set columns $node $points
    }

    # Currents: vdd draws 100 uA, 20 uA from eoc to the window end and 1 mA
    # in the dummy cycle; vref draws 10 uA and returns 50 uA in the dummy
    # cycle. Steps take 1 ps, starting at their time.
    set first [lindex $windows 0 0]
    set vdd_points [list 0 $vdd_dummy [expr {$first - 1e-12}] $vdd_dummy $first -100e-6]
    foreach conversion $conversions window $windows {
        lassign $window start end
        set t [dict get $conversion eoc]
        if {$t ne ""} {
            lappend vdd_points $t -100e-6 [expr {$t + 1e-12}] -20e-6
            lappend vdd_points $end -20e-6 [expr {$end + 1e-12}] -100e-6
        }
    }
    lappend vdd_points $stop -100e-6
    dict set columns i(vvdd) $vdd_points
    dict set columns i(vvref) [list 0 50e-6 [expr {$first - 1e-12}] 50e-6 $first -10e-6 $stop -10e-6]

    # Rows at every breakpoint
    set times [list $stop]
    dict for {column points} $columns {
        foreach {t v} $points {
            if {$t >= 0 && $t <= $stop} {
                lappend times $t
            }
        }
    }
    set times [lsort -real -unique $times]

    set channel [open [file join $here $name] w]
    puts $channel "# Generated by tests/cases/generate.tcl: $comment"
    close $channel
    set channel [open [file join $here $name] a]
    puts $channel [join [concat time [dict keys $columns]] " "]
    foreach t $times {
        set row [list [format %.10e $t]]
        dict for {column points} $columns {
            lappend row [format %.10e [pwl_value $points $t]]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

# Conversion helpers
proc bits {code} {
    set result {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($code >> $bit) & 1}]
    }
    return $result
}

proc done {eoc code} {
    return [dict create eoc $eoc code $code latches [bits $code]]
}

# Slacks 10, 25 and 5 ns, smallest last
write_record good.rec "three clean conversions, codes 165 60 129, slacks 10 25 5 ns" [list \
    [done 35e-9 165] [done 60e-9 60] [done 120e-9 129]]

# Slacks 5, 25 and 10 ns, smallest first
write_record good_reversed.rec "three clean conversions, codes 165 60 129, slacks 5 25 10 ns" [list \
    [done 40e-9 165] [done 60e-9 60] [done 115e-9 129]]

# Second window never raises eoc although its latches decided
write_record missing_eoc.rec "second conversion without eoc" [list \
    [done 35e-9 165] [dict create eoc "" code 60 latches [bits 60]] [done 120e-9 129]]

# Second window cut off by clk rising after five decisions
write_record cutoff.rec "second conversion cut off after five decisions" [list \
    [done 35e-9 165] [dict create eoc "" code 0 latches [list 0 0 1 1 1 "" "" ""]] \
    [done 120e-9 129]]

# Third window: pins show 128 while the latches hold 129
write_record pin_mismatch.rec "third conversion pins 128, latches 129" [list \
    [done 35e-9 165] [done 60e-9 60] [dict create eoc 120e-9 code 128 latches [bits 129]]]

# Second window: d3 sits at 0.6 V at the window end
write_record pin_midlevel.rec "second conversion with d3 at 0.6 V" [list \
    [done 35e-9 165] [dict create eoc 60e-9 code 60 latches [bits 60] midlevel {v(d3) 0.6}] \
    [done 120e-9 129]]

# First window: ctln8 sits at 0.5 V at the window end
write_record latch_midlevel.rec "first conversion with ctln8 at 0.5 V" [list \
    [dict create eoc 35e-9 code 165 latches [bits 165] midlevel {v(xdut.xloop.ctln8) 0.5}] \
    [done 60e-9 60] [done 120e-9 129]]

# Third window: latches reset 10 ps after clk rising, so their 100 ps edge
# is 20% done 20 ps before it
write_record edge_reset.rec "third conversion with latches reset 10 ps after clk rising" [list \
    [done 35e-9 165] [done 60e-9 60] [dict merge [done 120e-9 129] {reset 10e-12}]]

# Pins move 0.3 ns, 0.5 ns and -0.1 ns (after) before eoc; 165 to 60 to 129
write_record setup.rec "pins 0.3, 0.5 and -0.1 ns before eoc" [list \
    [dict merge [done 35e-9 165] {setup 0.3e-9}] [dict merge [done 60e-9 60] {setup 0.5e-9}] \
    [dict merge [done 120e-9 129] {setup -0.1e-9}]]

# The same setups in the other order
write_record setup_reversed.rec "pins -0.1, 0.5 and 0.3 ns before eoc" [list \
    [dict merge [done 35e-9 165] {setup -0.1e-9}] [dict merge [done 60e-9 60] {setup 0.5e-9}] \
    [dict merge [done 120e-9 129] {setup 0.3e-9}]]

# Codes 0, 0, 0: no pin ever moves
write_record setup_still.rec "three conversions of code 0, pins never move" [list \
    [done 35e-9 0] [done 60e-9 0] [done 120e-9 0]]

# Garbled copies of good.rec, or of another record
proc derive {name comment change {source good.rec}} {
    global here
    set channel [open [file join $here $source] r]
    set lines [lrange [split [string trimright [read $channel] \n] \n] 1 end]
    close $channel
    set lines [apply [list lines $change] $lines]
    set channel [open [file join $here $name] w]
    puts $channel "# Generated by tests/cases/generate.tcl: $comment"
    puts -nonewline $channel [join $lines \n]
    if {[llength $lines]} {
        puts $channel ""
    }
    close $channel
}

derive bad_value.rec "good.rec with the v(eoc) value of row 40 replaced by 1.2x" {
    set row [lindex $lines 40]
    lset row 2 1.2x
    lset lines 40 [join $row " "]
    return $lines
}
derive nan_value.rec "good.rec with a v(d7) value of nan in row 20" {
    set row [lindex $lines 20]
    lset row 3 nan
    lset lines 20 [join $row " "]
    return $lines
}
derive short_row.rec "good.rec with the last value of row 30 removed" {
    lset lines 30 [join [lrange [lindex $lines 30] 0 end-1] " "]
    return $lines
}
derive header_only.rec "good.rec with its header line alone" {
    return [lrange $lines 0 0]
}
derive empty.rec "an empty record" {
    return {}
}
derive time_back.rec "good.rec with rows 50 and 51 swapped" {
    set row [lindex $lines 50]
    lset lines 50 [lindex $lines 51]
    lset lines 51 $row
    return $lines
}
derive truncated.rec "good.rec cut at 110 ns, inside the third window" {
    set kept [lrange $lines 0 0]
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] <= 110e-9} {
            lappend kept $line
        }
    }
    return $kept
}

# Latch regeneration: releases 2 ns apart from 1 ns, each with its own tau
# ("" for a latch that never decides). After each release p - n takes a kick
# of the other sign, peaking at 0.3 V after 10 ps, and then grows from 1 mV as
# exp(t / tau) up to the rail, until the reset 1.2 ns after the release.
# Samples every 10 ps.
proc write_regeneration {name comment taus} {
    global here vdd
    set kick 10e-12
    set channel [open [file join $here $name] w]
    puts $channel "# Generated by tests/cases/generate.tcl: $comment"
    puts $channel "time v(cmpp) v(cmpn)"
    set stop [expr {1e-9 + 2e-9 * [llength $taus]}]
    for {set i 0} {$i * 10e-12 <= $stop + 1e-15} {incr i} {
        set t [expr {$i * 10e-12}]
        set split 0.0
        set k 0
        foreach tau $taus {
            set x [expr {$t - (1e-9 + 2e-9 * $k)}]
            incr k
            if {$x < 0 || $x >= 1.2e-9} {
                continue
            }
            set split [expr {-0.3 * ($x / $kick) * exp(1 - $x / $kick)}]
            if {$tau ne ""} {
                set split [expr {$split + 1e-3 * exp($x / $tau)}]
            }
            set split [expr {max(-$vdd, min($vdd, $split))}]
        }
        set p [expr {$vdd - max(0.0, -$split)}]
        set n [expr {$vdd - max(0.0, $split)}]
        puts $channel [format "%.10e %.10e %.10e" $t $p $n]
    }
    close $channel
}

write_regeneration regeneration.rec \
    "releases at 1, 3, 5, 7 and 9 ns with tau 70, 40, 90, 50 and 44 ps" \
    {70e-12 40e-12 90e-12 50e-12 44e-12}
write_regeneration regeneration_stuck.rec \
    "releases at 1, 3, 5, 7 and 9 ns, the one at 7 ns never decides" \
    {70e-12 40e-12 90e-12 {} 44e-12}
derive regeneration_nan.rec "regeneration.rec with a v(cmpn) value of nan in row 500" {
    set row [lindex $lines 500]
    lset row 2 nan
    lset lines 500 [join $row " "]
    return $lines
} regeneration.rec
