# umbra_bit_slice: a PMOS row over a channel of Metal3 tracks over an NMOS row

set cell umbra_bit_slice
set ports {pin pinb pout poutb valid validb startb cmppb cmpnb nodea ctlp ctln bitp bitn
    botp botn eoc_clk eoc_clkb dout vref vdd vss}

# channel tracks, top to bottom, each shared by nets that lie side by side, left to right
set tracks {
    {sh_a sh_c poutb enb vref of_a os_a}
    {shm en_a ctlp bp2 bn2 eoc_clk}
    {pin cmpnb cmppb sp bitn botn om os}
    {valid en ctln done_s bp1 bn1 eoc_clkb dout}
    {gp bitp omb osb}
    {sh_b pout botp}
    {startb sh_d en_b en_c gn sn nodea of_b os_b}
    {validb pinb}
}

# rows
# Rows 4 um tall take the wide devices in few fingers, because every finger is
# one more device for the simulator to evaluate in each slice.
set row_p 0.0
set rail_p 4.6
set rail_n_gap 4.6
set track_top -0.7
set track_pitch 0.44
set over_p {}

source layout/rows.tcl

# shift flip-flop
mos xm1  p 0.5  0.13 1  sh_a    pin     vdd
mos xm2  p 0.5  0.13 1  shm     validb  sh_a
mos xm3  n 0.3  0.13 1  shm     valid   sh_b
mos xm4  n 0.3  0.13 1  sh_b    pin     vss
mos xm5  n 0.5  0.13 1  shm     startb  vss
mos xm6  p 1    0.13 1  sh_c    shm     vdd
mos xm7  p 1    0.13 1  pout    valid   sh_c
mos xm8  n 4    0.13 1  pout    validb  sh_d
mos xm9  n 4    0.13 1  sh_d    shm     vss
mos xm10 p 1    0.13 1  poutb   pout    vdd
mos xm11 n 0.5  0.13 1  poutb   pout    vss

# enable AOI and its inverter
group
mos xm12  p 2    0.13 1  en_a    pin     vdd
mos xm13  p 2    0.13 1  en_a    poutb   vdd
mos xm14  p 2    0.13 1  en      pinb    en_a
mos xm15  p 2    0.13 1  en      pout    en_a
mos xm16  n 1    0.13 1  en      pin     en_b
mos xm17  n 1    0.13 1  en_b    poutb   vss
mos xm18  n 1    0.13 1  en      pinb    en_c
mos xm19  n 1    0.13 1  en_c    pout    vss
mos xm20  p 4    0.13 1  enb     en      vdd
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
mos xm41 n 4    0.13 1  bitp    ctlp    vss
mos xm42 p 2    0.13 1  bitn    ctln    vdd
mos xm43 n 4    0.13 1  bitn    ctln    vss

# node A pull-down
group
mos xm44 n 4    0.13 1  nodea   pout    done_s
mos xm45 n 4    0.13 1  done_s  bitp    vss
mos xm46 n 4    0.13 1  done_s  bitn    vss

# DAC drivers
group
# The output PMOS sources are on vref while their well stays on vdd.
mos xm47 p 1.2  0.13 1  bp1     bitp    vdd
mos xm48 n 0.6  0.13 1  bp1     bitp    vss
mos xm49  p 8    0.13 2  bp2     bp1     vdd
mos xm50  n 4    0.13 1  bp2     bp1     vss
mos xm51  p 24   0.13 6  botp    bp2     vref
mos xm52  n 24   0.13 6  botp    bp2     vss
mos xm53 p 1.2  0.13 1  bn1     bitn    vdd
mos xm54 n 0.6  0.13 1  bn1     bitn    vss
mos xm55  p 8    0.13 2  bn2     bn1     vdd
mos xm56  n 4    0.13 1  bn2     bn1     vss
mos xm57  p 24   0.13 6  botn    bn2     vref
mos xm58  n 24   0.13 6  botn    bn2     vss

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

draw_tracks

finish_cell
