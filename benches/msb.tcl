# Mid-code inputs where an unsettled MSB step shows

source [file join [file dirname [info script]] macro.tcl]

macro::bench msb {
    set settings [macro::settings]
    set vdd [dict get $settings vdd]
    set vref [dict get $settings vref]

    set expected {64 191}
    set levels {}
    foreach code $expected {
        lappend levels [macro::level $code $vref]
    }
    set run [macro::simulate $settings msb $levels]
    set conversions [measure::conversions [dict get $run record] $vdd 2]

    set worst 0
    set failed 0
    foreach conversion $conversions target $expected name {code1 code2} {
        set code [dict get $conversion code]
        if {$code eq ""} {
            puts stderr "msb: $name has a pin between 0.3 and 0.7 vdd"
            set failed 1
            continue
        }
        macro::figure $name $code
        set worst [expr {max($worst, abs($code - $target))}]
    }
    macro::setup_figure $conversions
    macro::figure cpu_s [format %.1f [dict get $run cpu]]
    if {$failed} {
        exit 1
    }
    macro::figure code_error_lsb $worst
}
