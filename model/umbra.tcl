# UMBRA behavioural model
#
# A conversion samples the differential input onto two top plates with kT/C
# noise and the sampler's measured error, then makes eight decisions. Each
# decision compares the top plates with the comparator's offset at that
# decision's common mode and a Gaussian comparator noise, and steps the
# higher plate down by vref times its measured weight (monotonic switching).
# A decision that comes after the end of the window is lost, with every one
# after it.

package require math::fourier

namespace eval umbra {
    namespace export *
    variable boltzmann 1.380649e-23
    variable keys {vref fsample temp cm weights_p weights_n ctot_p ctot_n
        cm_high cm_low offset_high offset_low noise track_error
        cycles tau start finish}
}

# Parameters

# An ideal converter: binary weights on 128 units, no noise, no offset, no
# sampler error, and a decision time well inside the window.
proc umbra::ideal {{vref 0.9} {fsample 25e6}} {
    set weights {}
    for {set k 1} {$k <= 7} {incr k} {
        lappend weights [expr {2.0 ** (7 - $k) / 128}]
    }
    return [dict create vref $vref fsample $fsample temp -273.15 cm 0.5 \
        weights_p $weights weights_n $weights ctot_p 1e-12 ctot_n 1e-12 \
        cm_high 0.5 cm_low 0.057 offset_high 0.0 offset_low 0.0 \
        noise 0.0 track_error 0.0 \
        cycles [lrepeat 7 2e-9] tau 50e-12 start 0.5e-9 finish 0.5e-9]
}

# Fails on a missing, extra or non-numeric parameter, or one out of range.
proc umbra::check {params} {
    variable keys
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "model parameter $key is missing"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            error "model parameter $key is not known"
        }
    }
    foreach {key count} {weights_p 7 weights_n 7 cycles 7} {
        if {[llength [dict get $params $key]] != $count} {
            error "model parameter $key needs $count values, not [llength [dict get $params $key]]"
        }
    }
    foreach key $keys {
        foreach value [dict get $params $key] {
            if {![finite $value]} {
                error "model parameter $key has a bad value '$value'"
            }
        }
    }
    foreach key {vref fsample ctot_p ctot_n tau} {
        if {[dict get $params $key] <= 0} {
            error "model parameter $key must be positive"
        }
    }
    foreach key {noise track_error start finish} {
        if {[dict get $params $key] < 0} {
            error "model parameter $key must not be negative"
        }
    }
    foreach key {weights_p weights_n cycles} {
        foreach value [dict get $params $key] {
            if {$value <= 0} {
                error "model parameter $key must be positive"
            }
        }
    }
    if {[dict get $params temp] < -273.15} {
        error "model parameter temp is below absolute zero"
    }
    if {[dict get $params cm_high] <= [dict get $params cm_low]} {
        error "model parameter cm_high must lie above cm_low"
    }
    return $params
}

proc umbra::finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}

proc umbra::lsb {params} {
    return [expr {2.0 * [dict get $params vref] / 256}]
}

# Noise

# Seeds Tcl's generator, so a record is the same on every run.
proc umbra::seed {value} {
    expr {srand($value)}
    return
}

# Standard normal draw, Box-Muller.
proc umbra::gauss {} {
    set u [expr {1.0 - rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(6.283185307179586 * rand())}]
}

proc umbra::ktc_sigma {params capacitance} {
    variable boltzmann
    set kelvin [expr {[dict get $params temp] + 273.15}]
    return [expr {sqrt($boltzmann * $kelvin / $capacitance)}]
}

# Blocks

# The sampler's error is taken as a third harmonic whose peak is the
# measured largest error of a held near-Nyquist tone against its fit.
proc umbra::held {params vin} {
    set x [expr {$vin / [dict get $params vref]}]
    return [expr {$vin + [dict get $params track_error] * (4 * $x ** 3 - 3 * $x)}]
}

# Offset at a common mode, linear between the two measured points and held
# at either end outside them.
proc umbra::offset {params common} {
    dict with params {}
    set share [expr {($cm_high - $common) / ($cm_high - $cm_low)}]
    set share [expr {min(1.0, max(0.0, $share))}]
    return [expr {$offset_high + $share * ($offset_low - $offset_high)}]
}

# Regeneration from |v| up to the reference level, t = tau ln(vref / |v|),
# zero for an input at or above vref.
proc umbra::decision_time {params v} {
    set level [expr {max(abs($v), 1e-15)}]
    return [expr {max(0.0, [dict get $params tau] * log([dict get $params vref] / $level))}]
}

# Conversion

# One conversion of a differential input. With noisy 0 the kT/C and
# comparator noise are left out. Returns a dict of code, bits (decisions
# made within the window) and eoc (time from the sampling edge, or "" when
# the conversion does not end in its window).
#
# The measured cycles hold 1 LSB at the comparator, so the loop's own part of
# cycle k is cycle k less the decision time at 1 LSB, and the same goes for
# finish, from the eighth release to eoc.
proc umbra::convert {params vin {noisy 1}} {
    dict with params {}
    set window [expr {0.75 / $fsample}]
    set one_lsb [decision_time $params [lsb $params]]

    # sampling
    set vin [held $params $vin]
    set top_p [expr {$cm + $vin / 2}]
    set top_n [expr {$cm - $vin / 2}]
    if {$noisy} {
        set top_p [expr {$top_p + [ktc_sigma $params $ctot_p] * [gauss]}]
        set top_n [expr {$top_n + [ktc_sigma $params $ctot_n] * [gauss]}]
    }

    # decisions
    set code 0
    set bits 0
    set release $start
    set eoc ""
    for {set k 1} {$k <= 8} {incr k} {
        set common [expr {($top_p + $top_n) / 2}]
        set v [expr {$top_p - $top_n - [offset $params $common]}]
        if {$noisy} {
            set v [expr {$v + $noise * [gauss]}]
        }
        set decided [expr {$release + [decision_time $params $v]}]
        if {$decided > $window} {
            break
        }
        set bit [expr {$v > 0}]
        set code [expr {$code | ($bit << (8 - $k))}]
        incr bits

        if {$k == 8} {
            set done [expr {$decided + $finish - $one_lsb}]
            if {$done <= $window} {
                set eoc $done
            }
            break
        }
        if {$bit} {
            set top_p [expr {$top_p - $vref * [lindex $weights_p $k-1]}]
        } else {
            set top_n [expr {$top_n - $vref * [lindex $weights_n $k-1]}]
        }
        set release [expr {$decided + [lindex $cycles $k-1] - $one_lsb}]
    }
    return [dict create code $code bits $bits eoc $eoc]
}

proc umbra::codes {params levels {noisy 1}} {
    set result {}
    foreach vin $levels {
        lappend result [dict get [convert $params $vin $noisy] code]
    }
    return $result
}

# Linearity

# Transition levels from the code density of a noise-free ramp over 1.02
# times the full scale, steps of 1/resolution LSB. Transition c (1 to 255)
# lies above every input that gives a code below c. Returns dnl (codes 1 to
# 254), inl (codes 1 to 255) and their largest magnitudes, against the line
# through the first and last transitions.
proc umbra::linearity {params {resolution 64}} {
    set lsb [lsb $params]
    set step [expr {$lsb / $resolution}]
    set low [expr {-1.02 * [dict get $params vref]}]
    set count [expr {int(ceil(2.04 * [dict get $params vref] / $step))}]
    set histogram [lrepeat 256 0]
    for {set i 0} {$i < $count} {incr i} {
        set code [dict get [convert $params [expr {$low + ($i + 0.5) * $step}] 0] code]
        lset histogram $code [expr {[lindex $histogram $code] + 1}]
    }

    set below 0
    set transitions {}
    for {set c 1} {$c <= 255} {incr c} {
        incr below [lindex $histogram $c-1]
        lappend transitions [expr {$low + $below * $step}]
    }
    set span [expr {([lindex $transitions end] - [lindex $transitions 0]) / 254}]
    if {$span <= 0} {
        error "the model's codes do not rise with the input"
    }

    set dnl {}
    set inl {}
    set worst_dnl 0.0
    set worst_inl 0.0
    for {set c 1} {$c <= 255} {incr c} {
        set t [lindex $transitions $c-1]
        set value [expr {($t - [lindex $transitions 0]) / $span - ($c - 1)}]
        lappend inl $value
        set worst_inl [expr {max($worst_inl, abs($value))}]
        if {$c < 255} {
            set value [expr {([lindex $transitions $c] - $t) / $span - 1}]
            lappend dnl $value
            set worst_dnl [expr {max($worst_dnl, abs($value))}]
        }
    }
    return [dict create transitions $transitions dnl $dnl inl $inl \
        dnl_lsb $worst_dnl inl_lsb $worst_inl]
}

# Spectrum

# Coherent tone of cycles periods in points samples at amplitude_dbfs,
# converted with noise. Returns the codes, the tone's bin and frequency.
proc umbra::tone {params {points 4096} {cycles 2039} {amplitude_dbfs -1.0} {phase 0.3}} {
    if {$cycles <= 0 || 2 * $cycles >= $points} {
        error "a tone needs 0 < cycles < points/2"
    }
    set amplitude [expr {[dict get $params vref] * 10 ** ($amplitude_dbfs / 20.0)}]
    set codes {}
    for {set n 0} {$n < $points} {incr n} {
        set vin [expr {$amplitude * sin(6.283185307179586 * $cycles * $n / $points + $phase)}]
        lappend codes [dict get [convert $params $vin] code]
    }
    set frequency [expr {[dict get $params fsample] * $cycles / $points}]
    return [dict create codes $codes bin $cycles frequency $frequency]
}

# SNDR of a coherent record: the tone's bin against every other bin but DC.
# Returns sndr_db, enob and the one-sided spectrum in dB below a full-scale
# tone of 128 LSB.
proc umbra::sndr {codes bin} {
    set points [llength $codes]
    if {$points < 16 || ($points & ($points - 1)) != 0} {
        error "a spectrum needs a power of two of at least 16 codes, not $points"
    }
    if {$bin <= 0 || 2 * $bin >= $points} {
        error "the tone's bin $bin lies outside 1 to [expr {$points / 2 - 1}]"
    }
    set spectrum [math::fourier::dft $codes]
    set signal 0.0
    set rest 0.0
    set one_sided {}
    set full_scale [expr {128.0 * $points / 2}]
    for {set k 0} {$k < $points} {incr k} {
        lassign [lindex $spectrum $k] re im
        set power [expr {$re * $re + $im * $im}]
        if {$k == $bin || $k == $points - $bin} {
            set signal [expr {$signal + $power}]
        } elseif {$k != 0} {
            set rest [expr {$rest + $power}]
        }
        if {$k <= $points / 2} {
            lappend one_sided [expr {10 * log10(max($power, 1e-30)) - 20 * log10($full_scale)}]
        }
    }
    if {$rest <= 0 || $signal <= 0} {
        error "the record has no tone or no noise to compare"
    }
    set sndr [expr {10 * log10($signal / $rest)}]
    return [dict create sndr_db $sndr enob [expr {($sndr - 1.76) / 6.02}] spectrum $one_sided]
}
