# SNDR and DNL histograms of a model Monte Carlo run, drawn with gnuplot
#   tclsh doc/plots/mc_plots.tcl MC_DIR [OUT_DIR]    (MC_DIR holds mc_samples.txt of model/mc.tcl)

set here [file dirname [file normalize [info script]]]
source [file join $here sheet.tcl]
namespace import sheet::gnuplot sheet::write_data

lassign [sheet::folder_arguments mc_plots.tcl MC_DIR $argv $here] mc_dir out_dir work

try {
    set record [measure::read_record [file join $mc_dir mc_samples.txt]]
    set count [llength [measure::column $record sndr_db]]
    write_data [file join $work mc.dat] [lmap sndr [measure::column $record sndr_db] \
        dnl [measure::column $record dnl_lsb] {list $sndr $dnl}]
} on error message {
    puts stderr "mc_plots: $message"
    exit 1
}

gnuplot "
set terminal pngcairo size 640,300 font ',10'
set output '[file join $out_dir mc_histogram.png]'
set multiplot layout 1,2
set ylabel 'samples of $count'
set style fill solid 0.5
set grid ytics
unset key
set xlabel 'SNDR (dB)'
set boxwidth 0.05
plot '[file join $work mc.dat]' using (floor(\$1 / 0.05) * 0.05 + 0.025):(1) smooth frequency with boxes
set xlabel 'largest DNL (LSB)'
set boxwidth 0.1
set arrow from 0.5, graph 0 to 0.5, graph 1 nohead dashtype 2
plot '[file join $work mc.dat]' using (floor(\$2 / 0.1) * 0.1 + 0.05):(1) smooth frequency with boxes
unset multiplot
"
