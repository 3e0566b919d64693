# Behavioural model parameters from block simulations at the bench's corner and sample

source [file join [file dirname [info script]] .. benches macro.tcl]
source [file join [file dirname [info script]] umbra.tcl]

namespace eval parameters {
    namespace export *
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # block, deck, lines added ahead of its .control, post script
    variable blocks {
        dac      dac.sp      {}                      {}
        offset   offset.sp   {{.param cm=0.5}}       {}
        noise    cmpnoise.sp {}                      {}
        cycle    bitcycle.sp {{.csparam cycle_runs=1}} {}
        sampler  sampler.sp  {}                      sampler_fit.tcl
    }

    # the offset testbench's marks for a search that failed or was not run
    variable failed_search 998
}

# Bench settings with the corner's temperature, for kT/C.
proc parameters::settings {} {
    set settings [macro::settings]
    if {![info exists ::env(SIGNOFF_TEMP)] || ![umbra::finite $::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is not set to a number"
    }
    dict set settings temp $::env(SIGNOFF_TEMP)
    return $settings
}

# Figures

# Reads "name = number" lines. Every name asked for must be there, as a
# finite number; a name printed twice keeps its last value.
proc parameters::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    need $found $names
    set result [dict create]
    foreach name $names {
        dict set result $name [expr {double([dict get $found $name])}]
    }
    return $result
}

proc parameters::weight_names {} {
    set names {}
    foreach side {p n} {
        for {set k 1} {$k <= 7} {incr k} {
            lappend names weight_$side$k
        }
    }
    return $names
}

# Timing at 1 LSB from the bit-cycle record: the seven release-to-release
# cycles, clk fall to the first release (start), the eighth release to eoc
# (finish), and the comparator's regeneration time constant.
proc parameters::timing {record vdd} {
    set half [expr {$vdd / 2}]
    lassign [measure::releases $record $half 8] rises falls
    set clock_fall [lindex [measure::crossings $record v(clk) $half fall] 0]
    set cycles {}
    foreach early [lrange $rises 0 end-1] late [lrange $rises 1 end] {
        lappend cycles [expr {$late - $early}]
    }
    set eoc ""
    foreach t [measure::crossings $record v(eoc) $half rise] {
        if {$t > [lindex $rises end]} {
            set eoc $t
            break
        }
    }
    if {$eoc eq ""} {
        error "eoc never rises after the eighth release"
    }
    set tau [measure::regeneration_tau $record v(cmpp) v(cmpn) $rises 0.1 0.4]
    return [dict create cycles $cycles tau $tau \
        start [expr {[lindex $rises 0] - $clock_fall}] \
        finish [expr {$eoc - [lindex $rises end]}]]
}

# Model parameters from the blocks' figures, in SI units. dac, offset, noise
# and sampler are dicts of printed figures, timing comes from timing.
proc parameters::assemble {settings dac offset noise timing sampler} {
    variable failed_search
    need $dac [concat [weight_names] ctot_p_ff ctot_n_ff]
    need $offset {offset_high_mv offset_low_mv}
    need $noise noise_uv
    need $sampler track_error_lsb
    foreach name {offset_high_mv offset_low_mv} {
        if {abs([dict get $offset $name]) >= $failed_search} {
            error "the offset search failed ($name = [dict get $offset $name])"
        }
    }
    set vref [dict get $settings vref]
    set lsb [expr {2.0 * $vref / 256}]
    set weights_p {}
    set weights_n {}
    for {set k 1} {$k <= 7} {incr k} {
        lappend weights_p [dict get $dac weight_p$k]
        lappend weights_n [dict get $dac weight_n$k]
    }

    set params [dict create \
        vref $vref \
        fsample [dict get $settings fsample] \
        temp [dict get $settings temp] \
        cm 0.5 \
        weights_p $weights_p \
        weights_n $weights_n \
        ctot_p [expr {1e-15 * [dict get $dac ctot_p_ff]}] \
        ctot_n [expr {1e-15 * [dict get $dac ctot_n_ff]}] \
        cm_high 0.5 \
        cm_low 0.057 \
        offset_high [expr {1e-3 * [dict get $offset offset_high_mv]}] \
        offset_low [expr {1e-3 * [dict get $offset offset_low_mv]}] \
        noise [expr {1e-6 * [dict get $noise noise_uv]}] \
        track_error [expr {$lsb * [dict get $sampler track_error_lsb]}] \
        cycles [dict get $timing cycles] \
        tau [dict get $timing tau] \
        start [dict get $timing start] \
        finish [dict get $timing finish]]
    return [umbra::check $params]
}

# Fails unless every name is in the dict as a finite number.
proc parameters::need {figures names} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "block result $name is missing"
        }
        set value [dict get $figures $name]
        if {![umbra::finite $value]} {
            error "block result $name has a bad value '$value'"
        }
    }
}

# Runs

# Writes block's deck into its own folder under the settings' dir: the
# signoff header and netlist, then the project deck without its title line,
# with extra lines ahead of its .control. The folder links benches and cells,
# because the decks include from the project's root.
proc parameters::deck {settings block source extra} {
    variable root
    set folder [file join [dict get $settings dir] model_$block]
    file mkdir $folder
    foreach link {benches cells} {
        set path [file join $folder $link]
        if {![catch {file lstat $path status}]} {
            file delete $path
        }
        file link -symbolic $path [file join $root $link]
    }

    set channel [open [file join $root benches $source] r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set control [lsearch -regexp $lines {^\s*\.control}]
    if {$control < 0} {
        error "$source has no .control section"
    }
    set deck [list "* UMBRA model parameters: $source" \
        ".include [file normalize [dict get $settings header]]" \
        ".include [file normalize [dict get $settings netlist]]"]
    set deck [concat $deck [lrange $lines 0 $control-1] $extra [lrange $lines $control end]]

    set channel [open [file join $folder run.sp] w]
    puts $channel [join $deck \n]
    close $channel
    return $folder
}

# Runs one block and its post script. Returns a dict of folder, text (the
# log and the post script's output) and cpu.
proc parameters::run_block {settings block source extra post} {
    variable root
    set folder [deck $settings $block $source $extra]
    set here [pwd]
    cd $folder
    try {
        set cpu [macro::run $folder run.sp]
    } finally {
        cd $here
    }
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    if {$post ne ""} {
        set saved [array get ::env SIGNOFF_DIR]
        set ::env(SIGNOFF_DIR) $folder
        try {
            append text \n [exec tclsh [file join $root benches $post] 2>@1]
        } on error message {
            error "$post failed for the model's $block run: $message"
        } finally {
            if {[llength $saved]} {
                set ::env(SIGNOFF_DIR) [lindex $saved 1]
            }
        }
    }
    return [dict create folder $folder text $text cpu $cpu]
}

# Simulates every block at the settings' corner and sample. Returns a dict
# of params (for the model) and cpu (ngspice seconds over the blocks).
proc parameters::simulate {settings} {
    variable blocks
    set cpu 0.0
    set results [dict create]
    foreach {block source extra post} $blocks {
        set run [run_block $settings $block $source $extra $post]
        set cpu [expr {$cpu + [dict get $run cpu]}]
        dict set results $block $run
    }

    set text [dict get $results dac text]
    set dac [figures $text [concat [weight_names] ctot_p_ff ctot_n_ff]]
    set offset [figures [dict get $results offset text] {offset_high_mv offset_low_mv}]
    set noise [figures [dict get $results noise text] noise_uv]
    set sampler [figures [dict get $results sampler text] track_error_lsb]
    set record [measure::read_record [file join [dict get $results cycle folder] bitcycle_1.txt]]
    set timing [timing $record [dict get $settings vdd]]

    return [dict create cpu $cpu \
        params [assemble $settings $dac $offset $noise $timing $sampler]]
}
