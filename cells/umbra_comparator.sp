* umbra_comparator: PMOS-input dynamic preamplifier into a StrongArm latch

.subckt umbra_comparator inp inn cmp_en cmpp cmpn vdd vss

* enable inverter
xmen_n enb cmp_en vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmen_p enb cmp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* preamp tail
* The tail has no reset device. In reset the pair drains it towards cm + |Vth|
* and stops, so nothing conducts and the pair starts near its threshold.
* The switch width is set by ss_cold at cm 0.5, where the tail must sit within
* about 60 mV of vdd.
xmtail tail enb vdd vdd sg13_lv_pmos w=3.6u l=0.13u ad=0.684p as=1.22p pd=4.36u ps=8.56u ng=2

* input pair and reset
* Wells on vdd. The body effect raises |Vth| at cm 0.057, which keeps the pair
* saturated while dp and dn pass the latch threshold.
xmin_p dp inp tail vdd sg13_lv_pmos w=12u l=0.3u ad=2.28p as=3.18p pd=13.5u ps=20.1u ng=4
xmin_n dn inn tail vdd sg13_lv_pmos w=12u l=0.3u ad=2.28p as=3.18p pd=13.5u ps=20.1u ng=4
xmrst_p dp enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrst_n dn enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* latch inputs
* No clocked tail: dp and dn start at 0 V, so the preamp outputs time the latch.
xmlat_n xn dn vss vss sg13_lv_nmos w=4u l=0.3u ad=0.76p as=1.36p pd=4.76u ps=9.36u ng=2
xmlat_p xp dp vss vss sg13_lv_nmos w=4u l=0.3u ad=0.76p as=1.36p pd=4.76u ps=9.36u ng=2

* cross-coupled pairs
xmcc_nn cmpn cmpp xn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcc_np cmpp cmpn xp vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcc_pn cmpn cmpp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcc_pp cmpp cmpn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output reset
* xn and xp have no reset of their own. A PMOS there lets the rising dp and dn
* kick them about 0.25 V above vdd; through the cross-coupled NMOS they stop
* near vdd - Vthn.
xmrst_on cmpn cmp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmrst_op cmpp cmp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends umbra_comparator
