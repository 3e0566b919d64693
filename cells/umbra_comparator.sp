* umbra_comparator: PMOS-input dynamic preamplifier with a boosted first decision, into a StrongArm latch

.subckt umbra_comparator inp inn cmp_en boost cmpp cmpn vdd vss

* enable, kick and boost inverters
xmi_n enb cmp_en vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmi_p enb cmp_en vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmk_n kick enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmk_p kick enb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmb_n boostb boost vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmb_p boostb boost vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* preamp tail
* The long switch limits the pair's current, so at the low common mode of the
* late decisions the pair keeps a small overdrive and its gain. The first
* decision, at the input common mode, has too little Vsg for that current, so
* the stack beside it (boost high until the MSB is stored) adds a strong path.
* The tail floats in reset, and the kick pulls it down at reset and lifts it by
* the same step at release, so it never passes the level it had before the reset.
xmtail tail enb vdd vdd sg13_lv_pmos w=1.5u l=0.3u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmboost_e boost_tail enb vdd vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmboost_b tail boostb boost_tail vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xck tail kick cap_cmim w=2.5u l=2.5u

* input pair and reset
* Wells on vdd, so the body effect raises |Vth| at the low common mode and keeps
* the pair saturated while dp and dn rise through the latch inputs' threshold.
xm1 dp inp tail vdd sg13_lv_pmos w=14u l=0.4u ad=4.76p as=4.76p pd=28.68u ps=28.68u
xm2 dn inn tail vdd sg13_lv_pmos w=14u l=0.4u ad=4.76p as=4.76p pd=28.68u ps=28.68u
xmr1 dp enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmr2 dn enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* latch inputs
xm3 xn dn vss vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm4 xp dp vss vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* cross-coupled pairs
* The NMOS pair is 0.6 um2 a device, because at minimum size it set the largest
* share of the offset left at the low common mode.
xm6 cmpn cmpp xn vss sg13_lv_nmos w=3u l=0.2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm7 cmpp cmpn xp vss sg13_lv_nmos w=3u l=0.2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm8 cmpn cmpp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm9 cmpp cmpn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output resets
* xn and xp have no reset of their own. They charge to a threshold below vdd
* through xm6 and xm7, so the latch starts to regenerate earlier.
xm10 cmpn cmp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm11 cmpp cmp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends umbra_comparator
