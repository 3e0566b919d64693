# Reset window and bit cycle of each trim word from the trim deck's records

source [file join [file dirname [info script]] measure.tcl]

foreach name {SIGNOFF_VDD SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "trim: $name is not set"
        exit 1
    }
}
set half [expr {$::env(SIGNOFF_VDD) / 2.0}]

# A word that stalls or loses a decision gets failing figures, so a fault
# that stalls the loop is caught as a miss and not as a crash.
set windows {}
set worst_eoc 0.0
set words {trim0 trim1 trim2 trim3 trim4 zero two_hot}
foreach name $words index {0 1 2 3 4 5 6} {
    set path [file join $::env(SIGNOFF_DIR) trim_$index.txt]
    try {
        set summary [measure::cycle_summary [measure::read_record $path] $half]
    } on error message {
        puts stderr "trim: $name: $message"
        puts "${name}_eoc_ns = 99"
        set worst_eoc 99e-9
        if {$index < 5} {
            lappend windows ""
        }
        continue
    }
    puts [format "%s_cycle_ns = %.4f" $name [expr {1e9 * [dict get $summary cycle]}]]
    puts [format "%s_window_ns = %.4f" $name [expr {1e9 * [dict get $summary window]}]]
    puts [format "%s_eoc_ns = %.4f" $name [expr {1e9 * [dict get $summary eoc]}]]
    set worst_eoc [expr {max($worst_eoc, [dict get $summary eoc])}]
    if {$index < 5} {
        lappend windows [dict get $summary window]
    }
}

if {"" in $windows} {
    puts "step_ns = -99"
} else {
    puts [format "step_ns = %.4f" [expr {1e9 * [measure::least_step $windows]}]]
}
puts [format "eoc_ns = %.4f" [expr {1e9 * $worst_eoc}]]

try {
    set cpu [measure::analysis_seconds [file join $::env(SIGNOFF_DIR) run.log] 7]
} on error message {
    puts stderr "trim: $message"
    exit 1
}
puts [format "cpu_s = %.1f" $cpu]
