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

try {
    set cycle 0
    set shortest {}
    foreach count {1 64} {
        set record [measure::read_record [file join $::env(SIGNOFF_DIR) bitcycle_$count.txt]]
        set summary [measure::cycle_summary $record $half]
        if {$shortest eq "" || [dict get $summary window] < $shortest} {
            set shortest [dict get $summary window]
        }
        if {$count == 1} {
            set cycle [dict get $summary cycle]
            lassign [measure::releases $record $half 8] rises falls

            # On the tt records at -40, 27 and 125 C the growth of |cmpp - cmpn|
            # is exponential within 5% from 0.1 V to 0.4 V. It is slower above
            # 0.4 V, and at -40 and 27 C faster below 0.1 V.
            set tau [measure::regeneration_tau $record v(cmpp) v(cmpn) $rises 0.1 0.4]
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

    set cpu [measure::analysis_seconds [file join $::env(SIGNOFF_DIR) run.log] 2]
} on error message {
    puts stderr "bitcycle: $message"
    exit 1
}

puts [format "cycle_ns = %.4f" [expr {1e9 * $cycle}]]
puts [format "reset_low_ns = %.4f" [expr {1e9 * $shortest}]]
puts [format "msb_settle_ns = %.4f" [expr {1e9 * $settle}]]
puts [format "settle_margin_ns = %.4f" [expr {1e9 * ($shortest - $settle)}]]
puts [format "tau_ps = %.2f" [expr {1e12 * $tau}]]
puts [format "cpu_s = %.1f" $cpu]
