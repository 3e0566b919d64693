# Distribution of the model's figures over a Monte Carlo run of the model bench
#
#   tclsh model/mc.tcl FOLDER COUNT
#
# FOLDER is a `signoff sim ... model --samples COUNT --out FOLDER` run. Every
# sample must have its figures, or the summary fails.

package require math::statistics
source [file join [file dirname [info script]] parameters.tcl]

namespace eval mc {
    # figure, limit, whether the limit is a least value
    variable figures {
        sndr_db 46.0 1
        enob {} 1
        dnl_lsb 0.5 0
        inl_lsb {} 0
    }
}

# Returns a table (a header line, then one line a figure) and a dict of each
# figure's values in sample order.
proc mc::summary {folder count} {
    variable figures
    set runs [glob -nocomplain -type d -directory [file join $folder spec model] *_sample_*]
    if {[llength $runs] != $count} {
        error "$folder holds [llength $runs] model samples, not $count"
    }
    set names [lmap {name limit least} $figures {set name}]
    set values [dict create]
    foreach run [lsort -dictionary $runs] {
        set log [file join $run command.log]
        if {![file isfile $log]} {
            error "$run has no command.log"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        set found [parameters::figures $text $names]
        foreach name $names {
            dict lappend values $name [dict get $found $name]
        }
    }

    set lines [list "figure mean sigma worst limit failing"]
    foreach {name limit least} $figures {
        set list [dict get $values $name]
        set worst [expr {$least ? [tcl::mathfunc::min {*}$list] : [tcl::mathfunc::max {*}$list]}]
        set failing 0
        if {$limit ne ""} {
            foreach value $list {
                if {$least ? $value < $limit : $value > $limit} {
                    incr failing
                }
            }
        }
        lappend lines [format "%s %.3f %.3f %.3f %s %d" $name [math::statistics::mean $list] \
            [math::statistics::stdev $list] $worst [expr {$limit eq "" ? "-" : $limit}] $failing]
    }
    return [list [join $lines \n] $values]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 1]]} {
        puts stderr "usage: tclsh model/mc.tcl FOLDER COUNT"
        exit 2
    }
    try {
        lassign [mc::summary {*}$argv] table values
    } on error message {
        puts stderr "mc: $message"
        exit 1
    }
    puts $table

    # one column a figure, one row a sample, for the datasheet's histograms
    set channel [open [file join [lindex $argv 0] mc_samples.txt] w]
    puts $channel [join [dict keys $values] " "]
    set columns [dict values $values]
    for {set i 0} {$i < [lindex $argv 1]} {incr i} {
        puts $channel [join [lmap column $columns {lindex $column $i}] " "]
    }
    close $channel
}
