# Whole-macro testbench: deck writer, ngspice run and record reader

source [file join [file dirname [info script]] measure.tcl]

namespace eval macro {
    namespace export *
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Bench settings from the signoff environment, as a dict.
proc macro::settings {} {
    set result [dict create]
    foreach {key name} {vdd SIGNOFF_VDD vref SIGNOFF_VREF dir SIGNOFF_DIR
            header SIGNOFF_HEADER netlist SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
        dict set result $key $::env($name)
    }
    dict set result fsample 25e6
    if {[info exists ::env(SIGNOFF_FSAMPLE)] && $::env(SIGNOFF_FSAMPLE) ne ""} {
        dict set result fsample $::env(SIGNOFF_FSAMPLE)
    }
    foreach key {vdd vref fsample} {
        if {![string is double -strict [dict get $result $key]] || [dict get $result $key] <= 0} {
            error "$key '[dict get $result $key]' is not a positive number"
        }
    }
    foreach key {header netlist} {
        if {![file isfile [dict get $result $key]]} {
            error "$key file [dict get $result $key] does not exist"
        }
    }
    return $result
}

proc macro::lsb {vref} {
    return [expr {2.0 * $vref / 256}]
}

# Differential input at the middle of a code.
proc macro::level {code vref} {
    return [expr {($code + 0.5 - 128) * [lsb $vref]}]
}

# Clock schedule

# clk crosses vdd/2 rising at rise, falling at rise + period/4. The dummy
# cycle is the low time before the first rise and the track period after it;
# measured window n (from 1) runs from falls(n) to ends(n).
proc macro::timing {fsample count {dummy_low 5e-9} {least_low 5e-9}} {
    if {$dummy_low < $least_low} {
        error "the dummy cycle needs clk low for at least [format %g [expr {$least_low * 1e9}]] ns"
    }
    set period [expr {1.0 / $fsample}]
    set high [expr {$period / 4}]
    set falls {}
    set ends {}
    for {set n 0} {$n < $count} {incr n} {
        lappend falls [expr {$dummy_low + $high + $n * $period}]
        lappend ends [expr {$dummy_low + ($n + 1) * $period}]
    }
    return [dict create period $period high $high first_rise $dummy_low \
        falls $falls ends $ends]
}

# Inputs

# PWL of one input side. Each level holds through its own sampling edge and
# moves to the next 1 ns later, with a 1 ns ramp, so it settles in the track.
proc macro::pwl {levels falls sign} {
    set points [list 0 [format %.8g [expr {0.5 + $sign * [lindex $levels 0] / 2}]]]
    foreach level [lrange $levels 1 end] previous [lrange $levels 0 end-1] \
            fall [lrange $falls 0 [llength $levels]-2] {
        set before [expr {0.5 + $sign * $previous / 2}]
        set after [expr {0.5 + $sign * $level / 2}]
        lappend points [format %.6g [expr {$fall + 1e-9}]] [format %.8g $before]
        lappend points [format %.6g [expr {$fall + 2e-9}]] [format %.8g $after]
    }
    return "pwl([join $points { }])"
}

proc macro::latch_nodes {} {
    set result {}
    for {set k 1} {$k <= 8} {incr k} {
        lappend result v(xdut.xloop.ctlp$k) v(xdut.xloop.ctln$k)
    }
    return $result
}

proc macro::vectors {} {
    return [concat v(clk_pin) v(eoc) {v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)} \
        [latch_nodes] i(vvdd) i(vvref)]
}

# Deck

# Writes a deck converting each differential level in turn, after the dummy
# cycle. Options:
#   -header -netlist  files to include (required)
#   -fsample          sample rate, also written as .param fsample
#   -trim             index of the trim pin tied high
#   -step             maximum transient step
#   -record           wrdata file name
#   -dummy_low        clk low time before the dummy track period
#   -stop             transient stop time, default 0.5 ns after the last window
#   -halt             {arm K}: after time arm, stop as soon as ctlpK or ctlnK
#                     falls below 0.3 vdd
#   -vdd              supply used for the halt level
#   -powerup          1: vdd and vref rise from 0 V over the first 1 ns, and
#                     clk may rise as early as 1 ns (no dummy cycle)
# Returns the timing dict with the stop time added.
proc macro::deck {path levels args} {
    set options [dict merge {-fsample 25e6 -trim 2 -step 50e-12 -record record.txt
        -dummy_low 5e-9 -stop {} -halt {} -vdd 1.2 -powerup 0} $args]
    foreach key {-header -netlist} {
        if {![dict exists $options $key]} {
            error "deck needs $key"
        }
    }
    dict with options {}
    if {[llength $levels] == 0} {
        error "deck needs at least one level"
    }
    if {${-trim} ni {0 1 2 3 4}} {
        error "trim must be 0 to 4, not ${-trim}"
    }

    set timing [timing ${-fsample} [llength $levels] ${-dummy_low} \
        [expr {${-powerup} ? 1e-9 : 5e-9}]]
    set stop ${-stop}
    if {$stop eq ""} {
        set stop [expr {[lindex [dict get $timing ends] end] + 0.5e-9}]
    }
    dict set timing stop $stop

    set lines {}
    lappend lines "* UMBRA whole-macro testbench, [llength $levels] conversions"
    lappend lines ".include [file normalize ${-header}]"
    lappend lines ".param fsample=${-fsample}"
    lappend lines ".include [file normalize ${-netlist}]"
    foreach parent {umbra_dac_loop umbra} {
        lappend lines ".include [file normalize [file join $::macro::root cells $parent.sp]]"
    }
    lappend lines ""
    lappend lines [join {xdut vdd_pin 0 vref_pin vinp_pin vinn_pin clk_pin
        trim0 trim1 trim2 trim3 trim4 d7 d6 d5 d4 d3 d2 d1 d0 eoc umbra}]
    lappend lines ""
    lappend lines "* supplies"
    if {${-powerup}} {
        lappend lines "vvdd vdd_src 0 pwl(0 0 1e-9 {vdd})"
    } else {
        lappend lines "vvdd vdd_src 0 {vdd}"
    }
    lappend lines "rvdd vdd_src vdd_pin 0.5"
    if {${-powerup}} {
        lappend lines "vvref vref_src 0 pwl(0 0 1e-9 {vref})"
    } else {
        lappend lines "vvref vref_src 0 {vref}"
    }
    lappend lines "rvref vref_src vref_pin 10"
    lappend lines ""
    lappend lines "* inputs, common mode 0.5 V"
    lappend lines "vvinp vinp_src 0 [pwl $levels [dict get $timing falls] 1]"
    lappend lines "rvinp vinp_src vinp_pin 50"
    lappend lines "vvinn vinn_src 0 [pwl $levels [dict get $timing falls] -1]"
    lappend lines "rvinn vinn_src vinn_pin 50"
    lappend lines ""

    # The pulse delay puts the 50% point of the first rising edge at first_rise.
    lappend lines "* clock, 25% high, dummy cycle first"
    set delay [format %.6g [expr {[dict get $timing first_rise] - 50e-12}]]
    lappend lines "vclk clk_src 0 pulse(0 {vdd} $delay 1e-10 1e-10 {0.25/fsample-1e-10} {1/fsample})"
    lappend lines "rclk clk_src clk_pin 50"
    lappend lines ""
    lappend lines "* one-hot trim"
    for {set k 0} {$k < 5} {incr k} {
        lappend lines "rtrim$k trim$k [expr {$k == ${-trim} ? {vdd_pin} : 0}] 1k"
    }
    lappend lines ""
    lappend lines "* output loads"
    foreach pin {d7 d6 d5 d4 d3 d2 d1 d0 eoc} {
        lappend lines "c$pin $pin 0 20f"
    }
    lappend lines ""

    set vectors [vectors]
    lappend lines ".save [join $vectors { }]"
    # uic: the dummy cycle sets every latch, and an operating point of this
    # many latches costs more than it gives
    lappend lines ".tran [format %.6g ${-step}] [format %.6g $stop] 0 [format %.6g ${-step}] uic"
    lappend lines ""
    lappend lines ".control"
    lappend lines "set numdgt=10"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    if {${-halt} eq ""} {
        lappend lines "run"
    } else {
        # Latch outputs are arbitrary before the measured conversion, so arm
        # the latch breakpoints only after a time breakpoint has fired.
        lassign ${-halt} arm k
        set threshold [format %.6g [expr {0.3 * ${-vdd}}]]
        lappend lines "stop when time > [format %.6g $arm]"
        lappend lines "run"
        lappend lines "delete all"
        lappend lines "stop when v(xdut.xloop.ctlp$k) < $threshold"
        lappend lines "stop when v(xdut.xloop.ctln$k) < $threshold"
        lappend lines "resume"
    }
    lappend lines "wrdata ${-record} [join $vectors { }]"
    lappend lines ".endc"
    lappend lines ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $timing
}

# Run

# Runs ngspice -b on a deck in dir. Returns ngspice's CPU seconds; a non-zero
# exit or a log that reports an error fails.
proc macro::run {dir deck} {
    set log [file rootname $deck].log
    set script {ngspice -b "$1" > "$2" 2>&1; status=$?; times; exit $status}
    set failed [catch {exec bash -c $script bash $deck $log 2>@1} output]

    if {![file isfile [file join $dir $log]]} {
        error "ngspice wrote no log for $deck"
    }
    set channel [open [file join $dir $log] r]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "ngspice failed on $deck (see $log): [lindex [split $text \n] end-1]"
    }
    foreach pattern {{error} {timestep too small} {aborted}} {
        foreach line [split $text \n] {
            if {[string match -nocase *$pattern* $line]} {
                error "ngspice log $log reports: [string trim $line]"
            }
        }
    }
    return [cpu_seconds $output]
}

# Children's user plus system time from the bash times builtin.
proc macro::cpu_seconds {output} {
    set lines [split [string trim $output] \n]
    set total 0.0
    set found 0
    foreach {all minutes seconds} [regexp -all -inline {(\d+)m([\d.]+)s} [lindex $lines end]] {
        set total [expr {$total + 60 * $minutes + $seconds}]
        incr found
    }
    if {$found != 2} {
        error "could not read CPU time from '$output'"
    }
    return $total
}

# Writes, runs and reads one deck in the settings' dir. Returns a dict of
# record, timing and cpu.
proc macro::simulate {settings name levels args} {
    set dir [dict get $settings dir]
    set record_file $name.txt
    file delete -force [file join $dir $record_file]
    set timing [deck [file join $dir $name.sp] $levels {*}[dict merge [list \
        -header [dict get $settings header] -netlist [dict get $settings netlist] \
        -fsample [dict get $settings fsample] -vdd [dict get $settings vdd] \
        -record $record_file] $args]]

    set here [pwd]
    cd $dir
    try {
        set cpu [run $dir $name.sp]
    } finally {
        cd $here
    }

    set record [measure::read_record [file join $dir $record_file]]
    set last [lindex [measure::column $record time] end]
    if {[dict get [dict merge {-halt {}} $args] -halt] eq ""
            && $last < [dict get $timing stop] * (1 - 1e-6)} {
        error "$name stopped at $last s, before [dict get $timing stop] s"
    }
    return [dict create record $record timing $timing cpu $cpu]
}

# Prints one figure line.
proc macro::figure {name value} {
    puts "$name = $value"
}

# Prints the pins' least setup to eoc. When no conversion moved a pin before
# its eoc there is no setup to measure, and a failing -99 is printed.
proc macro::setup_figure {conversions} {
    if {[catch {measure::least_setup $conversions} setup]} {
        puts stderr "setup: $setup"
        figure eoc_setup_ns -99
    } else {
        figure eoc_setup_ns [format %.4f [expr {1e9 * $setup}]]
    }
}

# Runs a bench script at global level. An error ends it with one line on
# stderr and exit status 1, instead of a Tcl stack trace.
proc macro::bench {name script} {
    try {
        uplevel #0 $script
    } on error message {
        puts stderr "$name: $message"
        exit 1
    }
}
