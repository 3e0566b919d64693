# Metastable inputs at the MSB and at the last decision

source [file join [file dirname [info script]] macro.tcl]

macro::bench meta {
    set settings [macro::settings]
    set vdd [dict get $settings vdd]
    set vref [dict get $settings vref]
    set lsb [macro::lsb $vref]
    set resolution 5e-6
    set offset 50e-6
    set cpu 0.0
    set runs 0

    # Decision K for one input level, from a run that halts when latch K decides.
    # Decisions 1 to K-1 must match prefix, or the level is outside the code
    # range being searched.
    proc decide {k prefix level} {
        global settings vdd cpu runs
        set timing [macro::timing [dict get $settings fsample] 1]
        set start [lindex [dict get $timing falls] 0]
        set run [macro::simulate $settings meta_step $level -halt [list $start $k]]
        set cpu [expr {$cpu + [dict get $run cpu]}]
        incr runs

        set record [dict get $run record]
        set t [lindex [measure::column $record time] end]
        set ctlp [measure::value_at $record v(xdut.xloop.ctlp$k) $t]
        set ctln [measure::value_at $record v(xdut.xloop.ctln$k) $t]
        if {min($ctlp, $ctln) >= 0.3 * $vdd} {
            error "latch $k did not decide at level $level by $t s"
        }
        for {set j 1} {$j < $k} {incr j} {
            set bit [measure::decision [measure::value_at $record v(xdut.xloop.ctlp$j) $t] \
                [measure::value_at $record v(xdut.xloop.ctln$j) $t] $vdd]
            if {$bit ne [lindex $prefix $j-1]} {
                error "decision $j is '$bit' at level $level, expected [lindex $prefix $j-1]"
            }
        }
        return [expr {$ctlp < $ctln}]
    }

    set msb [measure::bisect {decide 1 {}} [expr {-3 * $lsb}] [expr {3 * $lsb}] $resolution]
    set last [measure::bisect {decide 8 {1 0 0 0 0 0 0}} [expr {$msb + 0.5 * $lsb}] \
        [expr {$msb + 1.5 * $lsb}] $resolution]

    # Conversions just above both thresholds
    set levels [list [expr {$msb + $offset}] [expr {$last + $offset}]]
    set run [macro::simulate $settings meta $levels]
    set cpu [expr {$cpu + [dict get $run cpu]}]
    incr runs
    set record [dict get $run record]
    set conversions [measure::conversions $record $vdd 2]

    set slacks {}
    set failed 0
    foreach conversion $conversions allowed {{127 128} {128 129}} name {code_msb code_last} {
        set code [dict get $conversion code]
        set slack [dict get $conversion slack]
        if {$code eq ""} {
            puts stderr "meta: $name has a pin between 0.3 and 0.7 vdd"
            set failed 1
        } else {
            macro::figure $name $code
        }
        if {$code ni $allowed} {
            set slack [expr {-abs([dict get $conversion end] - [dict get $conversion start])}]
        }
        lappend slacks $slack
    }
    macro::figure eoc_slack_ns [format %.4f [expr {1e9 * min([lindex $slacks 0], [lindex $slacks 1])}]]

    set instant [expr {[dict get [lindex $conversions 1] end] - 20e-12}]
    macro::figure ctlp8_v [format %.4f [measure::value_at $record v(xdut.xloop.ctlp8) $instant]]
    macro::figure ctln8_v [format %.4f [measure::value_at $record v(xdut.xloop.ctln8) $instant]]
    macro::figure msb_threshold_mv [format %.4f [expr {1e3 * $msb}]]
    macro::figure last_threshold_mv [format %.4f [expr {1e3 * $last}]]
    macro::figure code128_width_lsb [format %.4f [measure::code_width $msb $last $lsb]]
    macro::figure runs $runs
    macro::figure cpu_s [format %.1f $cpu]
    exit $failed
}
