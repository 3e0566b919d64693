# Datasheet plots from the records of a sign-off run, drawn with gnuplot
#   tclsh doc/plots/plots.tcl RUN_DIR    (RUN_DIR is build/signoff/umbra/spec of the run)

set here [file dirname [file normalize [info script]]]
source [file join $here sheet.tcl]
source [file join $here .. .. benches macro.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots/plots.tcl RUN_DIR"
    exit 1
}
set run [lindex $argv 0]
set corners {tt ss_cold ff_hot}
set work [file join [pwd] build plots]
file mkdir $work

namespace import sheet::gnuplot sheet::write_data

# ramp targets, as in benches/ramp.tcl
set targets {}
for {set code 0} {$code <= 255} {incr code 17} {
    lappend targets $code
}
lappend targets 0

# codes of the ramp at each corner
foreach corner $corners {
    set dir [file join $run ramp $corner]
    set settings [sheet::ramp_settings $dir]
    set record [measure::read_record [file join $dir ramp.txt]]
    set conversions [measure::conversions $record [dict get $settings vdd] [llength $targets]]
    set lines {}
    foreach code $targets conversion $conversions {
        set measured [dict get $conversion code]
        if {$measured eq ""} {
            error "$corner: a ramp conversion has no code"
        }
        lappend lines "[macro::level $code [dict get $settings vref]] $code $measured [expr {$measured - $code}]"
    }
    write_data [file join $work ramp_$corner.dat] $lines
}

# transfer curve at tt
gnuplot "
set terminal pngcairo size 640,420 font ',10'
set output '[file join $here ramp_tt.png]'
set xlabel 'differential input (V)'
set ylabel 'code'
set key top left
set grid
plot '[file join $work ramp_tt.dat]' using 1:2 with lines title 'ideal mid-code', \
     '' using 1:3 with points pointtype 7 title 'transistors, tt'
"

# code error at the three corners, offset sideways so that equal points stay visible
gnuplot "
set terminal pngcairo size 640,360 font ',10'
set output '[file join $here ramp_error.png]'
set xlabel 'ideal code'
set ylabel 'code - ideal code (LSB)'
set xrange \[-8:263\]
set yrange \[-1.5:1.5\]
set ytics 1
set key top left
set grid
plot '[file join $work ramp_tt.dat]' using (\$2-2):4 with points pointtype 7 title 'tt', \
     '[file join $work ramp_ss_cold.dat]' using 2:4 with points pointtype 5 title 'ss\\_cold', \
     '[file join $work ramp_ff_hot.dat]' using (\$2+2):4 with points pointtype 9 title 'ff\\_hot'
"

# output timing at tt, conversions 8 and 9 (codes 119 and 136)
set dir [file join $run ramp tt]
set vdd [dict get [sheet::ramp_settings $dir] vdd]
set record [measure::read_record [file join $dir ramp.txt]]
set windows [measure::windows $record $vdd [llength $targets]]
set t0 [expr {[lindex $windows 7 0] - 12e-9}]
set t1 [expr {[lindex $windows 8 1] + 4e-9}]
set lines {}
foreach t [measure::times $record] clk [measure::column $record v(clk_pin)] \
        eoc [measure::column $record v(eoc)] d7 [measure::column $record v(d7)] \
        d0 [measure::column $record v(d0)] {
    if {$t >= $t0 && $t <= $t1} {
        lappend lines "[expr {$t * 1e9}] $clk $eoc $d7 $d0"
    }
}
write_data [file join $work timing.dat] $lines
gnuplot "
set terminal pngcairo size 640,360 font ',10'
set output '[file join $here timing_tt.png]'
set xlabel 'time (ns)'
set ytics ('d0' 0.6, 'd7' 2.1, 'eoc' 3.6, 'clk' 5.1)
set yrange \[-0.3:6.3\]
set grid xtics
unset key
plot '[file join $work timing.dat]' using 1:(\$2+4.5) with lines lw 2, \
     '' using 1:(\$3+3.0) with lines lw 2, \
     '' using 1:(\$4+1.5) with lines lw 2, \
     '' using 1:5 with lines lw 2
"

# one conversion's eight comparator cycles
set record [measure::read_record [file join $run bitcycle tt_temp_-40 bitcycle_1.txt]]
set lines {}
foreach t [measure::times $record] enable [measure::column $record v(cmp_en)] \
        top [measure::column $record v(topl)] {
    if {$t >= 14e-9 && $t <= 30e-9} {
        lappend lines "[expr {$t * 1e9}] $enable $top"
    }
}
write_data [file join $work cycle.dat] $lines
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

# comparator offset of every sample, both common modes, each corner
set plots {}
foreach corner $corners {
    foreach cm {0.5 0.057} {
        set folders [glob -nocomplain -type d -directory [file join $run offset] ${corner}_cm_${cm}_sample_*]
        if {[llength $folders] == 0} {
            error "no offset samples for $corner at cm $cm"
        }
        set lines {}
        foreach folder $folders {
            if {![regexp -line {^offset_mv = (\S+)} [sheet::read_file [file join $folder run.log]] -> offset]
                    || ![string is double -strict $offset]} {
                error "[file join $folder run.log] has no offset_mv"
            }
            lappend lines $offset
        }
        write_data [file join $work offset_${corner}_$cm.dat] $lines
    }
    lappend plots "
set title '[string map {_ \\_} $corner] ([llength $folders] samples)'
plot '[file join $work offset_${corner}_0.5.dat]' using (bin(\$1)):(1) smooth frequency with boxes fs transparent solid 0.5 title 'cm 0.5 V', \
     '[file join $work offset_${corner}_0.057.dat]' using (bin(\$1)):(1) smooth frequency with boxes fs transparent pattern 4 title 'cm 0.057 V'
"
}
gnuplot "
set terminal pngcairo size 900,300 font ',9'
set output '[file join $here offset.png]'
bin(x) = floor(x / 2.0) * 2.0 + 1.0
set boxwidth 2.0
set xrange \[-24:24\]
set yrange \[0:14\]
set xlabel 'offset (mV)'
set ylabel 'samples'
set key top left
set multiplot layout 1,3
[join $plots \n]
unset multiplot
"
