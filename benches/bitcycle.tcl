# Bit cycle, reset window and MSB settling from the bitcycle deck's records

source [file join [file dirname [info script]] measure.tcl]

foreach name {SIGNOFF_VDD SIGNOFF_VREF SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "bitcycle: $name is not set"
        exit 1
    }
}
set vdd $::env(SIGNOFF_VDD)
set vref $::env(SIGNOFF_VREF)
set lsb [expr {2.0 * $vref / 256}]
set half [expr {$vdd / 2}]

# Releases and resets after clk falls, exactly eight of each
proc edges {record half} {
    set start [lindex [measure::crossings $record v(clk) $half fall] 0]
    if {$start eq ""} {
        error "clk never falls"
    }
    set rises {}
    set falls {}
    foreach t [measure::crossings $record v(cmp_en) $half rise] {
        if {$t > $start} {
            lappend rises $t
        }
    }
    foreach t [measure::crossings $record v(cmp_en) $half fall] {
        if {$t > [lindex $rises 0]} {
            lappend falls $t
        }
    }
    if {[llength $rises] != 8 || [llength $falls] != 8} {
        error "expected 8 releases and 8 resets, found [llength $rises] and [llength $falls]"
    }
    return [list $rises $falls]
}

try {
    set cycle 0
    set shortest {}
    foreach count {1 64} {
        set record [measure::read_record [file join $::env(SIGNOFF_DIR) bitcycle_$count.txt]]
        lassign [edges $record $half] rises falls
        for {set k 0} {$k < 7} {incr k} {
            set low [expr {[lindex $rises $k+1] - [lindex $falls $k]}]
            if {$shortest eq "" || $low < $shortest} {
                set shortest $low
            }
            if {$count == 1} {
                set cycle [expr {max($cycle, [lindex $rises $k+1] - [lindex $rises $k])}]
            }
        }

        # MSB step: from the first reset to the point where topl stays within
        # 0.5 LSB of its value just before bit 2 switches. Bit 2 is taken to
        # switch when botp2 leaves vref by 1% after the next release, because
        # the MSB step kicks botp2 too and its driver kicks it up first.
        if {$count == 1} {
            set reset [lindex $falls 0]
            set next {}
            foreach {level direction} [list [expr {0.99 * $vref}] fall [expr {1.01 * $vref}] rise] {
                foreach t [measure::crossings $record v(botp2) $level $direction] {
                    if {$t > [lindex $rises 1]} {
                        if {$next eq "" || $t < $next} {
                            set next $t
                        }
                        break
                    }
                }
            }
            if {$next eq ""} {
                error "bit 2 never switches"
            }
            set next [expr {$next - 20e-12}]
            set settle [expr {[measure::settled $record v(topl) $reset $next [expr {$lsb / 2}]] - $reset}]
        }
    }

    # ngspice's analysis time of the two runs
    set channel [open [file join $::env(SIGNOFF_DIR) run.log] r]
    set log [read $channel]
    close $channel
    set cpu 0.0
    set runs 0
    foreach {match seconds} [regexp -all -inline {Total analysis time \(seconds\) = (\S+)} $log] {
        set cpu [expr {$cpu + $seconds}]
        incr runs
    }
    if {$runs != 2} {
        error "run.log holds $runs analysis times, not 2"
    }
} on error message {
    puts stderr "bitcycle: $message"
    exit 1
}

puts [format "cycle_ns = %.4f" [expr {1e9 * $cycle}]]
puts [format "reset_low_ns = %.4f" [expr {1e9 * $shortest}]]
puts [format "msb_settle_ns = %.4f" [expr {1e9 * $settle}]]
puts [format "settle_margin_ns = %.4f" [expr {1e9 * ($shortest - $settle)}]]
puts [format "cpu_s = %.1f" $cpu]
