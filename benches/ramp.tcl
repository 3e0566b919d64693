# Full-scale 16-level ramp with the first level repeated

source [file join [file dirname [info script]] .. model parameters.tcl]

macro::bench ramp {
    set settings [parameters::settings]
    set vdd [dict get $settings vdd]
    set vref [dict get $settings vref]

    set targets {}
    for {set code 0} {$code <= 255} {incr code 17} {
        lappend targets $code
    }
    lappend targets [lindex $targets 0]
    set levels {}
    foreach code $targets {
        lappend levels [macro::level $code $vref]
    }

    set run [macro::simulate $settings ramp $levels]
    set record [dict get $run record]
    set conversions [measure::conversions $record $vdd [llength $levels]]

    # figures
    set first [dict get [lindex $conversions 0] start]
    set last [dict get [lindex $conversions end] end]
    macro::figure eoc_slack_ns [format %.4f [expr {1e9 * [measure::least $conversions slack]}]]
    macro::setup_figure $conversions
    macro::figure power_mw [format %.5f [measure::power_mw $record $vdd $vref $first $last]]
    macro::figure power_vdd_mw [format %.5f [measure::power_mw $record $vdd 0 $first $last]]
    macro::figure power_vref_mw [format %.5f [measure::power_mw $record 0 $vref $first $last]]
    macro::figure idle_ua [format %.3f [measure::idle_ua $record $conversions]]

    set codes [measure::codes $conversions]
    set n 0
    foreach code $codes {
        set name code[format %02d [incr n]]
        if {$code eq ""} {
            puts stderr "ramp: $name has a pin between 0.3 and 0.7 vdd"
        } else {
            macro::figure $name $code
        }
    }
    macro::figure cpu_s [format %.1f [dict get $run cpu]]

    # A window without a code leaves the fit undefined, so the bench fails.
    if {"" in $codes} {
        exit 1
    }
    macro::figure repeat_error_lsb [expr {abs([lindex $codes end] - [lindex $codes 0])}]
    set fit [measure::fit $levels $codes]
    set gain [expr {[dict get $fit slope] * [macro::lsb $vref]}]
    macro::figure gain [format %.4f $gain]

    # A stuck or folded converter fits a flat line with no error, so codes that
    # do not follow the input fail the bench instead.
    if {$gain < 0.5 || $gain > 2.0} {
        puts stderr "ramp: codes do not follow the input (gain $gain)"
        exit 1
    }
    macro::figure fit_error_lsb [format %.4f [dict get $fit error]]

    # behavioural model on the same levels, from blocks simulated here
    set blocks [parameters::simulate $settings]
    umbra::seed 1
    set model [umbra::codes [dict get $blocks params] $levels]
    set error 0
    set n 0
    foreach code $codes expected $model {
        macro::figure model_code[format %02d [incr n]] $expected
        set error [expr {max($error, abs($code - $expected))}]
    }
    macro::figure model_error_lsb $error
    macro::figure model_cpu_s [format %.1f [dict get $blocks cpu]]
}
