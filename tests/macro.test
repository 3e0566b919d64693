# Tests of the deck writer and run checks in benches/macro.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches macro.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    umbra_macro_test_[pid]]
file mkdir $scratch

proc deck_text {levels args} {
    set path [file join $::scratch deck.sp]
    macro::deck $path $levels -header /x/header.spice -netlist /x/cells.spice {*}$args
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc deck_line {text pattern} {
    set found [lsearch -all -inline -glob [split $text \n] $pattern]
    if {[llength $found] != 1} {
        error "[llength $found] lines match $pattern"
    }
    return [lindex $found 0]
}

customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-6 * max(abs($e), 1e-30)} {
            return 0
        }
    }
    return 1
}}}

# Levels and timing

test level-1 {mid-code levels at both ends and at mid-scale} -body {
    list [macro::level 0 0.9] [macro::level 127 0.9] [macro::level 128 0.9] [macro::level 255 0.9]
} -match near -result {-0.896484375 -0.003515625 0.003515625 0.896484375}

test level-2 {one LSB at vref 0.9 V} -body {
    macro::lsb 0.9
} -match near -result 0.00703125

test timing-1 {windows at 25 MS/s after a 5 ns dummy low} -body {
    set timing [macro::timing 25e6 3]
    concat [dict get $timing first_rise] [dict get $timing falls] [dict get $timing ends]
} -match near -result {5e-9 15e-9 55e-9 95e-9 45e-9 85e-9 125e-9}

test timing-2 {windows at 40 MS/s} -body {
    set timing [macro::timing 40e6 2]
    concat [dict get $timing high] [dict get $timing falls] [dict get $timing ends]
} -match near -result {6.25e-9 11.25e-9 36.25e-9 30e-9 55e-9}

test timing-3 {a dummy low under 5 ns fails} -body {
    macro::timing 25e6 3 4e-9
} -returnCodes error -match glob -result {*at least 5 ns*}

test timing-4 {a power-up run may rise clk after 1 ns} -body {
    set timing [macro::timing 25e6 2 1e-9 1e-9]
    concat [dict get $timing first_rise] [dict get $timing falls]
} -match near -result {1e-9 11e-9 51e-9}

# Deck

test deck-1 {instance line with every port in order} -body {
    deck_line [deck_text {0.1}] xdut*
} -result {xdut vdd_pin 0 vref_pin vinp_pin vinn_pin clk_pin trim0 trim1 trim2 trim3 trim4 d7 d6 d5 d4 d3 d2 d1 d0 eoc umbra}

test deck-2 {title line, includes and fsample} -body {
    set lines [split [deck_text {0.1} -fsample 40e6] \n]
    list [string match {\* *} [lindex $lines 0]] [lindex $lines 1] [lindex $lines 2] [lindex $lines 3]
} -result {1 {.include /x/header.spice} {.param fsample=40e6} {.include /x/cells.spice}}

test deck-3 {supplies through 0.5 and 10 Ohm} -body {
    set text [deck_text {0.1}]
    list [deck_line $text vvdd*] [deck_line $text rvdd*] [deck_line $text vvref*] [deck_line $text rvref*]
} -result {{vvdd vdd_src 0 {vdd}} {rvdd vdd_src vdd_pin 0.5} {vvref vref_src 0 {vref}} {rvref vref_src vref_pin 10}}

test deck-3a {supplies rise from 0 V over 1 ns at power-up, clk at 1 ns} -body {
    set text [deck_text {0.1} -powerup 1 -dummy_low 1e-9]
    list [deck_line $text vvdd*] [deck_line $text vvref*] [deck_line $text vclk*]
} -result {{vvdd vdd_src 0 pwl(0 0 1e-9 {vdd})} {vvref vref_src 0 pwl(0 0 1e-9 {vref})} {vclk clk_src 0 pulse(0 {vdd} 9.5e-10 1e-10 1e-10 {0.25/fsample-1e-10} {1/fsample})}}

test deck-3b {without power-up clk still needs 5 ns low first} -body {
    deck_text {0.1} -dummy_low 1e-9
} -returnCodes error -match glob -result {*at least 5 ns*}

test deck-4 {inputs and clock through 50 Ohm} -body {
    set text [deck_text {0.1}]
    list [deck_line $text rvinp*] [deck_line $text rvinn*] [deck_line $text rclk*]
} -result {{rvinp vinp_src vinp_pin 50} {rvinn vinn_src vinn_pin 50} {rclk clk_src clk_pin 50}}

test deck-5 {clock pulse with the dummy cycle and 100 ps edges} -body {
    deck_line [deck_text {0.1}] vclk*
} -result {vclk clk_src 0 pulse(0 {vdd} 4.95e-09 1e-10 1e-10 {0.25/fsample-1e-10} {1/fsample})}

test deck-6 {a longer dummy low moves the first edge} -body {
    deck_line [deck_text {0.1} -dummy_low 30e-9] vclk*
} -result {vclk clk_src 0 pulse(0 {vdd} 2.995e-08 1e-10 1e-10 {0.25/fsample-1e-10} {1/fsample})}

test deck-7 {inputs around 0.5 V, plus side up, changing 1 ns after each sample edge} -body {
    set text [deck_text {0.2 -0.4 0.6}]
    list [deck_line $text vvinp*] [deck_line $text vvinn*]
} -result {{vvinp vinp_src 0 pwl(0 0.6 1.6e-08 0.6 1.7e-08 0.3 5.6e-08 0.3 5.7e-08 0.8)} {vvinn vinn_src 0 pwl(0 0.4 1.6e-08 0.4 1.7e-08 0.7 5.6e-08 0.7 5.7e-08 0.2)}}

test deck-8 {one-hot trim, trim2 by default} -body {
    set text [deck_text {0.1}]
    set result {}
    for {set k 0} {$k < 5} {incr k} {
        lappend result [deck_line $text rtrim$k*]
    }
    set result
} -result {{rtrim0 trim0 0 1k} {rtrim1 trim1 0 1k} {rtrim2 trim2 vdd_pin 1k} {rtrim3 trim3 0 1k} {rtrim4 trim4 0 1k}}

test deck-9 {trim4 high} -body {
    set text [deck_text {0.1} -trim 4]
    list [deck_line $text rtrim2*] [deck_line $text rtrim4*]
} -result {{rtrim2 trim2 0 1k} {rtrim4 trim4 vdd_pin 1k}}

test deck-10 {a trim out of range fails} -body {
    deck_text {0.1} -trim 5
} -returnCodes error -match glob -result {*trim must be 0 to 4*}

test deck-11 {20 fF on every output} -body {
    set text [deck_text {0.1}]
    set result {}
    foreach pin {d7 d6 d5 d4 d3 d2 d1 d0 eoc} {
        lappend result [deck_line $text "c$pin $pin *"]
    }
    set result
} -result {{cd7 d7 0 20f} {cd6 d6 0 20f} {cd5 d5 0 20f} {cd4 d4 0 20f} {cd3 d3 0 20f} {cd2 d2 0 20f} {cd1 d1 0 20f} {cd0 d0 0 20f} {ceoc eoc 0 20f}}

test deck-12 {transient to 0.5 ns past the last window, step set} -body {
    set text [deck_text {0.1 0.2} -step 5e-11]
    deck_line $text .tran*
} -result {.tran 5e-11 8.55e-08 0 5e-11 uic}

test deck-13 {saved and written vectors} -body {
    set text [deck_text {0.1}]
    set saved [lrange [deck_line $text .save*] 1 end]
    set written [lrange [deck_line $text wrdata*] 2 end]
    list [llength $saved] [lrange $saved 0 2] [lrange $saved end-3 end] [expr {$saved eq $written}]
} -result {28 {v(clk_pin) v(eoc) v(d7)} {v(xdut.xloop.ctlp8) v(xdut.xloop.ctln8) i(vvdd) i(vvref)} 1}

test deck-14 {halt arms after the sample edge on latch 8} -body {
    set text [deck_text {0.1} -halt {15e-9 8} -vdd 1.08]
    list [deck_line $text "stop when time*"] [deck_line $text "stop when v(xdut.xloop.ctlp8)*"] \
        [deck_line $text "stop when v(xdut.xloop.ctln8)*"]
} -result {{stop when time > 1.5e-08} {stop when v(xdut.xloop.ctlp8) < 0.324} {stop when v(xdut.xloop.ctln8) < 0.324}}

test deck-15 {a deck without the netlist fails} -body {
    macro::deck [file join $::scratch deck.sp] {0.1} -header /x/header.spice
} -returnCodes error -match glob -result {*needs -netlist*}

# Settings

proc with_env {values body} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $values
    try {
        uplevel 1 $body
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
}

set header [file join $scratch header.spice]
set cells [file join $scratch cells.spice]
foreach path [list $header $cells] {
    set channel [open $path w]
    puts $channel "* stand-in"
    close $channel
}

test settings-1 {fsample defaults to 25e6} -body {
    with_env [list SIGNOFF_VDD 1.08 SIGNOFF_VREF 0.9 SIGNOFF_DIR $scratch \
            SIGNOFF_HEADER $header SIGNOFF_NETLIST $cells] {
        set settings [macro::settings]
    }
    list [dict get $settings vdd] [dict get $settings fsample]
} -result {1.08 25e6}

test settings-2 {fsample from the environment} -body {
    with_env [list SIGNOFF_VDD 1.2 SIGNOFF_VREF 0.9 SIGNOFF_DIR $scratch \
            SIGNOFF_HEADER $header SIGNOFF_NETLIST $cells SIGNOFF_FSAMPLE 40000000.0] {
        dict get [macro::settings] fsample
    }
} -result 40000000.0

test settings-3 {a missing vdd fails} -body {
    with_env [list SIGNOFF_VREF 0.9 SIGNOFF_DIR $scratch \
            SIGNOFF_HEADER $header SIGNOFF_NETLIST $cells] {
        macro::settings
    }
} -returnCodes error -match glob -result {SIGNOFF_VDD is not set}

test settings-4 {a missing netlist file fails} -body {
    with_env [list SIGNOFF_VDD 1.2 SIGNOFF_VREF 0.9 SIGNOFF_DIR $scratch \
            SIGNOFF_HEADER $header SIGNOFF_NETLIST /x/none.spice] {
        macro::settings
    }
} -returnCodes error -match glob -result {*does not exist*}

test settings-5 {a garbled vref fails} -body {
    with_env [list SIGNOFF_VDD 1.2 SIGNOFF_VREF 0.9V SIGNOFF_DIR $scratch \
            SIGNOFF_HEADER $header SIGNOFF_NETLIST $cells] {
        macro::settings
    }
} -returnCodes error -match glob -result {*not a positive number*}

# Run checks, with a stand-in ngspice on the path that writes a given log

proc fake_run {log status} {
    set bin [file join $::scratch bin]
    file mkdir $bin
    set script [file join $bin ngspice]
    set channel [open $script w]
    puts $channel "#!/bin/sh"
    puts $channel "cat <<'LOG'"
    puts $channel $log
    puts $channel "LOG"
    puts $channel "exit $status"
    close $channel
    file attributes $script -permissions 0755

    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    set here [pwd]
    cd $::scratch
    try {
        return [macro::run $::scratch deck.sp]
    } finally {
        cd $here
        set ::env(PATH) $path
    }
}

test run-1 {a clean log returns a CPU time} -body {
    string is double -strict [fake_run "Note: Simulation executed from .control section" 0]
} -result 1

test run-2 {a non-zero exit fails} -body {
    fake_run "Note: done" 1
} -returnCodes error -match glob -result {ngspice failed on deck.sp*}

test run-3 {an error line fails} -body {
    fake_run "Error: unknown subckt: xdut" 0
} -returnCodes error -match glob -result {*reports: Error: unknown subckt*}

test run-4 {timestep too small fails} -body {
    fake_run "doAnalyses: TRAN:  Timestep too small; time = 1e-08" 0
} -returnCodes error -match glob -result {*Timestep too small*}

test run-5 {an aborted run fails} -body {
    fake_run "run simulation(s) aborted" 0
} -returnCodes error -match glob -result {*aborted*}

test cpu-1 {CPU time of the children from the bash times builtin} -body {
    macro::cpu_seconds "0m0.004s 0m0.001s\n1m2.500s 0m0.500s"
} -match near -result 63.0

test cpu-2 {garbled times output fails} -body {
    macro::cpu_seconds "child process exited abnormally"
} -returnCodes error -match glob -result {could not read CPU time*}

test setup-1 {least setup printed in ns, smaller one second} -body {
    macro::setup_figure {{setup 0.3e-9} {setup {}} {setup 0.25e-9}}
} -output "eoc_setup_ns = 0.2500\n"

test setup-2 {no setup at all prints a failing figure} -body {
    macro::setup_figure {{setup {}} {setup {}}}
} -output "eoc_setup_ns = -99\n" -errorOutput "setup: no conversion moved a pin before its eoc\n"

file delete -force $scratch
cleanupTests
