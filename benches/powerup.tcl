# First conversions after vdd and vref rise, with clk already running

source [file join [file dirname [info script]] macro.tcl]

macro::bench powerup {
    set settings [macro::settings]
    set vdd [dict get $settings vdd]
    set vref [dict get $settings vref]

    # clk rises 1 ns after the supplies, so the first track finds the
    # bootstrap capacitors empty
    set target 200
    set count 4
    set levels [lrepeat $count [macro::level $target $vref]]
    set run [macro::simulate $settings powerup $levels -powerup 1 -dummy_low 1e-9]
    set conversions [measure::conversions [dict get $run record] $vdd $count]

    set first_valid 99
    set n 0
    foreach conversion $conversions {
        incr n
        set code [dict get $conversion code]
        set slack [dict get $conversion slack]
        macro::figure code$n [expr {$code eq "" ? -1 : $code}]
        macro::figure slack${n}_ns [format %.4f [expr {1e9 * $slack}]]
        if {$first_valid == 99 && $code ne "" && abs($code - $target) <= 1 && $slack > 0} {
            set first_valid $n
        }
    }
    macro::figure first_valid $first_valid
    macro::figure cpu_s [format %.1f [dict get $run cpu]]
}
