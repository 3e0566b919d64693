# umbra_reset_loop: a PMOS row over a channel of Metal3 tracks over an NMOS row

set cell umbra_reset_loop
set ports {cmpp cmpn startb finish trim0 trim1 trim2 trim3 trim4 nodea cmp_en valid validb
    cmppb cmpnb vdd vss}

# Static and once-a-conversion nets take tracks over the PMOS row, which holds no
# Metal3, so the channel between the rows stays short for the temporizer.
set over_p {
    {trim2}
    {sel2b}
    {startb finish trim1}
    {run trim0}
    {trim3}
    {trim4}
    {sel2}
    {stop none}
}

# channel tracks, top to bottom, each shared by nets that lie side by side, left to right
set tracks {
    {x1_m x3_m x5_m x7_m x9_m}
    {valid cmppb run_m pull cmp_en trimb4}
    {validb nodea b_m none_a none_c sel2b_m x2 x4_m trimb1 x6_m x8 x10}
    {validx cmpnb enb}
    {s}
    {valid_s pull_s none_b x1 trimb0 x4 x6 x8_m trimb3 x10_m}
    {x2_m x3 x5 x7 x9}
    {b}
    {cmpp}
    {cmpn}
}

# rows
# Rows 4 um tall, as in the bit slice, so that no device needs more than two fingers.
set row_p 0.0
set rail_p 4.6
set rail_n_gap 4.6
set track_top -0.7
set track_pitch 0.44
source layout/rows.tcl

# valid NAND and buffers
group
mos xm1   p 2    0.13 1  validx  cmpp    vdd
mos xm2   p 2    0.13 1  validx  cmpn    vdd
mos xm3   n 2    0.13 1  validx  cmpp    valid_s
mos xm4   n 2    0.13 1  valid_s cmpn    vss
mos xm5   p 6    0.13 2  validb  validx  vdd
mos xm6   n 3    0.13 1  validb  validx  vss
mos xm7   p 6    0.13 2  valid   validb  vdd
mos xm8   n 3    0.13 1  valid   validb  vss

# comparator output inverters
group
mos xm9   p 4    0.13 1  cmppb   cmpp    vdd
mos xm10  n 2    0.13 1  cmppb   cmpp    vss
mos xm11  p 4    0.13 1  cmpnb   cmpn    vdd
mos xm12  n 2    0.13 1  cmpnb   cmpn    vss

# run and stop
group
mos xm13  p 1    0.13 1  run_m   startb  vdd
mos xm14  p 1    0.13 1  run     finish  run_m
mos xm15  n 0.5  0.13 1  run     startb  vss
mos xm16  n 0.5  0.13 1  run     finish  vss
mos xm17  p 1    0.13 1  stop    run     vdd
mos xm18  n 0.5  0.13 1  stop    run     vss

# node A pull-up and stop device
group
mos xm19  p 4    0.13 1  nodea   pull    vdd
mos xm20  n 2    0.13 1  nodea   stop    vss

# pull NAND
group
mos xm21  p 1    0.13 1  pull    run     vdd
mos xm22  p 1    0.13 1  pull    b       vdd
mos xm23  n 2    0.13 1  pull    b       pull_s
mos xm24  n 2    0.13 1  pull_s  run     vss

# cmp_en buffer
group
mos xm25  p 6    0.13 2  enb     nodea   vdd
mos xm26  n 3    0.13 1  enb     nodea   vss
mos xm27  p 8    0.13 2  cmp_en  enb     vdd
mos xm28  n 4    0.13 1  cmp_en  enb     vss

# b NOR
group
mos xm29  p 4    0.13 1  b_m     cmp_en  vdd
mos xm30  p 4    0.13 1  b       s       b_m
mos xm31  n 0.5  0.13 1  b       cmp_en  vss
mos xm32  n 0.5  0.13 1  b       s       vss

# trim decode, none and sel2
group
mos xm93  p 0.6  0.13 1  none_a  trim0   vdd
mos xm94  p 0.6  0.13 1  none_b  trim1   none_a
mos xm95  p 0.6  0.13 1  none_c  trim3   none_b
mos xm96  p 0.6  0.13 1  none    trim4   none_c
mos xm97  n 0.3  0.13 1  none    trim0   vss
mos xm98  n 0.3  0.13 1  none    trim1   vss
mos xm99  n 0.3  0.13 1  none    trim3   vss
mos xm100 n 0.3  0.13 1  none    trim4   vss
mos xm101 p 0.6  0.13 1  sel2b_m trim2   vdd
mos xm102 p 0.6  0.13 1  sel2b   none    sel2b_m
mos xm103 p 0.3  0.13 1  sel2    sel2b   vdd
mos xm104 n 0.3  0.13 1  sel2    sel2b   vss

# temporizer stages 1 and 2, tap 0
group
mos xm33  p 4       0.13 1  x1_m    cmp_en  vdd
mos xm34  p 4       0.13 1  x1      cmp_en  x1_m
mos xm35  n 0.3  0.13 1  x1      cmp_en  vss
mos xm36  n 0.3  0.13 1  x1      cmp_en  vss
mos xm37  p 0.5  0.13 1  x2      x1      vdd
mos xm38  p 0.5  0.13 1  x2      enb     vdd
mos xm39  n 1.6   0.13 1  x2      x1      x2_m
mos xm40  n 1.6   0.13 1  x2_m    enb     vss
mos xm73  p 0.3  0.13 1  trimb0  trim0   vdd
mos xm74  n 0.3  0.13 1  trimb0  trim0   vss
mos xm75  n 2    0.13 1  x2      trim0   s
mos xm76  p 1     0.13 1  x2      trimb0  s

# stages 3 and 4, tap 1
group
mos xm41  p 4       0.13 1  x3_m    x2      vdd
mos xm42  p 4       0.13 1  x3      cmp_en  x3_m
mos xm43  n 0.3  0.13 1  x3      x2      vss
mos xm44  n 0.3  0.13 1  x3      cmp_en  vss
mos xm45  p 0.5  0.13 1  x4      x3      vdd
mos xm46  p 0.5  0.13 1  x4      enb     vdd
mos xm47  n 1.6   0.13 1  x4      x3      x4_m
mos xm48  n 1.6   0.13 1  x4_m    enb     vss
mos xm77  p 0.3  0.13 1  trimb1  trim1   vdd
mos xm78  n 0.3  0.13 1  trimb1  trim1   vss
mos xm79  n 2    0.13 1  x4      trim1   s
mos xm80  p 1     0.13 1  x4      trimb1  s

# stages 5 and 6, default tap
group
mos xm49  p 4       0.13 1  x5_m    x4      vdd
mos xm50  p 4       0.13 1  x5      cmp_en  x5_m
mos xm51  n 0.3  0.13 1  x5      x4      vss
mos xm52  n 0.3  0.13 1  x5      cmp_en  vss
mos xm53  p 0.5  0.13 1  x6      x5      vdd
mos xm54  p 0.5  0.13 1  x6      enb     vdd
mos xm55  n 1.6   0.13 1  x6      x5      x6_m
mos xm56  n 1.6   0.13 1  x6_m    enb     vss
mos xm81  n 0.3  0.13 1  sel2b   trim2   vss
mos xm82  n 0.3  0.13 1  sel2b   none    vss
mos xm83  n 2    0.13 1  x6      sel2    s
mos xm84  p 1     0.13 1  x6      sel2b   s

# stages 7 and 8, tap 3
group
mos xm57  p 4       0.13 1  x7_m    x6      vdd
mos xm58  p 4       0.13 1  x7      cmp_en  x7_m
mos xm59  n 0.3  0.13 1  x7      x6      vss
mos xm60  n 0.3  0.13 1  x7      cmp_en  vss
mos xm61  p 0.5  0.13 1  x8      x7      vdd
mos xm62  p 0.5  0.13 1  x8      enb     vdd
mos xm63  n 1.6   0.13 1  x8      x7      x8_m
mos xm64  n 1.6   0.13 1  x8_m    enb     vss
mos xm85  p 0.3  0.13 1  trimb3  trim3   vdd
mos xm86  n 0.3  0.13 1  trimb3  trim3   vss
mos xm87  n 2    0.13 1  x8      trim3   s
mos xm88  p 1     0.13 1  x8      trimb3  s

# stages 9 and 10, tap 4
group
mos xm65  p 4       0.13 1  x9_m    x8      vdd
mos xm66  p 4       0.13 1  x9      cmp_en  x9_m
mos xm67  n 0.3  0.13 1  x9      x8      vss
mos xm68  n 0.3  0.13 1  x9      cmp_en  vss
mos xm69  p 0.5  0.13 1  x10     x9      vdd
mos xm70  p 0.5  0.13 1  x10     enb     vdd
mos xm71  n 1.6   0.13 1  x10     x9      x10_m
mos xm72  n 1.6   0.13 1  x10_m   enb     vss
mos xm89  p 0.3  0.13 1  trimb4  trim4   vdd
mos xm90  n 0.3  0.13 1  trimb4  trim4   vss
mos xm91  n 2    0.13 1  x10     trim4   s
mos xm92  p 1     0.13 1  x10     trimb4  s

draw_tracks

finish_cell
