# sampler_fit.tcl: figures of the sampler testbench from the waveforms it wrote

proc fail {message} {
    puts stderr "sampler_fit: $message"
    exit 1
}

# wrdata file with one time column and a header of vector names
proc read_wave {path expected} {
    if {![file readable $path]} { fail "missing $path" }
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] != [llength $expected] + 1} { fail "$path has columns $names" }
    foreach name [lrange $names 1 end] want $expected {
        if {![string equal -nocase $name $want]} { fail "$path has $name where $want belongs" }
    }
    set rows {}
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != [llength $names]} { fail "$path: short row '$line'" }
        foreach field $fields {
            if {![string is double -strict $field]} { fail "$path: not a number '$field'" }
        }
        lappend rows $fields
    }
    close $channel
    if {[llength $rows] < 1000} { fail "$path holds only [llength $rows] rows" }
    return $rows
}

# times where column crosses level in the given direction (1 rising, -1 falling)
proc crossings {rows column level direction} {
    set found {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set a [expr {[lindex $previous $column] - $level}]
        set b [expr {[lindex $row $column] - $level}]
        if {($direction > 0 && $a < 0 && $b >= 0) || ($direction < 0 && $a > 0 && $b <= 0)} {
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            lappend found [expr {$t0 + ($t1 - $t0) * $a / ($a - $b)}]
        }
        set previous $row
    }
    return $found
}

# linear interpolation of column minus other column at time t
proc value_at {rows column other t} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$t < [lindex $rows $low 0] || $t > [lindex $rows $high 0]} { fail "time $t is outside the run" }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $t} { set low $middle } else { set high $middle }
    }
    set r0 [lindex $rows $low]
    set r1 [lindex $rows $high]
    set v0 [expr {[lindex $r0 $column] - [lindex $r0 $other]}]
    set v1 [expr {[lindex $r1 $column] - [lindex $r1 $other]}]
    set t0 [lindex $r0 0]
    set t1 [lindex $r1 0]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# residuals of the least-squares fit a cos(wt) + b sin(wt) + c
proc sine_residuals {times values omega} {
    set matrix {{0 0 0} {0 0 0} {0 0 0}}
    set vector {0 0 0}
    foreach t $times y $values {
        set basis [list [expr {cos($omega * $t)}] [expr {sin($omega * $t)}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $basis $i] * $y}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < 3} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} { set pivot $i }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12} { fail "sine fit is singular" }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $k]
        lset vector $k [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $k]}]
        }
    }
    set solution {0 0 0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }

    lassign $solution a b c
    set residuals {}
    foreach t $times y $values {
        lappend residuals [expr {$y - $a * cos($omega * $t) - $b * sin($omega * $t) - $c}]
    }
    return [list $residuals [expr {hypot($a, $b)}]]
}

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set vref [expr {[info exists env(SIGNOFF_VREF)] ? $env(SIGNOFF_VREF) : 0.9}]
set lsb [expr {2.0 * $vref / 256}]

# columns: 0 time, then these vectors
set vectors {v(clk) v(clkb) v(vdd) v(inp) v(topp) v(xsp.gate) v(xsp.ctop) v(xsp.cbot) v(xsp.pgate) v(xsp.mid) v(xsp.hold)
             v(inn) v(topn) v(xsn.gate) v(xsn.ctop) v(xsn.cbot) v(xsn.pgate) v(xsn.mid) v(xsn.hold)}
set index {}
set column 1
foreach name {clk clkb vdd inp topp gatep ctopp cbotp pgatep midp holdp
              inn topn gaten ctopn cbotn pgaten midn holdn} {
    dict set index $name $column
    incr column
}
proc col {name} { return [dict get $::index $name] }

set sine [read_wave [file join $directory sampler_sine.txt] $vectors]
set steps [read_wave [file join $directory sampler_dc.txt] $vectors]
set feed [read_wave [file join $directory sampler_feed.txt] $vectors]
set supply [lindex $sine end [col vdd]]
set half [expr {$supply / 2}]
set settle_delay 1e-9

# The first falling edge ends the dummy cycle and is never measured.
proc edges {rows direction count} {
    set found [crossings $rows [col clk] $::half $direction]
    if {[llength $found] < $count} { fail "only [llength $found] clock edges where $count are needed" }
    return $found
}

# track error: 16 held samples against a sine at 7/16 of the sample rate
set falls [lrange [edges $sine -1 17] 1 16]
set period [expr {([lindex $falls end] - [lindex $falls 0]) / 15.0}]
set omega [expr {2 * acos(-1) * 7.0 / 16.0 / $period}]
set held {}
foreach t $falls {
    lappend held [value_at $sine [col topp] [col topn] [expr {$t + $settle_delay}]]
}
lassign [sine_residuals $falls $held $omega] residuals amplitude
if {$amplitude < 0.5 || $amplitude > 1.0} { fail "held sine amplitude $amplitude V is not the input's" }
set worst 0
foreach r $residuals { set worst [expr {max($worst, abs($r))}] }
puts "track_error_lsb = [format %.4f [expr {$worst / $lsb}]]"
puts "held_amplitude_v = [format %.5f $amplitude]"

# step settling: samples 3 and 5 follow a full-scale step, 4 and 6 repeat them
set falls [lrange [edges $steps -1 7] 1 6]
set held {}
foreach t $falls {
    lappend held [value_at $steps [col topp] [col topn] [expr {$t + $settle_delay}]]
}
lassign $held h1 h2 h3 h4 h5 h6
if {!($h1 < -0.8 && $h2 < -0.8 && $h3 > 0.8 && $h4 > 0.8 && $h5 < -0.8 && $h6 < -0.8)} {
    fail "DC samples $held are not -0.9, +0.9, -0.9 V"
}
set settle [expr {max(abs($h3 - $h4), abs($h5 - $h6))}]
puts "settle_error_lsb = [format %.4f [expr {$settle / $lsb}]]"

# off delay: clk at half supply to the gate within 0.25 V of the held top plate
set off_level 0.25
set off_delay 0
foreach t $falls {
    foreach side {p n} {
        set found 0
        set start [lsearch -bisect -real -index 0 $steps $t]
        foreach row [lrange $steps $start end] {
            if {[lindex $row [col gate$side]] - [lindex $row [col top$side]] < $off_level} {
                set off_delay [expr {max($off_delay, [lindex $row 0] - $t)}]
                set found 1
                break
            }
        }
        if {!$found} { fail "gate $side never turned off after $t" }
    }
}
puts "off_delay_ps = [format %.1f [expr {$off_delay * 1e12}]]"

# feedthrough: drift of the held value over each hold with a full-scale 12.5 MHz input
set falls [lrange [edges $feed -1 4] 1 3]
set rises [edges $feed 1 4]
set drift 0
foreach t $falls {
    set reference [value_at $feed [col topp] [col topn] [expr {$t + $settle_delay}]]
    set end [lindex $rises [lsearch -bisect -real $rises $t]+1]
    if {$end eq ""} { fail "no rising edge after the hold at $t" }
    foreach row $feed {
        set time [lindex $row 0]
        if {$time < $t + $settle_delay || $time > $end} continue
        set value [expr {[lindex $row [col topp]] - [lindex $row [col topn]]}]
        set drift [expr {max($drift, abs($value - $reference))}]
    }
}
puts "feedthrough_lsb = [format %.4f [expr {$drift / $lsb}]]"

# terminal voltages of every device in the cell over all three runs
set devices {
    xmsw    top   gate  in
    xmdum   top   gnd   inx
    xmchg   ctop  gate  vdd
    xmbot   cbot  hold  gnd
    xmholdp hold  clk   vdd
    xmholdn hold  clk   gnd
    xmkeep  hold  mid   gnd
    xmtop   gate  pgate ctop
    xmin    cbot  gate  in
    xmkick  pgate clk   cbot
    xmfollow pgate gate cbot
    xmoff   pgate mid   vdd
    xmprot  gate  vdd   mid
    xmdis   mid   clkb  gnd
    xmmid   mid   clkb  vdd
}
# The list must match the cell's transistors, terminal by terminal.
set path [file join [file dirname [info script]] .. cells umbra_sampler.sp]
if {![file readable $path]} { fail "missing $path" }
set channel [open $path r]
set drawn {}
foreach line [split [read $channel] "\n"] {
    if {[regexp {^(xm\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_[np]mos} $line -> name drain gate source]} {
        dict set drawn $name [list $drain $gate $source]
    }
}
close $channel
set listed {}
foreach {name drain gate source} $devices {
    set terminals {}
    foreach terminal [list $drain $gate $source] {
        switch $terminal {
            in { lappend terminals vin }
            inx { lappend terminals vinx }
            gnd { lappend terminals vss }
            default { lappend terminals $terminal }
        }
    }
    dict set listed $name $terminals
}
if {[lsort [dict keys $drawn]] ne [lsort [dict keys $listed]]} {
    fail "devices [lsort [dict keys $listed]] do not match the cell's [lsort [dict keys $drawn]]"
}
dict for {name terminals} $drawn {
    if {[dict get $listed $name] ne $terminals} { fail "$name is listed on [dict get $listed $name], not $terminals" }
}

proc node {side name} {
    set other [expr {$side eq "p" ? "n" : "p"}]
    switch $name {
        gnd { return -1 }
        clk - clkb - vdd { return [col $name] }
        in { return [col in$side] }
        inx { return [col in$other] }
        default { return [col $name$side] }
    }
}
foreach kind {vgs vgd vds} { set stress($kind) 0; set where($kind) "" }
foreach rows [list $sine $steps $feed] {
    foreach side {p n} {
        foreach {name drain gate source} $devices {
            set d [node $side $drain]
            set g [node $side $gate]
            set s [node $side $source]
            foreach row $rows {
                set vd [expr {$d < 0 ? 0.0 : [lindex $row $d]}]
                set vg [expr {$g < 0 ? 0.0 : [lindex $row $g]}]
                set vs [expr {$s < 0 ? 0.0 : [lindex $row $s]}]
                foreach kind {vgs vgd vds} value [list [expr {abs($vg - $vs)}] [expr {abs($vg - $vd)}] [expr {abs($vd - $vs)}]] {
                    if {$value > $stress($kind)} {
                        set stress($kind) $value
                        set where($kind) "xs$side.$name"
                    }
                }
            }
        }
    }
}
foreach kind {vgs vgd vds} {
    puts "max_${kind}_v = [format %.4f $stress($kind)]"
    puts "# largest |$kind| at $where($kind)"
}

# ngspice's analysis time, summed over the runs between resets
set channel [open [file join $directory run.log] r]
set cpu 0
set runs 0
foreach {match seconds} [regexp -all -inline {Total analysis time \(seconds\) = (\S+)} [read $channel]] {
    if {![string is double -strict $seconds]} { fail "garbled analysis time '$seconds'" }
    set cpu [expr {$cpu + $seconds}]
    incr runs
}
close $channel
if {$runs != 4} { fail "run.log holds $runs analysis times, not 4" }
puts "cpu_s = [format %.1f $cpu]"
