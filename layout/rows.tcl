# Drawing procedures shared by the core cells: a PMOS row over a Metal3 channel of
# tracks over an NMOS row, with vdd and vss rails on the well and substrate taps.
# A cell script sets cell, ports, over_p, tracks, row_p, rail_p, rail_n_gap,
# track_top and track_pitch, then sources this file from the project's root.
# Terminals on the nets it lists in local are only recorded in pins, for the
# cell script to wire, and port_at can place a port anywhere.

set row_n [expr {$track_top - $track_pitch * ([llength $tracks] - 1) - 0.75}]
set rail_n [expr {$row_n - $rail_n_gap}]
set cursor(p) 0.0
set cursor(n) 0.0
set mirror 0
set devices {}
if {![info exists local]} {set local {}}

set out build/layout/$cell
file mkdir $out
foreach old [glob -nocomplain $out/*.mag build/layout/$cell.gds] {file delete $old}
cd $out
load $cell
box values 0 0 0 0

proc um {v} {format %.3fum $v}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track_y {net} {
    set index 0
    foreach track $::over_p {
        if {$net in $track} {
            return [expr {$::row_p - 0.2 + $::track_pitch * ([llength $::over_p] - 1 - $index)}]
        }
        incr index
    }
    set index 0
    foreach track $::tracks {
        if {$net in $track} {return [expr {$::track_top - $::track_pitch * $index}]}
        incr index
    }
    error "net $net has no track"
}

# PMOS terminals come down to their track on Metal2 and NMOS terminals come up on
# Metal4, so straps from the two rows can share an x without meeting.

# Terminal of a local net: its place and device, kept for the cell script
proc keep {x y net} {
    if {$net ni $::local} {return 0}
    lappend ::pins($net) [list $x $y $::device]
    return 1
}

# PMOS terminal: Metal2 strap down to the track, or Metal1 up to the vdd rail
proc drop_p {x y net {ty ""}} {
    if {$net eq "vdd"} {
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $::rail_p
        return
    }
    if {$ty eq ""} {
        if {[keep $x $y $net]} {return}
        set ty [track_y $net]
    }
    set bottom [expr {min($y, $ty) - 0.15}]
    rect metal2 [expr {$x - 0.11}] $bottom [expr {$x + 0.11}] [expr {max($y, $ty, $bottom + 0.51) + 0.15}]
    cut via1 $x $y
    cut via2 $x $ty
    lappend ::taps($net) $x
}

# NMOS terminal: stacked vias and a Metal4 strap up to the track, or Metal1 down to vss
proc drop_n {x y net {ty ""}} {
    if {$net eq "vss"} {
        rect metal1 [expr {$x - 0.13}] $::rail_n [expr {$x + 0.13}] $y
        return
    }
    if {$ty eq ""} {
        if {[keep $x $y $net]} {return}
        set ty [track_y $net]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect metal4 [expr {$x - 0.11}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.11}] [expr {max($y, $ty) + 0.15}]
    cut via1 $x $y
    cut via2 $x $y
    cut via3 $x $y
    cut via3 $x $ty
    lappend ::taps($net) $x
}

# One transistor of total width w in nf fingers, with its gate contacts facing the
# channel and joined on Metal1 to a gate column beside it: right of the stripes,
# or left of them in the mirrored half. Even stripes are the drain, counted from
# the gate column's far side, so a mirrored device is the mirror image of the
# plain one. A device whose terminals are all on one rail is a dummy.
proc mos {name kind w l nf drain gate source} {
    set fw [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.38}]
    set start $::cursor($kind)
    if {$::mirror} {
        set xg $start
        set x0 [expr {$start + 0.51}]
    } else {
        set x0 $start
        set xg [expr {$start + $nf * $pitch + 0.51}]
    }
    if {$kind eq "p"} {
        set dev [magic::gencell_makecell sg13g2::sg13_lv_pmos w $fw l $l nf $nf \
            topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0]
        set oy [expr {$::row_p + $fw / 2 - 0.095}]
        set gy [expr {$::row_p - 0.22}]
        set pad [expr {$::row_p + 0.05}]
    } else {
        set dev [magic::gencell_makecell sg13g2::sg13_lv_nmos w $fw l $l nf $nf \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0]
        set oy [expr {$::row_n - $fw / 2 + 0.095}]
        set gy [expr {$::row_n + 0.22}]
        set pad [expr {$::row_n - 0.05}]
    }
    lappend ::devices $dev
    set ::device $name
    box values 0 0 0 0
    getcell $dev child 0 0 parent [um [expr {$x0 + $nf * $pitch / 2}]] [um $oy]
    identify $name

    set reach [expr {max($fw - 0.07, 0.40)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set index [expr {$::mirror ? $nf - $k : $k}]
        set net [expr {$index % 2 ? $source : $drain}]
        if {$kind eq "p"} {
            rect metal1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] [expr {$::row_p + $reach}]
            drop_p $x [expr {$::row_p + 0.2}] $net
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$::row_n - $reach}] [expr {$x + 0.13}] $pad
            drop_n $x [expr {$::row_n - 0.2}] $net
        }
    }
    set ::cursor($kind) [expr {$start + $nf * $pitch + 1.02}]

    set first [expr {$x0 + $pitch / 2}]
    set last [expr {$x0 + ($nf - 0.5) * $pitch}]
    if {$gate eq $drain && $gate eq $source} {
        set xb [expr {$::mirror ? $x0 + $nf * $pitch : $x0}]
        rect metal1 [expr {min($xb, $first) - 0.13}] [expr {$gy - 0.08}] [expr {max($xb, $last) + 0.13}] [expr {$gy + 0.08}]
        rect metal1 [expr {$xb - 0.13}] $gy [expr {$xb + 0.13}] $pad
        return
    }
    rect metal1 [expr {min($xg - 0.02, $first) - 0.13}] [expr {$gy - 0.08}] [expr {max($xg + 0.02, $last) + 0.13}] [expr {$gy + 0.08}]
    rect metal1 [expr {$xg - 0.15}] [expr {$gy - 0.105}] [expr {$xg + 0.15}] [expr {$gy + 0.105}]
    if {$kind eq "p"} {
        drop_p $xg $gy $gate
    } else {
        drop_n $xg $gy $gate
    }
}

# The right half is placed as the mirror image of the left about the axis,
# device by device in reverse order.
proc axis {} {
    set c [expr {max($::cursor(p), $::cursor(n))}]
    foreach kind {p n} {
        set ::cursor($kind) [expr {2 * $c - $::cursor($kind)}]
    }
    set ::mirror 1
}

# Groups start level in both rows, so each group's PMOS sit over its NMOS.
proc group {} {
    set x [expr {max($::cursor(p), $::cursor(n))}]
    set ::cursor(p) $x
    set ::cursor(n) $x
}

# Metal3 for each net on its track, from its first tap to its last. Nets that
# share a track must not meet, so an overlap stops the script.
proc draw_tracks {} {
    global over_p tracks taps left
    foreach track [concat $over_p $tracks] {
        set end -100.0
        foreach net $track {
            if {![info exists taps($net)]} {error "track $net is never used"}
            set xs [lsort -real $taps($net)]
            set x1 [expr {[lindex $xs 0] - 0.15}]
            set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.7)}]
            if {$x1 < $end + 0.25} {error "$net runs into its neighbour on the track"}
            set end $x2
            set ty [track_y $net]
            rect metal3 $x1 [expr {$ty - 0.11}] $x2 [expr {$ty + 0.11}]
            set left($net) [expr {$x1 + 0.025}]
        }
    }
}

# Wells, taps, rails and port labels, then the cell's .mag and GDS.
proc finish_cell {} {
    global cell ports devices row_p rail_p rail_n cursor left port_at
    # NWell with its tap and vdd rail
    set right [expr {max($cursor(p), $cursor(n))}]
    rect nwell -1.0 [expr {$row_p - 0.4}] $right [expr {$rail_p + 0.6}]
    rect nsd -0.6 [expr {$rail_p - 0.15}] [expr {$right - 0.4}] [expr {$rail_p + 0.15}]
    rect nsc -0.53 [expr {$rail_p - 0.08}] [expr {$right - 0.47}] [expr {$rail_p + 0.08}]
    rect metal1 -0.6 [expr {$rail_p - 0.15}] [expr {$right - 0.4}] [expr {$rail_p + 0.15}]

    # substrate tap and vss rail
    box values [um -0.53] [um [expr {$rail_n - 0.08}]] [um [expr {$right - 0.47}]] [um [expr {$rail_n + 0.08}]]
    sg13g2::subconn_draw
    rect metal1 -0.6 [expr {$rail_n - 0.15}] [expr {$right - 0.4}] [expr {$rail_n + 0.15}]

    # ports
    set left(vdd) -0.57
    set left(vss) -0.57
    set index 1
    foreach net $ports {
        if {[info exists port_at($net)]} {
            lassign $port_at($net) x y layer
        } else {
            set x $left($net)
            switch $net {
                vdd {set y $rail_p; set layer metal1}
                vss {set y $rail_n; set layer metal1}
                default {set y [track_y $net]; set layer metal3}
            }
        }
        box values [um $x] [um $y] [um $x] [um $y]
        label $net c $layer
        port make $index
        incr index
    }

    writeall force $cell {*}[lsort -unique $devices]
    gds write $cell.gds
    file rename -force $cell.gds ../$cell.gds
    quit -noprompt
}
