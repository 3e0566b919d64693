# umbra_comparator: PMOS row over a short channel over an NMOS row, mirrored about the middle

set cell umbra_comparator
set ports {inp inn cmp_en boost cmpp cmpn vdd vss}

# device sizes from the netlist: width and length in um, fingers of each drawn device
# The shared devices of the middle are drawn as two mirrored halves, each of half
# the width, so that no latch net sees them from one side only.
array set size {
    xm1       {14   0.4  4}
    xm2       {14   0.4  4}
    xm3       {4    0.3  2}
    xm4       {4    0.3  2}
    xmr1      {1    0.13 1}
    xmr2      {1    0.13 1}
    xm6       {3    0.2  2}
    xm7       {3    0.2  2}
    xm8       {2    0.13 1}
    xm9       {2    0.13 1}
    xm10      {2    0.13 1}
    xm11      {2    0.13 1}
    xmi_p     {4    0.13 1}
    xmi_n     {4    0.13 1}
    xmk_p     {2    0.13 1}
    xmk_n     {1    0.13 1}
    xmb_p     {2    0.13 1}
    xmb_n     {1    0.13 1}
    xmtail    {1.5  0.3  1}
    xmboost_e {10   0.13 2}
    xmboost_b {10   0.13 2}
}

# kick capacitor xck, a square cap_cmim
set kick_cap 2.5

# offset of the tail stacks from the axis
set tail_side 2.5

# clearance of the middle devices from the axis, where cmpn and cmpp cross
set crossing 1.5

# The input devices have 3.5 um fingers, so the PMOS row is 4.1 um tall.
set row_p 0.0
set rail_p 4.1
set rail_n_gap 2.6
set track_top -0.7
set track_pitch 0.44

# Tracks over the PMOS row, top to bottom. tail runs on the top one, drawn here.
set over_p {{} {} boost boost_tail {} boostb {}}

# Channel tracks, top to bottom. cmpn and cmpp share the fourth and sixth tracks
# and change places at the axis, so each is drawn as the mirror image of the
# other, with empty tracks between them and around them.
set tracks {
    {kick}
    {cmp_en}
    {}
    {}
    {}
    {}
    {}
    {enb}
}
set local {dp dn xp xn cmpp cmpn inp inn tail}
source layout/rows.tcl

set tail_y [expr {$row_p - 0.2 + $track_pitch * 6}]
set upper_y [expr {$track_top - $track_pitch * 3}]
set lower_y [expr {$track_top - $track_pitch * 5}]

proc span {name} {
    lassign [size_of $name] w l nf
    expr {$nf * ($l + 0.38) + 1.02}
}

# Size of a drawn device: its own, or half of the netlist device it is a half of
proc size_of {name} {
    if {[info exists ::size($name)]} {return $::size($name)}
    lassign $::size([string range $name 0 end-1]) w l nf
    list [expr {$w / 2.0}] $l $nf
}

# One device of the left half at the cursor, and its partner to be mirrored later
proc pair {kind left right} {
    set x $::cursor($kind)
    lassign [size_of [lindex $left 0]] w l nf
    mos [lindex $left 0] $kind $w $l $nf {*}[lrange $left 1 end]
    lappend ::later [list $kind $x $w $l $nf $right]
}

proc place_mirrored {axis} {
    set ::mirror 1
    foreach unit $::later {
        lassign $unit kind x w l nf right
        set ::cursor($kind) [expr {2 * $axis - $x - $nf * ($l + 0.38) - 0.51}]
        mos [lindex $right 0] $kind $w $l $nf {*}[lrange $right 1 end]
    }
    set ::mirror 0
}

# input device, latch input and reset
# The latch input's gate column lies under the input device's last dn stripe.
pair p {xm2 tail inn dn} {xm1 tail inp dp}
lassign $size(xm2) w l nf
lassign $size(xm3) w3 l3 nf3
set cursor(n) [expr {($nf - 1) * ($l + 0.38) - $nf3 * ($l3 + 0.38) - 0.51}]
pair n {xm3 xn dn vss} {xm4 xp dp vss}
pair n {xmr2 dn enb vss} {xmr1 dp enb vss}

# cross-coupled pairs and output resets
group
pair p {xm8 cmpn cmpp vdd} {xm9 cmpp cmpn vdd}
pair p {xm10 cmpn cmp_en vdd} {xm11 cmpp cmp_en vdd}
pair n {xm6 xn cmpp cmpn} {xm7 xp cmpn cmpp}

# enable, boost and kick inverters, boost stack and tail switch, halves of each
group
pair p {xmi_pa enb cmp_en vdd} {xmi_pb enb cmp_en vdd}
pair p {xmb_pa boostb boost vdd} {xmb_pb boostb boost vdd}
pair p {xmboost_ea boost_tail enb vdd} {xmboost_eb boost_tail enb vdd}
pair p {xmboost_ba tail boostb boost_tail} {xmboost_bb tail boostb boost_tail}
pair p {xmtaila tail enb vdd} {xmtailb tail enb vdd}
pair p {xmk_pa kick enb vdd} {xmk_pb kick enb vdd}
set cursor(n) [expr {$cursor(p) - [span xmb_na] - [span xmi_na] - [span xmk_na]}]
pair n {xmb_na boostb boost vss} {xmb_nb boostb boost vss}
pair n {xmi_na enb cmp_en vss} {xmi_nb enb cmp_en vss}
pair n {xmk_na kick enb vss} {xmk_nb kick enb vss}

# right half
set axis [expr {max($cursor(p), $cursor(n)) + $crossing}]
place_mirrored $axis
set cursor(p) [expr {2 * $axis + 1.0}]
set cursor(n) $cursor(p)

# Sort a local net's terminals into PMOS and NMOS stripes and gates.
proc terminals {net} {
    set found [dict create ps {} pg {} ns {} ng {}]
    foreach pin $::pins($net) {
        lassign $pin x y
        if {$y > $::row_n + 1} {
            set key [expr {$y < $::row_p ? "pg" : "ps"}]
        } else {
            set key [expr {$y > $::row_n ? "ng" : "ns"}]
        }
        dict lappend found $key $x
    }
    return $found
}

# Straps between via centres, long enough past the end vias for their endcaps
proc hbar {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.11}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.11}]
}

proc vbar {layer x y1 y2} {
    rect $layer [expr {$x - 0.11}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.11}] [expr {max($y1, $y2) + 0.15}]
}

# dp and dn
# The input device's stripes are joined on Metal2 along its via row, and one
# Metal2 strap drops from there to the latch input's gate and the reset's drain.
foreach net {dn dp} {
    set found [terminals $net]
    set gate [dict get $found ng]
    set reset [dict get $found ns]
    set y [expr {$row_p + 0.2}]
    set gy [expr {$row_n + 0.22}]
    set ry [expr {$row_n - 0.2}]
    set xs [lsort -real [concat [dict get $found ps] $gate]]
    hbar metal2 [lindex $xs 0] [lindex $xs end] $y
    foreach x [dict get $found ps] {cut via1 $x $y}
    vbar metal2 $gate $y $gy
    hbar metal2 $gate $reset $gy
    vbar metal2 $reset $gy $ry
    cut via1 $gate $gy
    cut via1 $reset $ry
}

# xn and xp on Metal2 bars along the NMOS stripes
foreach {net depth} {xn 1.0 xp 1.0} {
    set xs [lsort -real [dict get [terminals $net] ns]]
    set y [expr {$row_n - $depth}]
    hbar metal2 [lindex $xs 0] [lindex $xs end] $y
    foreach x $xs {cut via1 $x $y}
}

# tail on Metal3 along the top of the PMOS row
# The input devices' tail stripes take their vias at the track itself, because
# their dp or dn strap runs along the via row.
set xs {}
foreach pin $pins(tail) {
    lassign $pin x y device
    if {$device in {xm1 xm2}} {set y $tail_y}
    drop_p $x $y tail $tail_y
    lappend xs $x
}
lappend xs [expr {$axis - $tail_side}] [expr {$axis + $tail_side}]
set xs [lsort -real $xs]
rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$tail_y - 0.11}] [expr {[lindex $xs end] + 0.15}] [expr {$tail_y + 0.11}]

# cmpn and cmpp
# Drains come to the upper track and gates to the lower one. At the axis cmpn
# steps down on Metal4 and cmpp up on Metal2.
set step 0.4
foreach net {cmpn cmpp} {
    foreach pin $pins($net) {
        lassign $pin x y
        set ty [expr {$y < $row_p && $y > $row_n ? $lower_y : $upper_y}]
        if {$y > $row_n + 1} {drop_p $x $y $net $ty} else {drop_n $x $y $net $ty}
        set side [expr {$x < $axis ? "left" : "right"}]
        lappend ends($net,$side) $x
        set level($net,$side) $ty
    }
}
foreach net {cmpn cmpp} {
    set xs [lsort -real $ends($net,left)]
    rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$level($net,left) - 0.11}] [expr {$axis - $step + 0.15}] [expr {$level($net,left) + 0.11}]
    set xs [lsort -real $ends($net,right)]
    rect metal3 [expr {$axis + $step - 0.15}] [expr {$level($net,right) - 0.11}] [expr {[lindex $xs end] + 0.15}] [expr {$level($net,right) + 0.11}]
}
set west [expr {$axis - $step}]
set east [expr {$axis + $step}]
vbar metal4 $west $upper_y $lower_y
hbar metal4 $west $east $lower_y
cut via3 $west $upper_y
cut via3 $east $lower_y
hbar metal2 $west $east $lower_y
vbar metal2 $east $lower_y $upper_y
cut via2 $west $lower_y
cut via2 $east $upper_y
set port_at(cmpn) [list [expr {[lindex [lsort -real $ends(cmpn,left)] 0] - 0.1}] $upper_y metal3]
set port_at(cmpp) [list [expr {[lindex [lsort -real $ends(cmpp,right)] end] + 0.1}] $upper_y metal3]

# inputs on their gate pads
foreach net {inp inn} {
    lassign [lindex $pins($net) 0] x y
    set port_at($net) [list $x $y metal1]
}

# kick capacitor on the axis over the middle
# Its Metal5 bottom plate (kick) and TopMetal1 top plate (tail) reach stacks on
# either side, so both nets are as symmetric as the devices. The kick stacks sit
# on the kick inverters' drain straps.
set kick_y [track_y kick]
set cap_y [expr {($tail_y + $kick_y) / 2}]
set cap [magic::gencell_makecell sg13g2::cap_cmim w $kick_cap l $kick_cap]
set stack5 [magic::gencell_makecell sg13g2::via metalbot metal3 metaltop metal5]
set stack6 [magic::gencell_makecell sg13g2::via metalbot metal3 metaltop metal6]
lappend devices $cap $stack5 $stack6
box values 0 0 0 0
getcell $cap child 0 0 parent [um $axis] [um $cap_y]
identify xck
set plate [expr {$kick_cap / 2 + 0.6}]
set xs [lsort -real $taps(kick)]
foreach side {-1 1} x [list [lindex $xs 0] [lindex $xs end]] {
    box values 0 0 0 0
    getcell $stack5 child 0 0 parent [um $x] [um $kick_y]
    rect metal5 [expr {$x + $side * 0.145}] [expr {$kick_y - 0.1}] [expr {$axis + $side * ($plate - 0.1)}] [expr {$kick_y + 0.1}]
    box values 0 0 0 0
    getcell $stack6 child 0 0 parent [um [expr {$axis + $side * $tail_side}]] [um $tail_y]
}
rect metal6 [expr {$axis - $tail_side - 0.82}] $cap_y [expr {$axis + $tail_side + 0.82}] [expr {$tail_y + 0.82}]

draw_tracks

finish_cell
