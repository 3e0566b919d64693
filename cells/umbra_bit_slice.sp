* umbra_bit_slice: shift flip-flop, enable, decision latch, DAC drivers, output flip-flop
.subckt umbra_bit_slice pin pinb pout poutb valid validb startb cmppb cmpnb nodea ctlp ctln bitp bitn
+ botp botn eoc_clk eoc_clkb dout vref vdd vss

* shift flip-flop, C2MOS, advances on the falling edge of valid
* Track sets it by pulling the master node low while the slave is open (valid low).
xm1 sh_a pin vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm2 shm validb sh_a vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm3 shm valid sh_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm4 sh_b pin vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm5 shm startb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm6 sh_c shm vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm7 pout valid sh_c vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Wide, because pout also gates the node A pull-down. It falls 40 to 110 ps after
* validb, ahead of the shortest temporizer tap at every corner.
xm8 pout validb sh_d vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm9 sh_d shm vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm10 poutb pout vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm11 poutb pout vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* enable e = XNOR(pin, pout), active low, as an AOI22
xm12 en_a pin vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm13 en_a poutb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm14 en pinb en_a vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm15 en pout en_a vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm16 en pin en_b vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm17 en_b poutb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm18 en pinb en_c vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm19 en_c pout vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm20 enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm21 enb en vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* enable gates on the latch inputs
* Full transmission gates, because a lone PMOS would leave the gates at |Vtp|
* and let an enabled latch creep before its decision.
xm22 cmpnb enb gn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm23 cmpnb en gn vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm24 gn en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm25 cmppb enb gp vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm26 cmppb en gp vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm27 gp en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* decision latch, StrongArm without tail, triggered by its inputs
* A falling cmpn (inp above inn) pulls ctlp down, which later switches botp to ground.
xm28 sp gn vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm29 ctlp ctln sp vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm30 ctlp ctln vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm31 sn gp vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm32 ctln ctlp sn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm33 ctln ctlp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* latch reset, held until the previous slice has decided
* pinb is low until the 0 reaches pin, so no undecided latch floats at ff_hot.
xm34 ctlp pinb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm35 ctln pinb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm36 sp pinb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm37 sn pinb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* keepers
* They finish a metastable decision after the comparator has reset and hold the
* low side statically until track. Long and narrow, so the reset wins.
xm38 ctlp bitp vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm39 ctln bitn vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* decided bits, inverters skewed to a low threshold
* bitp rises only once ctlp is well below vdd/2, so a half-way latch reads as undecided.
xm40 bitp ctlp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm41 bitp ctlp vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm42 bitn ctln vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm43 bitn ctln vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* node A pull-down, pout AND (bitp OR bitn)
* The comparator therefore resets only after the enabled latch has resolved.
* Gated by pout rather than enb, so node A is let go as soon as the flip-flop
* shifts and the temporizer alone sets the reset window. The enable follows
* within two gates, before the comparator is released. Later slices have pout
* high too, but their bits are held low in reset, so only their done_s nodes
* load node A. One device per slice on node A keeps its capacitance down.
xm44 nodea pout done_s vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm45 done_s bitp vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm46 done_s bitn vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* DAC drivers on vref
* Sized for the 64-unit step (1.58 pF): 24 um settles it to 0.5 LSB about 0.55 ns
* after the comparator reset at tt, and 0.43 ns at ff, 1.08 V and 125 C, where 16 um
* took 1.3 ns. The PMOS gate swings to vdd, above its vref source, so it stays off.
xm47 bp1 bitp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm48 bp1 bitp vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm49 bp2 bp1 vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm50 bp2 bp1 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm51 botp bp2 vref vdd sg13_lv_pmos w=24u l=0.13u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xm52 botp bp2 vss vss sg13_lv_nmos w=24u l=0.13u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xm53 bn1 bitn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm54 bn1 bitn vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm55 bn2 bn1 vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm56 bn2 bn1 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm57 botn bn2 vref vdd sg13_lv_pmos w=24u l=0.13u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xm58 botn bn2 vss vss sg13_lv_nmos w=24u l=0.13u ad=8.16p as=8.16p pd=48.68u ps=48.68u

* output flip-flop, static, rising edge of eoc_clk
xm59 bitp eoc_clkb om vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm60 bitp eoc_clk om vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm61 omb om vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm62 omb om vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm63 of_a omb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm64 om eoc_clkb of_a vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm65 om eoc_clk of_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm66 of_b omb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm67 omb eoc_clk os vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm68 omb eoc_clkb os vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm69 osb os vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm70 osb os vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm71 os_a osb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm72 os eoc_clk os_a vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm73 os eoc_clkb os_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm74 os_b osb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm75 dout os vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm76 dout os vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends umbra_bit_slice
