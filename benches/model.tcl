# Behavioural model at this corner and sample: SNDR near Nyquist, DNL and INL

source [file join [file dirname [info script]] .. model parameters.tcl]

# Writes rows of columns under a header line into the run folder.
proc write_table {settings name header rows} {
    set channel [open [file join [dict get $settings dir] $name] w]
    puts $channel $header
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

macro::bench model {
    set settings [parameters::settings]
    set blocks [parameters::simulate $settings]
    set params [dict get $blocks params]

    # The model's noise draws follow the mismatch sample, so every sample
    # gets its own record and reruns give the same one.
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        set seed $::env(SIGNOFF_SEED)
    }
    umbra::seed $seed

    # coherent tone at -1 dBFS, 2039 cycles in 4096 samples
    set tone [umbra::tone $params 4096 2039 -1.0]
    set spectrum [umbra::sndr [dict get $tone codes] [dict get $tone bin]]
    set linearity [umbra::linearity $params]

    set rows {}
    set bin 0
    foreach power [dict get $spectrum spectrum] {
        lappend rows [list $bin [format %.6g [expr {$bin * [dict get $params fsample] / 4096.0}]] \
            [format %.3f $power]]
        incr bin
    }
    write_table $settings model_spectrum.txt "bin frequency_hz power_dbfs" $rows
    set rows {}
    for {set code 1} {$code <= 254} {incr code} {
        lappend rows [list $code [format %.4f [lindex [dict get $linearity dnl] $code-1]] \
            [format %.4f [lindex [dict get $linearity inl] $code-1]]]
    }
    write_table $settings model_linearity.txt "code dnl_lsb inl_lsb" $rows

    # figures
    macro::figure sndr_db [format %.3f [dict get $spectrum sndr_db]]
    macro::figure enob [format %.3f [dict get $spectrum enob]]
    macro::figure dnl_lsb [format %.4f [dict get $linearity dnl_lsb]]
    macro::figure inl_lsb [format %.4f [dict get $linearity inl_lsb]]
    macro::figure tone_mhz [format %.4f [expr {1e-6 * [dict get $tone frequency]}]]

    # parameters used
    set lsb [umbra::lsb $params]
    dict with params {}
    foreach side {p n} {
        set k 0
        foreach weight [set weights_$side] {
            macro::figure weight_${side}[incr k]_units [format %.4f [expr {128 * $weight}]]
        }
    }
    macro::figure ctot_p_ff [format %.2f [expr {1e15 * $ctot_p}]]
    macro::figure ctot_n_ff [format %.2f [expr {1e15 * $ctot_n}]]
    macro::figure ktc_uv [format %.2f [expr {1e6 * [umbra::ktc_sigma $params $ctot_p]}]]
    macro::figure offset_high_mv [format %.4f [expr {1e3 * $offset_high}]]
    macro::figure offset_low_mv [format %.4f [expr {1e3 * $offset_low}]]
    macro::figure noise_uv [format %.2f [expr {1e6 * $noise}]]
    macro::figure track_error_lsb [format %.4f [expr {$track_error / $lsb}]]
    macro::figure cycle_max_ns [format %.4f [expr {1e9 * [tcl::mathfunc::max {*}$cycles]}]]
    macro::figure tau_ps [format %.2f [expr {1e12 * $tau}]]
    macro::figure start_ns [format %.4f [expr {1e9 * $start}]]
    macro::figure finish_ns [format %.4f [expr {1e9 * $finish}]]
    macro::figure cpu_s [format %.1f [dict get $blocks cpu]]
}
