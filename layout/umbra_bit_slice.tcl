# umbra_bit_slice: a PMOS row over a channel of Metal3 tracks over an NMOS row

set cell umbra_bit_slice
set ports {pin pinb pout poutb valid validb startb cmppb cmpnb nodea ctlp ctln bitp bitn
    botp botn eoc_clk eoc_clkb dout vref vdd vss}

# channel tracks, top to bottom, each shared by nets that lie side by side, left to right
set tracks {
    {sh_a sh_c poutb vref of_a os_a}
    {shm en_a ctlp bp2 bn2 eoc_clk}
    {pin cmpnb cmppb sp bitn botn om os}
    {valid en ctln done_s bp1 bn1 eoc_clkb dout}
    {pout gp bitp omb osb}
    {sh_b validb enb botp}
    {startb sh_d en_b en_c gn sn nodea of_b os_b}
    {pinb}
}

# rows
set row_p 0.0
set rail_p 2.6
set track_top -0.7
set track_pitch 0.44
set row_n [expr {$track_top - $track_pitch * ([llength $tracks] - 1) - 0.75}]
set rail_n [expr {$row_n - 2.6}]
set cursor(p) 0.0
set cursor(n) 0.0

set out build/layout/$cell
file mkdir $out
foreach old [glob -nocomplain $out/*.mag build/layout/$cell.gds] {file delete $old}
cd $out
load $cell
box values 0 0 0 0

proc um {v} {format %.3fum $v}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track_y {net} {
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
    rect metal2 [expr {$x - 0.11}] [expr {$ty - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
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
    rect metal4 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$ty + 0.15}]
    cut via1 $x $y
    cut via2 $x $y
    cut via3 $x $y
    cut via3 $x $ty
    lappend ::taps($net) $x
}

# One transistor of total width w in nf fingers. Even stripes are the drain,
# odd ones the source; the gate contacts face the channel and are joined on
# Metal1 out to a column right of the device.
proc mos {name kind w l nf drain gate source} {
    set fw [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.38}]
    set x0 $::cursor($kind)
    if {$kind eq "p"} {
        set dev [magic::gencell_makecell sg13g2::sg13_lv_pmos w $fw l $l nf $nf \
            topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0]
        set oy [expr {$::row_p + $fw / 2 - 0.095}]
        set gy [expr {$::row_p - 0.22}]
    } else {
        set dev [magic::gencell_makecell sg13g2::sg13_lv_nmos w $fw l $l nf $nf \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0]
        set oy [expr {$::row_n - $fw / 2 + 0.095}]
        set gy [expr {$::row_n + 0.22}]
    }
    lappend ::devices $dev
    box values 0 0 0 0
    getcell $dev child 0 0 parent [um [expr {$x0 + $nf * $pitch / 2}]] [um $oy]
    identify $name

    set reach [expr {max($fw - 0.07, 0.40)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set net [expr {$k % 2 ? $source : $drain}]
        if {$kind eq "p"} {
            rect metal1 [expr {$x - 0.13}] [expr {$::row_p + 0.05}] [expr {$x + 0.13}] [expr {$::row_p + $reach}]
            drop_p $x [expr {$::row_p + 0.2}] $net
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$::row_n - $reach}] [expr {$x + 0.13}] [expr {$::row_n - 0.05}]
            drop_n $x [expr {$::row_n - 0.2}] $net
        }
    }

    set xg [expr {$x0 + $nf * $pitch + 0.51}]
    rect metal1 [expr {$x0 + $pitch / 2 - 0.13}] [expr {$gy - 0.08}] [expr {$xg + 0.15}] [expr {$gy + 0.08}]
    rect metal1 [expr {$xg - 0.15}] [expr {$gy - 0.105}] [expr {$xg + 0.15}] [expr {$gy + 0.105}]
    if {$kind eq "p"} {
        drop_p $xg $gy $gate
    } else {
        drop_n $xg $gy $gate
    }
    set ::cursor($kind) [expr {$xg + 0.51}]
}

# Groups start level in both rows, so each group's PMOS sit over its NMOS.
proc group {} {
    set x [expr {max($::cursor(p), $::cursor(n))}]
    set ::cursor(p) $x
    set ::cursor(n) $x
}

# shift flip-flop
mos xm1  p 0.5  0.13 1  sh_a    pin     vdd
mos xm2  p 0.5  0.13 1  shm     validb  sh_a
mos xm3  n 0.3  0.13 1  shm     valid   sh_b
mos xm4  n 0.3  0.13 1  sh_b    pin     vss
mos xm5  n 0.5  0.13 1  shm     startb  vss
mos xm6  p 1    0.13 1  sh_c    shm     vdd
mos xm7  p 1    0.13 1  pout    valid   sh_c
mos xm8  n 0.5  0.13 1  pout    validb  sh_d
mos xm9  n 0.5  0.13 1  sh_d    shm     vss
mos xm10 p 1    0.13 1  poutb   pout    vdd
mos xm11 n 0.5  0.13 1  poutb   pout    vss

# enable AOI and its inverter
group
mos xm12  p 2    0.13 2  en_a    pin     vdd
mos xm13  p 2    0.13 2  en_a    poutb   vdd
mos xm14  p 2    0.13 2  en      pinb    en_a
mos xm15  p 2    0.13 2  en      pout    en_a
mos xm16  n 1    0.13 1  en      pin     en_b
mos xm17  n 1    0.13 1  en_b    poutb   vss
mos xm18  n 1    0.13 1  en      pinb    en_c
mos xm19  n 1    0.13 1  en_c    pout    vss
mos xm20  p 4    0.13 2  enb     en      vdd
mos xm21  n 2    0.13 1  enb     en      vss

# latch input gates
group
mos xm22 n 0.5  0.13 1  cmpnb   enb     gn
mos xm23 p 1    0.13 1  cmpnb   en      gn
mos xm24 n 0.3  0.13 1  gn      en      vss
mos xm25 n 0.5  0.13 1  cmppb   enb     gp
mos xm26 p 1    0.13 1  cmppb   en      gp
mos xm27 n 0.3  0.13 1  gp      en      vss

# decision latch
group
mos xm28 n 2    0.13 1  sp      gn      vss
mos xm29 n 2    0.13 1  ctlp    ctln    sp
mos xm30 p 0.5  0.13 1  ctlp    ctln    vdd
mos xm31 n 2    0.13 1  sn      gp      vss
mos xm32 n 2    0.13 1  ctln    ctlp    sn
mos xm33 p 0.5  0.13 1  ctln    ctlp    vdd

# latch reset
group
mos xm34 p 0.5  0.13 1  ctlp    pinb    vdd
mos xm35 p 0.5  0.13 1  ctln    pinb    vdd
mos xm36 p 0.3  0.13 1  sp      pinb    vdd
mos xm37 p 0.3  0.13 1  sn      pinb    vdd

# keepers
group
mos xm38 n 0.3  0.5  1  ctlp    bitp    vss
mos xm39 n 0.3  0.5  1  ctln    bitn    vss

# bit inverters
group
mos xm40 p 2    0.13 1  bitp    ctlp    vdd
mos xm41 n 4    0.13 2  bitp    ctlp    vss
mos xm42 p 2    0.13 1  bitn    ctln    vdd
mos xm43 n 4    0.13 2  bitn    ctln    vss

# node A pull-down
group
mos xm44 n 4    0.13 2  nodea   enb     done_s
mos xm45 n 4    0.13 2  done_s  bitp    vss
mos xm46 n 4    0.13 2  done_s  bitn    vss

# DAC drivers
group
# The output PMOS sources are on vref while their well stays on vdd.
mos xm47 p 1.2  0.13 1  bp1     bitp    vdd
mos xm48 n 0.6  0.13 1  bp1     bitp    vss
mos xm49 p 6    0.13 3  bp2     bp1     vdd
mos xm50 n 3    0.13 2  bp2     bp1     vss
mos xm51 p 16   0.13 8  botp    bp2     vref
mos xm52 n 16   0.13 8  botp    bp2     vss
mos xm53 p 1.2  0.13 1  bn1     bitn    vdd
mos xm54 n 0.6  0.13 1  bn1     bitn    vss
mos xm55 p 6    0.13 3  bn2     bn1     vdd
mos xm56 n 3    0.13 2  bn2     bn1     vss
mos xm57 p 16   0.13 8  botn    bn2     vref
mos xm58 n 16   0.13 8  botn    bn2     vss

# output flip-flop
group
mos xm59 n 0.3  0.13 1  bitp    eoc_clkb om
mos xm60 p 0.3  0.13 1  bitp    eoc_clk  om
mos xm61 p 0.6  0.13 1  omb     om      vdd
mos xm62 n 0.3  0.13 1  omb     om      vss
mos xm63 p 0.3  0.13 1  of_a    omb     vdd
mos xm64 p 0.3  0.13 1  om      eoc_clkb of_a
mos xm65 n 0.3  0.13 1  om      eoc_clk  of_b
mos xm66 n 0.3  0.13 1  of_b    omb     vss
mos xm67 n 0.3  0.13 1  omb     eoc_clk  os
mos xm68 p 0.3  0.13 1  omb     eoc_clkb os
mos xm69 p 0.6  0.13 1  osb     os      vdd
mos xm70 n 0.3  0.13 1  osb     os      vss
mos xm71 p 0.3  0.13 1  os_a    osb     vdd
mos xm72 p 0.3  0.13 1  os      eoc_clk  os_a
mos xm73 n 0.3  0.13 1  os      eoc_clkb os_b
mos xm74 n 0.3  0.13 1  os_b    osb     vss
mos xm75 p 2    0.13 1  dout    os      vdd
mos xm76 n 1    0.13 1  dout    os      vss

# tracks
foreach track $tracks {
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
