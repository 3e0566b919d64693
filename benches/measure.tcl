# Measurements on whole-macro transient records

namespace eval measure {
    namespace export *
}

# Record

# A record is a dict of column name to a list of numbers, in file order.
proc measure::read_record {path} {
    if {![file isfile $path]} {
        error "record $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Blank lines and lines starting with # are skipped.
    set lines {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {$trimmed ne "" && ![string match #* $trimmed]} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        error "record $path has no rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {[llength [lsort -unique $names]] != $width} {
        error "record $path repeats a column name"
    }
    set columns [lrepeat $width {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "record $path line $row has [llength $values] values, expected $width"
        }
        for {set i 0} {$i < $width} {incr i} {
            set value [lindex $values $i]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "record $path line $row has a bad value '$value'"
            }
            lset columns $i end+1 [expr {double($value)}]
        }
    }

    set record [dict create]
    foreach name $names values $columns {
        dict set record $name $values
    }

    # ngspice repeats a printed time at breakpoints, so equal times are
    # accepted and only a step back in time is an error.
    if {[dict exists $record time]} {
        set previous [lindex [dict get $record time] 0]
        foreach t [lrange [dict get $record time] 1 end] {
            if {$t < $previous} {
                error "record $path: time steps back at $t"
            }
            set previous $t
        }
    }
    return $record
}

proc measure::column {record name} {
    if {![dict exists $record $name]} {
        error "record has no column $name (it has [dict keys $record])"
    }
    return [dict get $record $name]
}

# read_record has checked that time never steps back.
proc measure::times {record} {
    return [column $record time]
}

# Waveform access

# Linear interpolation of a column at time t, which must lie inside the record.
proc measure::value_at {record name t} {
    set time [times $record]
    set values [column $record $name]
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error "time $t is outside the record"
    }
    set low 0
    set high [expr {[llength $time] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times where a column passes through level, in the direction rise or fall.
# A sample exactly on the level counts once, on the step that leaves it.
proc measure::crossings {record name level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set time [times $record]
    set values [column $record $name]
    set result {}
    set previous_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$previous_v <= $level && $v > $level}]
        } else {
            set hit [expr {$previous_v >= $level && $v < $level}]
        }
        if {$hit} {
            lappend result [expr {$previous_t
                + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# Mean of a column between t0 and t1, trapezoidal with interpolated ends.
proc measure::mean {record name t0 t1} {
    if {$t1 <= $t0} {
        error "empty interval $t0 to $t1"
    }
    set time [times $record]
    set values [column $record $name]
    set points [list $t0 [value_at $record $name $t0]]
    foreach t $time v $values {
        if {$t > $t0 && $t < $t1} {
            lappend points $t $v
        }
    }
    lappend points $t1 [value_at $record $name $t1]

    set area 0.0
    foreach {ta va} [lrange $points 0 end-2] {tb vb} [lrange $points 2 end] {
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Conversion windows

# Each window runs from a clk falling edge to the next clk rising edge. The
# dummy cycle begins low with no falling edge, so it never forms a window.
proc measure::windows {record vdd count {clock v(clk_pin)}} {
    set level [expr {$vdd / 2.0}]
    set falls [crossings $record $clock $level fall]
    set rises [crossings $record $clock $level rise]
    set result {}
    foreach start $falls {
        foreach end $rises {
            if {$end > $start} {
                lappend result [list $start $end]
                break
            }
        }
    }
    if {[llength $result] != $count} {
        error "found [llength $result] conversion windows, expected $count"
    }
    return $result
}

# Logic level of a value, 1, 0 or "" between 0.3 and 0.7 vdd.
proc measure::logic {value vdd} {
    if {$value > 0.7 * $vdd} {
        return 1
    }
    if {$value < 0.3 * $vdd} {
        return 0
    }
    return ""
}

# Decision of one latch pair: 1, 0 or "" when unresolved.
proc measure::decision {ctlp ctln vdd} {
    set p [logic $ctlp $vdd]
    set n [logic $ctln $vdd]
    if {$p eq "0" && $n eq "1"} {
        return 1
    }
    if {$p eq "1" && $n eq "0"} {
        return 0
    }
    return ""
}

# Everything measured in one window, as a dict:
#   start end eoc slack code decisions bits latch_code setup
# eoc is "" when eoc never rose inside the window, code is "" when a pin is
# mid-level, latch_code is "" when a latch is unresolved. slack is negative
# (minus the window length) unless eoc rose and pins and latches agree.
# setup is "" when eoc never rose or no pin crossed vdd/2 in the window.
proc measure::conversion {record vdd window {names {}}} {
    set names [dict merge [default_names] $names]
    lassign $window start end
    set instant [expr {$end - 20e-12}]
    set length [expr {$end - $start}]

    set eoc ""
    foreach t [crossings $record [dict get $names eoc] [expr {$vdd / 2.0}] rise] {
        if {$t > $start && $t <= $end} {
            set eoc $t
            break
        }
    }

    set code 0
    foreach pin [dict get $names pins] {
        set bit [logic [value_at $record $pin $instant] $vdd]
        if {$bit eq ""} {
            set code ""
            break
        }
        set code [expr {2 * $code + $bit}]
    }

    set decisions {}
    set bits 0
    set latch_code 0
    foreach {ctlp ctln} [dict get $names latches] {
        set bit [decision [value_at $record $ctlp $instant] [value_at $record $ctln $instant] $vdd]
        lappend decisions $bit
        if {$bit eq ""} {
            set latch_code ""
        } else {
            incr bits
            if {$latch_code ne ""} {
                set latch_code [expr {2 * $latch_code + $bit}]
            }
        }
    }

    if {$eoc eq "" || $code eq "" || $latch_code eq "" || $code != $latch_code} {
        set slack [expr {-$length}]
    } else {
        set slack [expr {$end - $eoc}]
    }

    # Setup of the pins to eoc, from the last pin crossing in the window.
    # A pin that crosses after eoc gives a negative setup.
    set setup ""
    if {$eoc ne ""} {
        set last ""
        foreach pin [dict get $names pins] {
            foreach direction {rise fall} {
                foreach t [crossings $record $pin [expr {$vdd / 2.0}] $direction] {
                    if {$t > $start && $t <= $end && ($last eq "" || $t > $last)} {
                        set last $t
                    }
                }
            }
        }
        if {$last ne ""} {
            set setup [expr {$eoc - $last}]
        }
    }
    return [dict create start $start end $end eoc $eoc slack $slack code $code \
        decisions $decisions bits $bits latch_code $latch_code setup $setup]
}

proc measure::default_names {} {
    set latches {}
    for {set k 1} {$k <= 8} {incr k} {
        lappend latches v(xdut.xloop.ctlp$k) v(xdut.xloop.ctln$k)
    }
    return [dict create eoc v(eoc) \
        pins {v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)} latches $latches]
}

# All windows of a record, one conversion dict each.
proc measure::conversions {record vdd count {names {}}} {
    set result {}
    foreach window [windows $record $vdd $count] {
        lappend result [conversion $record $vdd $window $names]
    }
    return $result
}

# Smallest value of one key over a list of conversions.
proc measure::least {conversions key} {
    if {[llength $conversions] == 0} {
        error "no conversions"
    }
    set result ""
    foreach conversion $conversions {
        set value [dict get $conversion $key]
        if {$result eq "" || $value < $result} {
            set result $value
        }
    }
    return $result
}

# Smallest pin setup to eoc over the conversions whose pins moved; a list
# in which no pin moved fails.
proc measure::least_setup {conversions} {
    set result ""
    foreach conversion $conversions {
        set value [dict get $conversion setup]
        if {$value ne "" && ($result eq "" || $value < $result)} {
            set result $value
        }
    }
    if {$result eq ""} {
        error "no conversion moved a pin before its eoc"
    }
    return $result
}

proc measure::codes {conversions} {
    set result {}
    foreach conversion $conversions {
        lappend result [dict get $conversion code]
    }
    return $result
}

# Linearity

# Least-squares line of code against level. Returns a dict of slope,
# intercept and error, the largest |code - line| in LSB.
proc measure::fit {levels codes} {
    if {[llength $levels] != [llength $codes]} {
        error "[llength $levels] levels but [llength $codes] codes"
    }
    set n [llength $levels]
    if {$n < 3} {
        error "a fit needs at least three points, got $n"
    }
    foreach x $levels y $codes {
        if {![string is double -strict $x]} {
            error "level '$x' is not a number"
        }
        if {![string is integer -strict $y]} {
            error "code '$y' is not a valid code"
        }
    }

    set mean_x [expr {[tcl::mathop::+ {*}$levels] / double($n)}]
    set mean_y [expr {[tcl::mathop::+ {*}$codes] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $levels y $codes {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "all levels are equal"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]

    set worst 0.0
    foreach x $levels y $codes {
        set distance [expr {abs($y - ($intercept + $slope * $x))}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return [dict create slope $slope intercept $intercept error $worst]
}

# Power and current

# Mean power in mW from the vdd and vref sources over [t0, t1]. ngspice
# gives a source's current from its + node through the source, so a source
# that delivers power shows a negative current; we negate it.
proc measure::power_mw {record vdd vref t0 t1 {vdd_current i(vvdd)} {vref_current i(vvref)}} {
    set from_vdd [expr {-$vdd * [mean $record $vdd_current $t0 $t1]}]
    set from_vref [expr {-$vref * [mean $record $vref_current $t0 $t1]}]
    return [expr {1e3 * ($from_vdd + $from_vref)}]
}

# Mean vdd current drawn, in uA, over the spans from eoc to the end of each
# window. Windows without eoc have no such span and are left out, and a list
# with none at all is an error.
proc measure::idle_ua {record conversions {vdd_current i(vvdd)}} {
    set charge 0.0
    set span 0.0
    foreach conversion $conversions {
        set eoc [dict get $conversion eoc]
        set end [dict get $conversion end]
        if {$eoc eq "" || $end <= $eoc} {
            continue
        }
        set duration [expr {$end - $eoc}]
        set charge [expr {$charge - $duration * [mean $record $vdd_current $eoc $end]}]
        set span [expr {$span + $duration}]
    }
    if {$span == 0.0} {
        error "no window has an eoc before its end"
    }
    return [expr {1e6 * $charge / $span}]
}

# Threshold search

# Bisection for the level where a decision turns from 0 to 1 as the level
# rises. decide is a command prefix called with a level, returning 0 or 1.
# Both returned ends must have been decided on their own side, so an
# interval that misses the threshold fails. Returns the middle of the last
# interval.
proc measure::bisect {decide low high resolution} {
    if {!($low < $high) || !($resolution > 0)} {
        error "bisection needs low < high and a positive resolution"
    }
    set seen_low 0
    set seen_high 0
    while {$high - $low > $resolution} {
        set middle [expr {($low + $high) / 2.0}]
        set bit [{*}$decide $middle]
        if {$bit ni {0 1}} {
            error "decision at $middle is '$bit', not 0 or 1"
        }
        if {$bit} {
            set high $middle
            set seen_high 1
        } else {
            set low $middle
            set seen_low 1
        }
    }
    if {!$seen_low && [{*}$decide $low] != 0} {
        error "the decision is already 1 at the low end $low"
    }
    if {!$seen_high && [{*}$decide $high] != 1} {
        error "the decision is still 0 at the high end $high"
    }
    return [expr {($low + $high) / 2.0}]
}

# Width in LSB of the code between two thresholds, lower first. A pair in
# the wrong order fails rather than giving a negative width.
proc measure::code_width {lower upper lsb} {
    foreach value [list $lower $upper $lsb] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "'$value' is not a number"
        }
    }
    if {!($lsb > 0)} {
        error "the LSB must be positive, got $lsb"
    }
    if {$upper < $lower} {
        error "upper threshold $upper lies below lower threshold $lower"
    }
    return [expr {($upper - $lower) / double($lsb)}]
}

# Comparator releases

# Times cmp_en crosses half rising (releases) after the first clk fall,
# and falling (resets) after the first release; count of each is required.
proc measure::releases {record half count {clock v(clk)} {enable v(cmp_en)}} {
    set start [lindex [crossings $record $clock $half fall] 0]
    if {$start eq ""} {
        error "clk never falls"
    }
    set rises {}
    set falls {}
    foreach t [crossings $record $enable $half rise] {
        if {$t > $start} {
            lappend rises $t
        }
    }
    foreach t [crossings $record $enable $half fall] {
        if {[llength $rises] && $t > [lindex $rises 0]} {
            lappend falls $t
        }
    }
    if {[llength $rises] != $count || [llength $falls] != $count} {
        error "expected $count releases and $count resets, found [llength $rises] and [llength $falls]"
    }
    return [list $rises $falls]
}

# Longest release-to-release time (cycle), shortest reset (window) and the
# time from the clk fall to eoc rising, for one conversion of eight
# decisions. A missing release or eoc fails.
proc measure::cycle_summary {record half {eoc v(eoc)}} {
    lassign [releases $record $half 8] rises falls
    set cycle 0.0
    set window ""
    for {set k 0} {$k < 7} {incr k} {
        set cycle [expr {max($cycle, [lindex $rises $k+1] - [lindex $rises $k])}]
        set low [expr {[lindex $rises $k+1] - [lindex $falls $k]}]
        if {$window eq "" || $low < $window} {
            set window $low
        }
    }
    set start [lindex [crossings $record v(clk) $half fall] 0]
    set done ""
    foreach t [crossings $record $eoc $half rise] {
        if {$t > $start} {
            set done [expr {$t - $start}]
            break
        }
    }
    if {$done eq ""} {
        error "eoc never rises after clk falls"
    }
    return [dict create cycle $cycle window $window eoc $done]
}

# Least growth between neighbours of a list ordered by trim step.
proc measure::least_step {values} {
    if {[llength $values] < 2} {
        error "a step needs at least two values"
    }
    set result ""
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        if {$result eq "" || $b - $a < $result} {
            set result [expr {$b - $a}]
        }
    }
    return $result
}

# Sum of ngspice's analysis times in a run log, which must hold count of them.
proc measure::analysis_seconds {path count} {
    if {![file isfile $path]} {
        error "run log $path does not exist"
    }
    set channel [open $path r]
    set log [read $channel]
    close $channel
    set total 0.0
    set found 0
    foreach {match seconds} [regexp -all -inline {Total analysis time \(seconds\) = (\S+)} $log] {
        set total [expr {$total + $seconds}]
        incr found
    }
    if {$found != $count} {
        error "$path holds $found analysis times, not $count"
    }
    return $total
}

# Settling

# Last time in [t0, t1] at which a column lies more than tolerance from its
# value at t1, interpolated between samples; t0 when it never does.
proc measure::settled {record name t0 t1 tolerance} {
    if {$t1 <= $t0} {
        error "settling window ends before it starts"
    }
    set final [value_at $record $name $t1]
    set times [times $record]
    set values [column $record $name]
    set last $t0
    set previous {}
    foreach t $times v $values {
        if {$t > $t1} {
            break
        }
        set outside [expr {abs($v - $final) > $tolerance}]
        if {$previous ne "" && $t >= $t0} {
            lassign $previous pt pv poutside
            if {$poutside && !$outside} {
                # leaves the band between samples
                set edge [expr {$pv > $final ? $final + $tolerance : $final - $tolerance}]
                set last [expr {max($t0, $pt + ($edge - $pv) * ($t - $pt) / ($v - $pv))}]
            } elseif {$outside} {
                set last $t
            }
        }
        set previous [list $t $v $outside]
    }
    return $last
}

# Latch regeneration

# Time at which a rising |p - n| passes level between samples i-1 and i,
# interpolated in ln|p - n|, which is exact on an exponential. A zero
# sample falls back to a straight line.
proc measure::log_crossing {time split i level} {
    set t0 [lindex $time $i-1]
    set t1 [lindex $time $i]
    set v0 [lindex $split $i-1]
    set v1 [lindex $split $i]
    if {$t1 == $t0} {
        return $t1
    }
    if {$v0 > 0} {
        return [expr {$t0 + (log($level) - log($v0)) * ($t1 - $t0) / (log($v1) - log($v0))}]
    }
    return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# Regeneration time constant of a latch with outputs p and n, released at the
# times in rises: for each release, the time |p - n| takes to grow from
# level_low to level_high, divided by ln(level_high / level_low), and the
# median over the releases. A growth ends at the first sample at or above
# level_high before the next release, and starts at the last rise through
# level_low before that, so a kick at the release that passes level_low and
# dies away is skipped. Fewer than three releases fail, and so does a release
# whose differential never reaches level_high or starts above level_low.
proc measure::regeneration_tau {record p n rises level_low level_high} {
    foreach value [list $level_low $level_high {*}$rises] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {!($level_low > 0 && $level_high > $level_low)} {
        error "levels must rise from above zero, got $level_low to $level_high"
    }
    if {[llength $rises] < 3} {
        error "a median needs at least three decisions, got [llength $rises]"
    }
    set time [times $record]
    set split {}
    foreach a [column $record $p] b [column $record $n] {
        lappend split [expr {abs($a - $b)}]
    }
    set count [llength $time]

    set result {}
    set first 1
    foreach rise $rises next [lrange $rises 1 end] {
        if {$next ne "" && $next <= $rise} {
            error "releases must be in time order, $next follows $rise"
        }
        set end [expr {$next eq "" ? [lindex $time end] : $next}]
        while {$first < $count && [lindex $time $first] <= $rise} {
            incr first
        }

        set high ""
        for {set i $first} {$i < $count && [lindex $time $i] <= $end} {incr i} {
            if {[lindex $split $i] >= $level_high} {
                set high $i
                break
            }
        }
        if {$high eq ""} {
            error "|$p - $n| never reaches $level_high after the release at $rise"
        }
        set low ""
        for {set i $high} {$i >= $first} {incr i -1} {
            if {[lindex $split $i-1] < $level_low} {
                set low $i
                break
            }
        }
        if {$low eq ""} {
            error "|$p - $n| is already above $level_low at the release at $rise"
        }

        set t_low [log_crossing $time $split $low $level_low]
        set t_high [log_crossing $time $split $high $level_high]
        lappend result [expr {($t_high - $t_low) / log(double($level_high) / $level_low)}]
    }

    set sorted [lsort -real $result]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}
