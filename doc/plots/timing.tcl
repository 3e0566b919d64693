# Output timing over each ramp of a sign-off run
#   tclsh doc/plots/timing.tcl RUN_DIR    (RUN_DIR holds ramp/CORNER/ramp.txt)

source [file join [file dirname [file normalize [info script]]] sheet.tcl]

set run [lindex $argv 0]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots/timing.tcl RUN_DIR"
    exit 1
}

# all times in ns
try {
    set folders [sheet::ramp_folders $run]
    puts [format "%-24s %6s %9s %9s %9s %13s %9s %7s" folder MS/s fall_eoc eoc_rise setup rise_eoc_fall hold track]
    foreach dir $folders {
        set settings [sheet::ramp_settings $dir]
        dict with settings {}
        set record [measure::read_record [file join $dir ramp.txt]]
        set windows [measure::windows $record $vdd $count]
        set conversions {}
        foreach window $windows {
            lappend conversions [measure::conversion $record $vdd $window]
        }

        set done {}
        foreach conversion $conversions {
            set eoc [dict get $conversion eoc]
            if {$eoc eq ""} {
                error "[file tail $dir]: a conversion has no eoc"
            }
            lappend done [expr {$eoc - [dict get $conversion start]}]
        }
        set falls [sheet::eoc_fall_delays $record $vdd $windows]
        set holds [sheet::code_holds $record $vdd $windows]

        # longest clk fall to eoc, least eoc to clk rise and setup, range of
        # clk rise to eoc fall, least hold after clk fall, pin moves in track
        puts [format "%-24s %6.1f %9.3f %9.3f %9.3f %6.3f-%-6.3f %9.3f %7d" [file tail $dir] \
            [expr {$fsample / 1e6}] \
            [expr {1e9 * [sheet::largest $done]}] \
            [expr {1e9 * [measure::least $conversions slack]}] \
            [expr {1e9 * [measure::least_setup $conversions]}] \
            [expr {1e9 * [sheet::smallest $falls]}] [expr {1e9 * [sheet::largest $falls]}] \
            [expr {1e9 * [sheet::smallest $holds]}] \
            [sheet::track_moves $record $vdd $windows]]
    }
} on error message {
    puts stderr "timing: $message"
    exit 1
}
