# Spectrum and linearity plots of one behavioural-model run, drawn with gnuplot
#   tclsh doc/plots/model_plots.tcl MODEL_DIR [OUT_DIR]    (OUT_DIR defaults to doc/plots)

set here [file dirname [file normalize [info script]]]
source [file join $here sheet.tcl]

lassign [sheet::folder_arguments model_plots.tcl MODEL_DIR $argv $here] model_dir out_dir work

namespace import sheet::gnuplot sheet::write_data

# Reads the named columns of a model output, which must have them all.
proc model_columns {path names} {
    set record [measure::read_record $path]
    set columns {}
    foreach name $names {
        lappend columns [measure::column $record $name]
    }
    return $columns
}

try {
    lassign [lrange [model_columns [file join $model_dir model_spectrum.txt] \
        {bin frequency_hz power_dbfs}] 1 end] frequencies powers
    set channel [open [file join $work model_spectrum.dat] w]
    foreach frequency $frequencies power $powers {
        puts $channel "[expr {$frequency / 1e6}] $power"
    }
    close $channel

    lassign [model_columns [file join $model_dir model_linearity.txt] \
        {code dnl_lsb inl_lsb}] codes dnl inl
    foreach code $codes {
        if {$code != round($code) || $code < 0 || $code > 255} {
            error "model_linearity.txt has code $code, not 0 to 255"
        }
    }
    set channel [open [file join $work model_linearity.dat] w]
    foreach code $codes d $dnl i $inl {
        puts $channel "[expr {round($code)}] $d $i"
    }
    close $channel
} on error message {
    puts stderr "model_plots: $message"
    exit 1
}

# Bins below -120 dBFS are drawn at the axis, so that an exact zero of a
# coherent record does not stretch the scale.
gnuplot "
set terminal pngcairo size 640,360 font ',10'
set output '[file join $out_dir model_spectrum.png]'
set xlabel 'frequency (MHz)'
set ylabel 'power (dBFS)'
set yrange \[-120:0\]
set autoscale xfix
set grid
unset key
plot '[file join $work model_spectrum.dat]' using 1:(\$2 < -120 ? -120 : \$2) with lines lw 1
"

gnuplot "
set terminal pngcairo size 640,420 font ',10'
set output '[file join $out_dir model_linearity.png]'
set xrange \[-2:257\]
set grid
unset key
set multiplot layout 2,1
set ylabel 'DNL (LSB)'
set format x ''
plot '[file join $work model_linearity.dat]' using 1:2 with impulses lw 1
set ylabel 'INL (LSB)'
set xlabel 'code'
set format x '%g'
plot '[file join $work model_linearity.dat]' using 1:3 with steps lw 1
unset multiplot
"
