* umbra_control: clock buffers, start and startb, end of conversion
.subckt umbra_control clk bitp8 bitn8 track trackb start startb finish eoc_clk eoc_clkb eoc vdd vss

* sampler clock
xm1 clk1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2 clk1 clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3 track clk1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm4 track clk1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm5 trackb track vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm6 trackb track vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* startb follows trackb by one more stage, so the samplers open first
xm7 startb trackb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm8 startb trackb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm9 start startb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm10 start startb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* startb reaches the reset loop and all eight slices
cwires startb vss 10f

* finish = OR(bitp8, bitn8): the eighth latch has resolved
xm11 undecided_m bitp8 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm12 undecided bitn8 undecided_m vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm13 undecided bitp8 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm14 undecided bitn8 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm15 finish undecided vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm16 finish undecided vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output flip-flop clock
* The flip-flops are clocked two stages after finish, so d0 has settled
* before its own flip-flop closes.
xm17 eoc_clkb finish vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm18 eoc_clkb finish vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm19 eoc_clk eoc_clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm20 eoc_clk eoc_clkb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
cwirec eoc_clk vss 8f
cwirecb eoc_clkb vss 8f

* eoc setup delay
* A flip-flop takes a pass gate and an inverter to move its pin, so eoc runs
* through six slow stages before its own driver. They give the pins about
* 0.2 ns of setup to eoc at tt, and track them over the corners.
xm21 eoc_d1 eoc_clk vdd vdd sg13_lv_pmos w=0.6u l=0.25u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm22 eoc_d1 eoc_clk vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm23 eoc_d2 eoc_d1 vdd vdd sg13_lv_pmos w=0.6u l=0.25u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm24 eoc_d2 eoc_d1 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm25 eoc_d3 eoc_d2 vdd vdd sg13_lv_pmos w=0.6u l=0.25u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm26 eoc_d3 eoc_d2 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm27 eoc_d4 eoc_d3 vdd vdd sg13_lv_pmos w=0.6u l=0.25u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm28 eoc_d4 eoc_d3 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm29 eoc_d5 eoc_d4 vdd vdd sg13_lv_pmos w=0.6u l=0.25u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm30 eoc_d5 eoc_d4 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm31 eoc_d6 eoc_d5 vdd vdd sg13_lv_pmos w=0.6u l=0.25u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm32 eoc_d6 eoc_d5 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* eoc pin
xm33 eoc_m eoc_d6 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm34 eoc_m eoc_d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm35 eoc eoc_m vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm36 eoc eoc_m vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends umbra_control
