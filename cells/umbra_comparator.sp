* umbra_comparator: PMOS-input dynamic preamplifier with a kicked tail, into a StrongArm latch

.subckt umbra_comparator inp inn cmp_en cmpp cmpn vdd vss

* enable, kick and release inverters
xmi_n enb cmp_en vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi_p enb cmp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmk_n kick enb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmk_p kick enb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* The release inverter is weak on purpose. It holds the xn and xp resets on while
* dp and dn rise through the latch inputs' threshold, and at reset it turns them on
* only after dp and dn have started to fall, so neither edge kicks xn and xp above vdd.
xmrel_n release enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrel_p release enb vdd vdd sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* preamp tail
* During reset a weak pull-up holds the tail one pair Vsg above the input common
* mode, with dp and dn grounded. At release the kick capacitor lifts it by a fixed
* step, so the pair starts with the same small overdrive at cm 0.07 as at cm 0.5
* and keeps its gain. The small switch only tops up the charge for the latch.
xmpu tail cmp_en vdd vdd sg13_lv_pmos w=0.6u l=0.5u ad=0.2p as=0.2p pd=1.88u ps=1.88u
xck tail kick cap_cmim w=5u l=5u
xmtail tail enb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input pair and reset
* Wells on vdd, not on the tail. The body effect raises |Vth| at cm 0.07, which keeps
* the pair saturated up to dp and dn of about 0.55 V, and the tail loses the well
* capacitance that would swallow the kick.
xm1 dp inp tail vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm2 dn inn tail vdd sg13_lv_pmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmr1 dp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr2 dn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* latch tail and inputs
* 1.8 um2 each, because the latch inputs set most of the offset left at cm 0.07
xm5 ltail cmp_en vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm3 xn dn ltail vss sg13_lv_nmos w=6u l=0.3u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm4 xp dp ltail vss sg13_lv_nmos w=6u l=0.3u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* cross-coupled pairs
xm6 cmpn cmpp xn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm7 cmpp cmpn xp vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm8 cmpn cmpp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm9 cmpp cmpn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* latch reset
* The inner resets on release, not cmp_en, see the release inverter.
xm10 cmpn cmp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm11 cmpp cmp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm12 xn release vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm13 xp release vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends umbra_comparator
