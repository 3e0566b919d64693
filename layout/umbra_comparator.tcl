# umbra_comparator: PMOS row, Metal3 channel and NMOS row, mirrored about the middle

set cell umbra_comparator
set ports {inp inn cmp_en cmpp cmpn vdd vss}

# The preamp outputs dp and dn stay out of the channel, on two levels of their own
# over the PMOS row (see below).
set over_p {}

# Channel tracks, top to bottom. The latch nets nest about ltail between inp and
# inn, so each one has its partner's neighbours, and each pair's tracks are drawn
# over the same span. Empty tracks keep cmpn off xp and cmpp off xn, which swing
# against each other as the latch resolves, and keep enb and cmp_en off release
# and off each other.
set pairs {{inp inn} {xn xp} {cmpn cmpp}}
set tracks {
    {tail}
    {cmp_en}
    {}
    {release}
    {}
    {enb}
    {}
    {inp}
    {cmpn}
    {}
    {xp}
    {ltail kick}
    {xn}
    {}
    {cmpp}
    {inn}
}

# rows
set row_p 0.0
set rail_p 3.1
set rail_n_gap 2.6
set track_top -0.7
set track_pitch 0.44
source layout/rows.tcl

# dp and dn levels
# Left of the axis dp runs on the upper level and dn on the lower one; right of it
# they swap, crossing over at the axis. Every strap of either net runs up to the
# upper level, so the wiring of dp is the mirror image of the wiring of dn.
set upper [expr {$row_p + 1.56}]
set lower [expr {$row_p + 0.68}]
set strap_top [expr {$upper + 0.15}]
rename drop_p drop_p_track
rename drop_n drop_n_track

proc preamp_level {net} {
    if {($net eq "dp") != $::mirror} {return $::upper}
    return $::lower
}

proc drop_p {x y net} {
    if {$net ni {dp dn}} {return [drop_p_track $x $y $net]}
    rect metal2 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] $::strap_top
    cut via1 $x $y
    cut via2 $x [preamp_level $net]
    lappend ::preamp($net,$::mirror) $x
}

# A reset drain beside its latch input's gate column joins it on Metal2 when
# joined holds that column's x.
proc drop_n {x y net} {
    if {$net ni {dp dn}} {return [drop_n_track $x $y $net]}
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    cut via1 $x $y
    if {[info exists ::joined]} {
        set bottom [expr {$::row_n - 0.27}]
        rect metal2 [expr {min($x, $::joined) - 0.13}] $bottom [expr {max($x, $::joined) + 0.13}] [expr {$bottom + 0.22}]
        return
    }
    rect metal3 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect metal4 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] $::strap_top
    cut via2 $x $y
    cut via3 $x $y
    cut via3 $x [preamp_level $net]
    lappend ::preamp($net,$::mirror) $x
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

# cross-coupled NMOS and the latch inputs, A B each, then the input reset
mos xm6a    n 1    0.13 1  cmpn    cmpp    xn
mos xm7a    n 1    0.13 1  cmpp    cmpn    xp
mos xm3a    n 3    0.3  2  xn      dn      ltail
mos xm4a    n 3    0.3  2  xp      dp      ltail
set joined [expr {$cursor(n) - 0.51}]
mos xmr1    n 0.5  0.13 1  dp      enb     vss
unset joined

# right half, the mirror image with each pair's devices swapped, so cmpn, xn, dp
# and inp are drawn as the mirror images of cmpp, xp, dn and inn
# Every device leaves half a gap free on its right, so the mirror line lies a
# quarter gap short of the point where the right half starts.
set axis_x [expr {max($cursor(p), $cursor(n)) - 0.255}]
axis
set joined [expr {$cursor(n) + 1.53}]
mos xmr2    n 0.5  0.13 1  dn      enb     vss
unset joined
mos xm3b    n 3    0.3  2  xn      dn      ltail
mos xm4b    n 3    0.3  2  xp      dp      ltail
mos xm6b    n 1    0.13 1  cmpn    cmpp    xn
mos xm7b    n 1    0.13 1  cmpp    cmpn    xp

mos xm1b    p 5    0.3  2  dp      inp     tail
mos xm2b    p 5    0.3  2  dn      inn     tail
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
rect metal6 [expr {$xtail - 0.82}] [expr {min([track_y tail] - 0.82, $ycap)}] $xcap [expr {[track_y tail] + 0.82}]
lappend taps(kick) $xkick
lappend taps(tail) $xtail
set cursor(p) [expr {$xcap + 3.6}]
set cursor(n) $cursor(p)

# dp and dn levels and their crossover at the axis: dp drops to the lower level
# on Metal4, and dn climbs to the upper one on Metal2 beneath it
set xa [expr {$axis_x - 0.55}]
set xb [expr {$axis_x + 0.55}]
foreach {net side level x1 x2} [list \
        dp 0 $upper [expr {[lindex [lsort -real $preamp(dp,0)] 0] - 0.15}] [expr {$xa + 0.15}] \
        dn 0 $lower [expr {[lindex [lsort -real $preamp(dn,0)] 0] - 0.15}] [expr {$axis_x + 0.15}] \
        dp 1 $lower [expr {$xb - 0.15}] [expr {[lindex [lsort -real $preamp(dp,1)] end] + 0.15}] \
        dn 1 $upper [expr {$axis_x - 0.15}] [expr {[lindex [lsort -real $preamp(dn,1)] end] + 0.15}]] {
    rect metal3 $x1 [expr {$level - 0.11}] $x2 [expr {$level + 0.11}]
}
rect metal4 [expr {$xa - 0.11}] [expr {$lower - 0.11}] [expr {$xa + 0.11}] $strap_top
rect metal4 [expr {$xa - 0.11}] [expr {$lower - 0.11}] [expr {$xb + 0.15}] [expr {$lower + 0.11}]
cut via3 $xa $upper
cut via3 $xb $lower
rect metal2 [expr {$axis_x - 0.11}] [expr {$lower - 0.15}] [expr {$axis_x + 0.11}] $strap_top
cut via2 $axis_x $lower
cut via2 $axis_x $upper

# tracks
foreach pair $pairs {
    set xs [lsort -real [concat $taps([lindex $pair 0]) $taps([lindex $pair 1])]]
    foreach net $pair {
        lappend taps($net) [lindex $xs 0] [lindex $xs end]
    }
}
draw_tracks

finish_cell
