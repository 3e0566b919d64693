# Tests of the behavioural model and of its parameter reading

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model parameters.tcl]

set lsb [expr {2 * 0.9 / 256}]

proc ideal_with {args} {
    return [dict merge [umbra::ideal] $args]
}

proc mid {code} {
    return [expr {($code + 0.5 - 128) * $::lsb}]
}

# Ideal converter

test ideal-1 {an ideal converter puts every mid-code input on its code} -body {
    set levels {}
    set expected {}
    for {set code 0} {$code <= 255} {incr code 5} {
        lappend levels [mid $code]
        lappend expected $code
    }
    expr {[umbra::codes [umbra::check [umbra::ideal]] $levels] eq $expected}
} -result 1

test ideal-2 {inputs beyond full scale clip at 0 and 255} -body {
    umbra::codes [umbra::ideal] {-1.2 -0.95 0.95 1.2}
} -result {0 0 255 255}

test ideal-3 {an ideal converter has a full-scale SNDR of 49.9 dB} -body {
    umbra::seed 1
    set tone [umbra::tone [umbra::ideal] 4096 2039 -0.001]
    set sndr [dict get [umbra::sndr [dict get $tone codes] 2039] sndr_db]
    expr {abs($sndr - 49.9) < 0.15 ? "ok" : $sndr}
} -result ok

test ideal-4 {at -1 dBFS the ideal SNDR is 1 dB lower} -body {
    umbra::seed 1
    set tone [umbra::tone [umbra::ideal] 4096 2039 -1.0]
    set sndr [dict get [umbra::sndr [dict get $tone codes] 2039] sndr_db]
    expr {abs($sndr - 48.9) < 0.2 ? "ok" : $sndr}
} -result ok

test ideal-5 {an ideal converter has no DNL or INL} -body {
    set linearity [umbra::linearity [umbra::ideal]]
    list [expr {[dict get $linearity dnl_lsb] < 1e-9}] [expr {[dict get $linearity inl_lsb] < 1e-9}] \
        [llength [dict get $linearity dnl]] [llength [dict get $linearity inl]]
} -result {1 1 254 255}

test ideal-6 {ideal transitions lie on whole LSBs from -127} -body {
    set transitions [dict get [umbra::linearity [umbra::ideal]] transitions]
    list [expr {round([lindex $transitions 0] / $lsb)}] [expr {round([lindex $transitions 127] / $lsb)}] \
        [expr {round([lindex $transitions end] / $lsb)}]
} -result {-127 0 127}

# Known errors

test offset-1 {one LSB of offset at both common modes moves every code down by one} -body {
    set params [ideal_with offset_high $lsb offset_low $lsb]
    set moved 0
    for {set code 1} {$code <= 255} {incr code} {
        if {[umbra::codes $params [mid $code] 0] == $code - 1} {
            incr moved
        }
    }
    list $moved [expr {[dict get [umbra::linearity $params] dnl_lsb] < 1e-9}]
} -result {255 1}

test offset-2 {an offset at the low common mode alone reaches only the late decisions} -body {
    # The first decision sits at cm 0.5, the last near 0.06 V.
    set params [ideal_with offset_low [expr {2 * $lsb}]]
    list [umbra::offset $params 0.5] [expr {abs([umbra::offset $params 0.057] - 2 * $lsb) < 1e-12}] \
        [expr {abs([umbra::offset $params 0.2785] - $lsb) < 1e-12}] [umbra::offset $params 0.6] \
        [expr {abs([umbra::offset $params 0.01] - 2 * $lsb) < 1e-12}]
} -result {0.0 1 1 0.0 1}

test offset-3 {a positive offset needs a higher input for a one} -body {
    set params [ideal_with offset_high [expr {0.5 * $lsb}] offset_low [expr {0.5 * $lsb}]]
    umbra::codes $params [list [expr {0.4 * $lsb}] [expr {0.6 * $lsb}]] 0
} -result {127 128}

test weight-1 {a doubled LSB weight gives a DNL of one LSB and loses half the codes} -body {
    set weights [lreplace [dict get [umbra::ideal] weights_p] 6 6 [expr {2.0 / 128}]]
    set linearity [umbra::linearity [ideal_with weights_p $weights weights_n $weights]]
    set missing 0
    foreach value [dict get $linearity dnl] {
        if {$value < -0.99} {
            incr missing
        }
    }
    # codes ending in binary 00 and 11 go missing, apart from 0 and 255
    list [expr {abs([dict get $linearity dnl_lsb] - 1.0) < 0.05}] $missing
} -result {1 126}

test weight-2 {a doubled LSB weight on the p side moves only codes that step it} -body {
    # Codes 131 and 127 end in binary 11, so the p side took the seventh step and its
    # doubled weight leaves the eighth decision a zero; 129 and 130 never step it that way.
    set weights [lreplace [dict get [umbra::ideal] weights_p] 6 6 [expr {2.0 / 128}]]
    set params [ideal_with weights_p $weights]
    umbra::codes $params [list [mid 129] [mid 130] [mid 131] [mid 127]] 0
} -result {129 130 130 126}

test weight-3 {MSB weights short by one unit lose codes 127 and 128} -body {
    # Each half moves 1 LSB away from mid-scale.
    set weights [lreplace [dict get [umbra::ideal] weights_p] 0 0 [expr {63.0 / 128}]]
    set params [ideal_with weights_p $weights weights_n $weights]
    set dnl [dict get [umbra::linearity $params] dnl]
    lmap value [lrange $dnl 125 128] {format %.2f $value}
} -result {0.01 -1.00 -1.00 0.01}

test noise-1 {comparator noise lowers the SNDR of an ideal converter} -body {
    umbra::seed 3
    set tone [umbra::tone [ideal_with noise [expr {0.5 * $lsb}]] 4096 2039 -1.0]
    set noisy [dict get [umbra::sndr [dict get $tone codes] 2039] sndr_db]
    expr {$noisy < 47.5 && $noisy > 40 ? "ok" : $noisy}
} -result ok

test noise-2 {kT/C sigma of 1 pF at 27 C is 64 uV} -body {
    format %.1f [expr {1e6 * [umbra::ktc_sigma [ideal_with temp 27] 1e-12]}]
} -result 64.4

test sampler-1 {the sampler error peaks at full scale and vanishes at zero} -body {
    set params [ideal_with track_error 0.001]
    list [format %.6f [expr {[umbra::held $params 0.9] - 0.9}]] [umbra::held $params 0.0] \
        [format %.6f [expr {[umbra::held $params -0.9] + 0.9}]]
} -result {0.001000 0.0 -0.001000}

# Decision time

test time-1 {decision time grows as tau ln(vref / v)} -body {
    set params [ideal_with tau 50e-12]
    list [format %.4g [umbra::decision_time $params 0.9e-3]] [umbra::decision_time $params 0.9] \
        [umbra::decision_time $params 2.0]
} -result {3.454e-10 0.0 0.0}

test time-2 {a conversion inside its window resolves eight bits and ends at the summed times} -body {
    set params [ideal_with cycles [lrepeat 7 3e-9] start 1e-9 finish 1e-9]
    set result [umbra::convert $params [mid 200] 0]
    # 23 ns at 1 LSB for every decision; code 200's residues are 72.5, 8.5, 23.5, 7.5,
    # 0.5, 3.5, 1.5 and 0.5 LSB, whose product is 142556
    list [dict get $result code] [dict get $result bits] \
        [format %.4f [expr {1e9 * [dict get $result eoc]}]] [format %.4f [expr {23 - 0.05 * log(142556)}]]
} -result {200 8 22.4066 22.4066}

test time-3 {a conversion that runs out of its window loses its last bits} -body {
    # release 8 at 0.5 + 7 x 4.4 = 31.3 ns, after the 30 ns window
    set params [ideal_with cycles [lrepeat 7 4.4e-9] start 0.5e-9]
    set result [umbra::convert $params [mid 201] 0]
    list [dict get $result code] [dict get $result bits] [dict get $result eoc]
} -result {200 7 {}}

test time-4 {an input 1 pV from the MSB threshold costs the last decision} -body {
    # 200 ps ln(0.9 V / 1 pV) = 5.5 ns for the MSB puts the eighth decision at 30.4 ns
    set params [ideal_with tau 200e-12 cycles [lrepeat 7 3.9e-9] start 0.5e-9]
    set fast [umbra::convert $params [mid 128] 0]
    set slow [umbra::convert $params 1e-12 0]
    list [dict get $fast bits] [dict get $slow bits]
} -result {8 7}

# Spectrum

test sndr-1 {a tone against a second tone 40 dB below gives 40 dB} -body {
    set codes {}
    for {set n 0} {$n < 1024} {incr n} {
        lappend codes [expr {100 * sin(6.283185307179586 * 301 * $n / 1024) \
            + 1 * sin(6.283185307179586 * 77 * $n / 1024) + 128}]
    }
    format %.3f [dict get [umbra::sndr $codes 301] sndr_db]
} -result 40.000

test sndr-2 {a record that is not a power of two fails} -body {
    umbra::sndr [lrepeat 1000 1] 101
} -returnCodes error -match glob -result {*power of two*}

test sndr-3 {a bin outside the record fails} -body {
    umbra::sndr [lrepeat 1024 1] 512
} -returnCodes error -match glob -result {*outside*}

test sndr-4 {a record without a tone fails} -body {
    umbra::sndr [lrepeat 1024 1] 100
} -returnCodes error -match glob -result {*no tone*}

test sndr-5 {the spectrum is one-sided and full scale is 0 dB} -body {
    set codes {}
    for {set n 0} {$n < 256} {incr n} {
        lappend codes [expr {128 * sin(6.283185307179586 * 31 * $n / 256) + 1e-3 * sin(6.283185307179586 * 7 * $n / 256)}]
    }
    set spectrum [dict get [umbra::sndr $codes 31] spectrum]
    list [llength $spectrum] [format %.2f [lindex $spectrum 31]] [format %.2f [lindex $spectrum 7]]
} -result {129 0.00 -102.14}

# Parameters

test check-1 {a missing parameter fails} -body {
    umbra::check [dict remove [umbra::ideal] tau]
} -returnCodes error -match glob -result {*tau is missing*}

test check-2 {an unknown parameter fails} -body {
    umbra::check [ideal_with taus 1e-12]
} -returnCodes error -match glob -result {*taus is not known*}

test check-3 {a garbled weight fails} -body {
    umbra::check [ideal_with weights_n {0.5 0.25 0.125 0.0625 0.03125 0.015x 0.0078}]
} -returnCodes error -match glob -result {*weights_n has a bad value '0.015x'*}

test check-4 {six weights fail} -body {
    umbra::check [ideal_with weights_p {0.5 0.25 0.125 0.0625 0.03125 0.015}]
} -returnCodes error -match glob -result {*weights_p needs 7 values, not 6*}

test check-5 {nan fails} -body {
    umbra::check [ideal_with noise nan]
} -returnCodes error -match glob -result {*noise has a bad value 'nan'*}

test check-6 {a negative capacitance fails} -body {
    umbra::check [ideal_with ctot_p -1e-12]
} -returnCodes error -match glob -result {*ctot_p must be positive*}

test figures-1 {figures are read from name = number lines, the last one kept} -body {
    parameters::figures "noise_uv = 120\ntau_ps = 1\nnoise_uv = 130.5\n" {noise_uv tau_ps}
} -result {noise_uv 130.5 tau_ps 1.0}

test figures-2 {a missing block result fails} -body {
    parameters::figures "noise_uv = 120\n" {noise_uv track_error_lsb}
} -returnCodes error -match glob -result {*track_error_lsb is missing*}

test figures-3 {a garbled block result fails} -body {
    parameters::figures "noise_uv = 1.2e-3.4\n" noise_uv
} -returnCodes error -match glob -result {*noise_uv has a bad value*}

test figures-4 {a nan block result fails} -body {
    parameters::figures "noise_uv = nan\n" noise_uv
} -returnCodes error -match glob -result {*noise_uv has a bad value 'nan'*}

proc good_blocks {} {
    set dac [dict create ctot_p_ff 3200 ctot_n_ff 3210]
    foreach side {p n} {
        for {set k 1} {$k <= 7} {incr k} {
            dict set dac weight_$side$k [expr {2.0 ** (7 - $k) / 130}]
        }
    }
    return [list [dict create vref 0.9 fsample 25e6 temp 27] $dac \
        [dict create offset_high_mv 1.5 offset_low_mv -2.0] [dict create noise_uv 300] \
        [dict create cycles [lrepeat 7 1.8e-9] tau 40e-12 start 0.4e-9 finish 0.6e-9] \
        [dict create track_error_lsb 0.01]]
}

test assemble-1 {block figures become SI parameters} -body {
    set params [parameters::assemble {*}[good_blocks]]
    list [dict get $params offset_high] [dict get $params offset_low] [dict get $params noise] \
        [format %.3e [dict get $params ctot_n]] [format %.4e [dict get $params track_error]] \
        [format %.4f [lindex [dict get $params weights_p] 0]]
} -result {0.0015 -0.002 0.0003 3.210e-12 7.0313e-05 0.4923}

test assemble-2 {a failed offset search fails} -body {
    lassign [good_blocks] settings dac offset noise timing sampler
    parameters::assemble $settings $dac [dict create offset_high_mv 1.5 offset_low_mv 999] \
        $noise $timing $sampler
} -returnCodes error -match glob -result {*offset search failed (offset_low_mv = 999)*}

test assemble-3 {a missing weight fails} -body {
    lassign [good_blocks] settings dac offset noise timing sampler
    parameters::assemble $settings [dict remove $dac weight_n7] $offset $noise $timing $sampler
} -returnCodes error -match glob -result {*weight_n7 is missing*}

test assemble-4 {a missing noise figure fails} -body {
    lassign [good_blocks] settings dac offset noise timing sampler
    parameters::assemble $settings $dac $offset [dict create] $timing $sampler
} -returnCodes error -match glob -result {*noise_uv is missing*}

# Monte Carlo summary

source [file join $root model mc.tcl]

test mc-1 {the summary gives mean, sigma, worst and the samples past each limit} -body {
    lassign [mc::summary [file join $root tests cases mc] 3] table values
    list [split $table \n] [dict get $values sndr_db]
} -result {{{figure mean sigma worst limit failing} {sndr_db 46.667 1.528 45.000 46.0 1} {enob 7.457 0.254 7.180 - 0} {dnl_lsb 0.400 0.200 0.600 0.5 1} {inl_lsb 0.300 0.200 0.500 - 0}} {48.0 45.0 47.0}}

test mc-2 {a run with fewer samples than asked for fails} -body {
    mc::summary [file join $root tests cases mc] 4
} -returnCodes error -match glob -result {*holds 3 model samples, not 4*}

test mc-3 {a garbled figure in a sample fails} -body {
    mc::summary [file join $root tests cases mc_garbled] 1
} -returnCodes error -match glob -result {*sndr_db has a bad value '4x8'*}

cleanupTests
