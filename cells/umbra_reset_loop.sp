* umbra_reset_loop: NAND valid, node A with its ratioed pull-up and pull-downs, preset temporizer
.subckt umbra_reset_loop cmpp cmpn startb finish trim0 trim1 trim2 trim3 trim4 nodea cmp_en valid validb cmppb cmpnb vdd vss

* valid = NAND(cmpp, cmpn), then two buffers onto the eight shift flip-flops
* The NAND trips near vdd/2, so a metastable pair that sinks together still fires it.
xm1 validx cmpp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2 validx cmpn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3 validx cmpp valid_s vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm4 valid_s cmpn vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm5 validb validx vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm6 validb validx vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm7 valid validb vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm8 valid validb vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* inverted comparator outputs for the slices' pass gates
xm9 cmppb cmpp vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm10 cmppb cmpp vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm11 cmpnb cmpn vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm12 cmpnb cmpn vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* run = NOR(startb, finish), stop = NOT run
xm13 run_m startb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm14 run finish run_m vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm15 run startb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm16 run finish vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm17 stop run vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm18 stop run vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* node A
* The pull-up is on only while run and b are both high, so it never fights the
* stop device. The slices' done devices pull node A down once their latch has resolved.
xm19 nodea pull vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm20 nodea stop vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pull = NAND(run, b)
xm21 pull run vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm22 pull b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm23 pull b pull_s vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm24 pull_s run vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* cmp_en buffer, enb for the temporizer's NAND stages
xm25 enb nodea vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm26 enb nodea vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm27 cmp_en enb vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm28 cmp_en enb vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* b = NOR(cmp_en, s)
xm29 b_m cmp_en vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm30 b s b_m vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm31 b cmp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm32 b s vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* temporizer line, preset by cmp_en
* Odd stages are NOR2(x, cmp_en), even stages NAND2(x, enb). A rising cmp_en
* sets every stage within a gate delay; only its falling edge ripples down the
* line. Minimum channels and wide series devices, because the drawn stages
* drive 4 to 9 fF of wiring each; about 60 ps a stage at tt once drawn.
xm33 x1_m cmp_en vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm34 x1 cmp_en x1_m vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm35 x1 cmp_en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm36 x1 cmp_en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm37 x2 x1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm38 x2 enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm39 x2 x1 x2_m vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm40 x2_m enb vss vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm41 x3_m x2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm42 x3 cmp_en x3_m vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm43 x3 x2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm44 x3 cmp_en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm45 x4 x3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm46 x4 enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm47 x4 x3 x4_m vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm48 x4_m enb vss vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm49 x5_m x4 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm50 x5 cmp_en x5_m vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm51 x5 x4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm52 x5 cmp_en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm53 x6 x5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm54 x6 enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm55 x6 x5 x6_m vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm56 x6_m enb vss vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm57 x7_m x6 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm58 x7 cmp_en x7_m vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm59 x7 x6 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm60 x7 cmp_en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm61 x8 x7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm62 x8 enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm63 x8 x7 x8_m vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm64 x8_m enb vss vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm65 x9_m x8 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm66 x9 cmp_en x9_m vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm67 x9 x8 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm68 x9 cmp_en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm69 x10 x9 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm70 x10 enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm71 x10 x9 x10_m vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xm72 x10_m enb vss vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u

* tap select on trim0..trim4 (stages 2, 4, 6, 8, 10)
* A word with no bit set selects the default tap, so s is never left floating.
* Two bits set put two taps on s, which agree once the later one has rippled.
xm73 trimb0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm74 trimb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm75 x2 trim0 s vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm76 x2 trimb0 s vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm77 trimb1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm78 trimb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm79 x4 trim1 s vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm80 x4 trimb1 s vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm81 sel2b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm82 sel2b none vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm83 x6 sel2 s vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm84 x6 sel2b s vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm85 trimb3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm86 trimb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm87 x8 trim3 s vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm88 x8 trimb3 s vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm89 trimb4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm90 trimb4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm91 x10 trim4 s vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm92 x10 trimb4 s vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* none = NOR4(trim0, trim1, trim3, trim4), sel2 = OR(trim2, none)
xm93 none_a trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm94 none_b trim1 none_a vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm95 none_c trim3 none_b vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm96 none trim4 none_c vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm97 none trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm98 none trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm99 none trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm100 none trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm101 sel2b_m trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm102 sel2b none sel2b_m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm103 sel2 sel2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm104 sel2 sel2b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends umbra_reset_loop
