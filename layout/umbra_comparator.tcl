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
set rail_n_gap 2.6
set track_top -0.7
set track_pitch 0.44
source layout/rows.tcl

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
draw_tracks

finish_cell
