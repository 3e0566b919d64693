# Two conversions half an LSB above the 127/128 and 191/192 thresholds

source [file join [file dirname [info script]] macro.tcl]

macro::bench mc2 {
    set settings [macro::settings]
    set vdd [dict get $settings vdd]
    set vref [dict get $settings vref]

    set levels [list [macro::level 128 $vref] [macro::level 192 $vref]]
    set run [macro::simulate $settings mc2 $levels]
    set conversions [measure::conversions [dict get $run record] $vdd 2]

    macro::figure bits_resolved [measure::least $conversions bits]
    macro::figure eoc_slack_ns [format %.4f [expr {1e9 * [measure::least $conversions slack]}]]
    set failed 0
    foreach conversion $conversions name {code1 code2} {
        if {[dict get $conversion code] eq ""} {
            puts stderr "mc2: $name has a pin between 0.3 and 0.7 vdd"
            set failed 1
        } else {
            macro::figure $name [dict get $conversion code]
        }
    }
    macro::figure cpu_s [format %.1f [dict get $run cpu]]
    exit $failed
}
