# Datasheet plots from bench records, drawn with gnuplot
#   tclsh doc/plots/plots.tcl RAMP_DIR BITCYCLE_DIR
# RAMP_DIR holds ramp.txt of a ramp run, BITCYCLE_DIR bitcycle_1.txt of a
# bitcycle run; both are left by signoff sim in its run folders.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. benches measure.tcl]
source [file join $here .. .. benches macro.tcl]

lassign $argv ramp_dir bitcycle_dir
if {$ramp_dir eq "" || $bitcycle_dir eq ""} {
    puts stderr "usage: tclsh doc/plots/plots.tcl RAMP_DIR BITCYCLE_DIR"
    exit 1
}
set vdd 1.2
set vref 0.9
set work [file join [pwd] build plots]
file mkdir $work

proc gnuplot {script} {
    set channel [open |[list gnuplot] w]
    puts $channel $script
    close $channel
}

# transfer curve of the 17-conversion ramp
set targets {}
for {set code 0} {$code <= 255} {incr code 17} {
    lappend targets $code
}
lappend targets 0
set record [measure::read_record [file join $ramp_dir ramp.txt]]
set conversions [measure::conversions $record $vdd [llength $targets]]
set channel [open [file join $work ramp.dat] w]
foreach code $targets conversion $conversions {
    puts $channel "[macro::level $code $vref] [dict get $conversion code] $code"
}
close $channel
gnuplot "
set terminal pngcairo size 640,420 font ',10'
set output '[file join $here ramp_tt.png]'
set xlabel 'differential input (V)'
set ylabel 'code'
set key top left
set grid
plot '[file join $work ramp.dat]' using 1:3 with lines title 'ideal mid-code', \
     '' using 1:2 with points pointtype 7 title 'transistors, tt'
"

# one conversion's eight comparator cycles
set record [measure::read_record [file join $bitcycle_dir bitcycle_1.txt]]
set channel [open [file join $work cycle.dat] w]
foreach t [measure::times $record] enable [measure::column $record v(cmp_en)] \
        top [measure::column $record v(topl)] {
    if {$t >= 14e-9 && $t <= 30e-9} {
        puts $channel "[expr {$t * 1e9}] $enable $top"
    }
}
close $channel
gnuplot "
set terminal pngcairo size 640,420 font ',10'
set output '[file join $here cycle_tt.png]'
set xlabel 'time (ns)'
set ylabel 'V'
set key top right
set grid
plot '[file join $work cycle.dat]' using 1:2 with lines title 'cmp\\_en', \
     '' using 1:3 with lines title 'DAC top plate'
"
