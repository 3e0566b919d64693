UMBRA reset loop: temporizer delay at the default tap

* supplies
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vvref vref_src 0 {vref}
rvref vref_src vref 10

* track for the first nanosecond, then convert
vstart start_s 0 pwl(0 0 1n 0 1.05n {vdd})
xstartp startb start_s vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xstartn startb start_s 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
rfinish finish 0 1k

* default trim word, comparator outputs held high
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rcmpp cmpp vdd 1k
rcmpn cmpn vdd 1k

* a slice's done stack pulls node A low for 0.4 ns, until its flip-flop shifts
vdone done_s 0 pwl(0 0 3n 0 3.05n {vdd} 3.4n {vdd} 3.45n 0)
xdonea nodea done_s mid 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdoneb mid done_s 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* device under test
xdut cmpp cmpn startb finish trim0 trim1 trim2 trim3 trim4 nodea cmp_en valid validb
+ cmppb cmpnb vdd 0 umbra_reset_loop

* node A: seven more done devices and the wire along the slices
xdone1 nodea 0 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdone2 nodea 0 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdone3 nodea 0 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdone4 nodea 0 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdone5 nodea 0 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdone6 nodea 0 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdone7 nodea 0 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cwirea nodea 0 12f

* cmp_en: the comparator's enable, kick, tail and reset gates
xcmpin ce_n cmp_en 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcmpip ce_n cmp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcmppu ce_t cmp_en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcmptl ce_l cmp_en 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcmpr1 ce_p cmp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcmpr2 ce_q cmp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcmpr3 ce_r cmp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcmpr4 ce_s cmp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
cce_n ce_n 0 10f
cce_t ce_t 0 40f
cce_l ce_l 0 5f
cce_p ce_p 0 15f
cce_q ce_q 0 15f
cce_r ce_r 0 5f
cce_s ce_s 0 5f
cwire_en cmp_en 0 3f

* the eight slices' shift flip-flops and pass gates
cvalid valid 0 25f
cvalidb validb 0 25f
ccmppb cmppb 0 20f
ccmpnb cmpnb 0 20f

.control
save cmp_en nodea xdut.pull xdut.s vdd_src
tran 1p 8n 0 5p
let half = v(vdd_src)[0] / 2
let tfall = -1
let tpull = -1
let trelease = -1
meas tran tfall when v(cmp_en)=$&half fall=1 td=2n
meas tran tpull when v(xdut.pull)=$&half fall=1 td=2n
meas tran trelease when v(cmp_en)=$&half rise=1 td=2n
let release_ns = (trelease - tfall) * 1e9
echo cmp_en low for $&release_ns ns
if tfall > 3n and tpull > tfall
  let delay_ns = (tpull - tfall) * 1e9
else
  let delay_ns = 99
end
echo delay_ns = $&delay_ns
source benches/cpu_time.cmd
.endc
.end
