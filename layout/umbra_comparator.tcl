# umbra_comparator: PMOS row, Metal3 channel and NMOS row, mirrored about the middle

set cell umbra_comparator
set ports {inp inn cmp_en cmpp cmpn vdd vss}

# no tracks over the PMOS row
set over_p {}

# Channel tracks, top to bottom. The differential nets nest about the middle
# (inp dp cmpn xp, then xn cmpp dn inn), so each one has its partner's
# neighbours, and each pair's tracks are drawn over the same span. Of the
# nestings tried, this one left the least offset in the extracted netlist.
set pairs {{inp inn} {dp dn} {xn xp} {cmpn cmpp}}
set tracks {
    {cmp_en}
    {enb}
    {release}
    {kick}
    {tail}
    {inp}
    {dp}
    {cmpn}
    {xp}
    {xn}
    {cmpp}
    {dn}
    {inn}
    {ltail}
}

# rows
set row_p 0.0
set rail_p 3.1
set track_top -0.7
set track_pitch 0.44
set row_n [expr {$track_top - $track_pitch * ([llength $tracks] - 1) - 0.75}]
set rail_n [expr {$row_n - 2.6}]
set cursor(p) 0.0
set cursor(n) 0.0
set mirror 0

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

# PMOS terminal: Metal2 strap down to the track, or Metal1 up to the vdd rail
proc drop_p {x y net} {
    if {$net eq "vdd"} {
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $::rail_p
        return
    }
    set ty [track_y $net]
    set bottom [expr {min($y, $ty) - 0.15}]
    rect metal2 [expr {$x - 0.11}] $bottom [expr {$x + 0.11}] [expr {max($y, $ty, $bottom + 0.51) + 0.15}]
    cut via1 $x $y
    cut via2 $x $ty
    lappend ::taps($net) $x
}

# NMOS terminal: stacked vias and a Metal4 strap up to the track, or Metal1 down to vss
proc drop_n {x y net} {
    if {$net eq "vss"} {
        rect metal1 [expr {$x - 0.13}] $::rail_n [expr {$x + 0.13}] $y
        return
    }
    set ty [track_y $net]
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

# left half, from the edge to the axis
# enable inverter, latch tail and latch resets
group
mos xmi_pa  p 1    0.13 1  enb     cmp_en  vdd
mos xm10    p 2    0.13 1  cmpn    cmp_en  vdd
mos xm12    p 1.5  0.13 1  xn      release vdd
mos xmi_na  n 1    0.13 1  enb     cmp_en  vss
mos xm5a    n 2    0.13 1  ltail   cmp_en  vss

# cross-coupled PMOS A B, then a dummy and the input pair's A B
mos xm8a    p 1    0.13 1  cmpn    cmpp    vdd
mos xm9a    p 1    0.13 1  cmpp    cmpn    vdd
mos xdum1   p 2.5  0.3  1  vdd     vdd     vdd
mos xm1a    p 5    0.3  2  dp      inp     tail
mos xm2a    p 5    0.3  2  dn      inn     tail

# cross-coupled NMOS, the input resets and the latch inputs, A B each
mos xm6a    n 1    0.13 1  cmpn    cmpp    xn
mos xm7a    n 1    0.13 1  cmpp    cmpn    xp
mos xmr1    n 0.5  0.13 1  dp      enb     vss
mos xm3a    n 3    0.3  2  xn      dn      ltail
mos xm4a    n 3    0.3  2  xp      dp      ltail

# right half, the mirror image with each pair's devices swapped, so cmpn, xn and
# dp are drawn as the mirror images of cmpp, xp and dn; the input pair keeps A B
axis
mos xm3b    n 3    0.3  2  xn      dn      ltail
mos xm4b    n 3    0.3  2  xp      dp      ltail
mos xmr2    n 0.5  0.13 1  dn      enb     vss
mos xm6b    n 1    0.13 1  cmpn    cmpp    xn
mos xm7b    n 1    0.13 1  cmpp    cmpn    xp

mos xm2b    p 5    0.3  2  dn      inn     tail
mos xm1b    p 5    0.3  2  dp      inp     tail
mos xdum2   p 2.5  0.3  1  vdd     vdd     vdd
mos xm8b    p 1    0.13 1  cmpn    cmpp    vdd
mos xm9b    p 1    0.13 1  cmpp    cmpn    vdd

mos xm5b    n 2    0.13 1  ltail   cmp_en  vss
mos xmi_nb  n 1    0.13 1  enb     cmp_en  vss
mos xm13    p 1.5  0.13 1  xp      release vdd
mos xm11    p 2    0.13 1  cmpp    cmp_en  vdd
mos xmi_pb  p 1    0.13 1  enb     cmp_en  vdd
set mirror 0

# tail switch and pull-up, kick and release inverters, beside the capacitor
group
mos xmtail  p 1    0.13 1  tail    enb     vdd
mos xmpu    p 0.6  0.5  1  tail    cmp_en  vdd
mos xmk_p   p 4    0.13 2  kick    enb     vdd
mos xmk_n   n 2    0.13 1  kick    enb     vss
mos xmrel_p p 0.5  0.2  1  release enb     vdd
mos xmrel_n n 0.5  0.13 1  release enb     vss

# kick capacitor, 5 um square
# Its top plate (tail) comes up a stack to TopMetal1 and its Metal5 bottom plate
# (kick) reaches down a stack from a tab, both left of the plate.
group
set xtail [expr {$cursor(p) + 1.0}]
set xkick [expr {$xtail + 2.0}]
set xcap [expr {$xkick + 4.6}]
set ycap [expr {($row_p + $row_n) / 2}]
set cap [magic::gencell_makecell sg13g2::cap_cmim w 5 l 5]
lappend devices $cap
box values 0 0 0 0
getcell $cap child 0 0 parent [um $xcap] [um $ycap]
identify xck
set stack5 [magic::gencell_makecell sg13g2::via metalbot metal3 metaltop metal5]
set stack6 [magic::gencell_makecell sg13g2::via metalbot metal3 metaltop metal6]
lappend devices $stack5 $stack6
box values 0 0 0 0
getcell $stack5 child 0 0 parent [um $xkick] [um [track_y kick]]
box values 0 0 0 0
getcell $stack6 child 0 0 parent [um $xtail] [um [track_y tail]]
rect metal5 [expr {$xkick - 0.15}] [expr {[track_y kick] - 0.15}] [expr {$xcap - 3.0}] [expr {[track_y kick] + 0.15}]
rect metal6 [expr {$xtail - 0.82}] [expr {[track_y tail] - 0.82}] $xcap [expr {[track_y tail] + 0.82}]
lappend taps(kick) $xkick
lappend taps(tail) $xtail
set cursor(p) [expr {$xcap + 3.6}]
set cursor(n) $cursor(p)

# tracks
foreach pair $pairs {
    set xs [lsort -real [concat $taps([lindex $pair 0]) $taps([lindex $pair 1])]]
    foreach net $pair {
        lappend taps($net) [lindex $xs 0] [lindex $xs end]
    }
}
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
    switch $net {
        vdd {set y $rail_p; set layer metal1}
        vss {set y $rail_n; set layer metal1}
        default {set y [track_y $net]; set layer metal3}
    }
    box values [um $left($net)] [um $y] [um $left($net)] [um $y]
    label $net c $layer
    port make $index
    incr index
}

writeall force $cell {*}[lsort -unique $devices]
gds write $cell.gds
file rename -force $cell.gds ../$cell.gds
quit -noprompt
