# Power from vdd and from vref over each ramp of a sign-off run
#   tclsh doc/plots/power.tcl RUN_DIR    (RUN_DIR holds ramp/CORNER/ramp.txt)

source [file join [file dirname [file normalize [info script]]] sheet.tcl]

set run [lindex $argv 0]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots/power.tcl RUN_DIR"
    exit 1
}

try {
    set folders [sheet::ramp_folders $run]
    puts [format "%-24s %8s %8s %8s %8s %9s %9s %11s" folder MS/s vdd_mW vref_mW total_mW bench_mW vref_uA pJ/conv]
    foreach dir $folders {
        set settings [sheet::ramp_settings $dir]
        dict with settings {}
        set record [measure::read_record [file join $dir ramp.txt]]
        set conversions [measure::conversions $record $vdd $count]

        # same interval as the ramp bench's power_mw
        set first [dict get [lindex $conversions 0] start]
        set last [dict get [lindex $conversions end] end]
        set split [sheet::power_split $record $vdd $vref $first $last]
        set total [expr {[dict get $split vdd_mw] + [dict get $split vref_mw]}]

        set bench -
        set log [file join $dir command.log]
        if {[file isfile $log]} {
            regexp -line {^power_mw = (\S+)} [sheet::read_file $log] -> bench
        }
        puts [format "%-24s %8.1f %8.4f %8.4f %8.4f %9s %9.2f %11.2f" [file tail $dir] \
            [expr {$fsample / 1e6}] [dict get $split vdd_mw] [dict get $split vref_mw] \
            $total $bench [dict get $split vref_ua] [expr {1e9 * $total / $fsample}]]
    }
} on error message {
    puts stderr "power: $message"
    exit 1
}
