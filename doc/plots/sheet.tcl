# Datasheet figures from the records of a sign-off run

source [file join [file dirname [file normalize [info script]]] .. .. benches measure.tcl]

namespace eval sheet {
    namespace export *
}

# Plot output

# Runs a gnuplot script; gnuplot's own errors end the script with an error.
proc sheet::gnuplot {script} {
    set channel [open |[list gnuplot] w]
    puts $channel $script
    close $channel
}

proc sheet::write_data {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Arguments of a plot script that reads one folder: returns the folder, the
# output folder (default: doc/plots) and the work folder, and makes the last two.
proc sheet::folder_arguments {script folder_name arguments here} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh doc/plots/$script $folder_name \[OUT_DIR\]"
        exit 1
    }
    lassign $arguments folder out_dir
    if {$out_dir eq ""} {
        set out_dir $here
    }
    set work [file join [pwd] build plots]
    file mkdir $work $out_dir
    return [list $folder $out_dir $work]
}

# Run folders

proc sheet::read_file {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Last value given to a .param in a deck or header, which is the one ngspice uses.
proc sheet::param {text name} {
    set matches [regexp -all -inline -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text]
    if {[llength $matches] == 0} {
        error "no .param $name"
    }
    set value [lindex $matches end]
    if {![string is double -strict $value] || $value <= 0} {
        error ".param $name is '$value', not a positive number"
    }
    return $value
}

# Supply, reference, sample rate and conversion count of one ramp folder,
# from the header signoff wrote and the deck the ramp bench wrote.
proc sheet::ramp_settings {dir} {
    set header [read_file [file join $dir header.spice]]
    set deck [read_file [file join $dir ramp.sp]]
    if {![regexp -line {^\* UMBRA whole-macro testbench, (\d+) conversions} $deck -> count]} {
        error "[file join $dir ramp.sp] is not a whole-macro testbench"
    }
    return [dict create vdd [param $header vdd] vref [param $header vref] \
        fsample [param $deck fsample] count $count]
}

# Ramp folders of a run, sorted by name; none at all fails.
proc sheet::ramp_folders {run} {
    set folders [lsort [glob -nocomplain -type d -directory [file join $run ramp] *]]
    if {[llength $folders] == 0} {
        error "no ramp folders under $run"
    }
    return $folders
}

# Power

# Mean power from vdd and from vref over [t0, t1], and the mean current
# from vref, with the sign convention of measure::power_mw.
proc sheet::power_split {record vdd vref t0 t1} {
    set vdd_mw [expr {-1e3 * $vdd * [measure::mean $record i(vvdd) $t0 $t1]}]
    set vref_ua [expr {-1e6 * [measure::mean $record i(vvref) $t0 $t1]}]
    set vref_mw [expr {1e-3 * $vref * $vref_ua}]
    return [dict create vdd_mw $vdd_mw vref_mw $vref_mw vref_ua $vref_ua]
}

# Edges

# First crossing of a column through level in a direction, after t0 and no
# later than t1, or "" when there is none.
proc sheet::first_crossing {record name level direction t0 t1} {
    foreach t [measure::crossings $record $name $level $direction] {
        if {$t > $t0 && $t <= $t1} {
            return $t
        }
    }
    return ""
}

# Delay from each window's closing clk rise to eoc falling, which must come
# before the next window opens. The ramp's record stops 0.5 ns after its last
# clk rise, before eoc falls, so the last window is left out when the record
# ends first.
proc sheet::eoc_fall_delays {record vdd windows {eoc v(eoc)}} {
    set half [expr {$vdd / 2.0}]
    set stop [lindex [measure::times $record] end]
    set delays {}
    set n 0
    foreach window $windows {
        incr n
        set end [lindex $window 1]
        set last [expr {$n == [llength $windows]}]
        set limit [expr {$last ? $stop : [lindex $windows $n 0]}]
        set fall [first_crossing $record $eoc $half fall $end $limit]
        if {$fall ne ""} {
            lappend delays [expr {$fall - $end}]
        } elseif {!$last} {
            error "eoc does not fall between the clk rise at $end and the next clk fall"
        }
    }
    if {[llength $delays] == 0} {
        error "eoc never falls after a clk rise"
    }
    return $delays
}

# For each window, the time from its clk fall to the first crossing of any
# data pin, which is how long the previous code is still held. Windows in
# which no pin moves are left out, and a list with none at all fails.
proc sheet::code_holds {record vdd windows {pins {v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)}}} {
    set half [expr {$vdd / 2.0}]
    set holds {}
    foreach window $windows {
        lassign $window start end
        set first ""
        foreach pin $pins {
            foreach direction {rise fall} {
                set t [first_crossing $record $pin $half $direction $start $end]
                if {$t ne "" && ($first eq "" || $t < $first)} {
                    set first $t
                }
            }
        }
        if {$first ne ""} {
            lappend holds [expr {$first - $start}]
        }
    }
    if {[llength $holds] == 0} {
        error "no data pin moved in any window"
    }
    return $holds
}

# Data pin crossings outside every window after the first one opens, which
# is where track lies; the code must not move there.
proc sheet::track_moves {record vdd windows {pins {v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)}}} {
    set half [expr {$vdd / 2.0}]
    set first [lindex $windows 0 0]
    set moves 0
    foreach pin $pins {
        foreach direction {rise fall} {
            foreach t [measure::crossings $record $pin $half $direction] {
                if {$t <= $first} {
                    continue
                }
                set inside 0
                foreach window $windows {
                    lassign $window start end
                    if {$t > $start && $t <= $end} {
                        set inside 1
                        break
                    }
                }
                if {!$inside} {
                    incr moves
                }
            }
        }
    }
    return $moves
}

proc sheet::largest {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc sheet::smallest {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [tcl::mathfunc::min {*}$values]
}
