UMBRA comparator: release to decision with 1 LSB at both ends of the common-mode range

.param lsb={2*vref/256}

* one comparator on held top plates, driven and loaded as in the reset loop
.subckt release_case enb_in vdd biasp biasn cmp_en cmpp cmpn
xenp cmp_en enb_in vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xenn cmp_en enb_in 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cwire_en cmp_en 0 3f

* top plates of the two arrays, floating at the bias
ctopp topp 0 2.6p
ctopn topn 0 2.6p
rbiasp biasp topp 100k
rbiasn biasn topn 100k

xdut topp topn cmp_en cmpp cmpn vdd 0 umbra_comparator

* valid NAND and the inverters to the slices' pass gates
xnan1 valid cmpp nmid 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnan2 nmid cmpn 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnap1 valid cmpp vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnap2 valid cmpn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvpp cmppb cmpp vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinvpn cmppb cmpp 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinvnp cmpnb cmpn vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinvnn cmpnb cmpn 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cvalid valid 0 5f
ccmppb cmppb 0 20f
ccmpnb cmpnb 0 20f
cwirep cmpp 0 5f
cwiren cmpn 0 5f
.ends release_case

* supplies
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vvref vref_src 0 {vref}
rvref vref_src vref 10

* enb high holds reset; releases near 1 ns and 5.1 ns, the second is judged
* The compare phase lasts 3 ns, so a slow decision is timed rather than cut off,
* and reset lasts the architecture's 1 ns window, over which the tail recovers.
venb enb_src 0 pulse({vdd} 0 1n 50p 50p 3n 4.1n)
renb enb_src enb 50

* 1 LSB up at cm 0.5, 1 LSB down at cm 0.07
vhp hp 0 {0.5+lsb/2}
vhn hn 0 {0.5-lsb/2}
vlp lp 0 {0.07-lsb/2}
vln ln 0 {0.07+lsb/2}

x1 enb vdd hp hn en1 p1 n1 release_case
x2 enb vdd lp ln en2 p2 n2 release_case

.control
save en1 en2 p1 n1 p2 n2 vdd_src
tran 2p 8.5n 0 5p
let half = v(vdd_src)[0] / 2
let decision = 0
let failed = 0
foreach k 1 2
  if $k = 1
    let win = v(n1)
    let lose = v(p1)
  else
    let win = v(p2)
    let lose = v(n2)
  end
  let enable = v(en$k)
  let td = -1
  let lose_min = -1
  meas tran td trig enable val=$&half rise=2 targ win val=$&half fall=2
  meas tran lose_min min lose from=5.2n to=8n
  echo case $k decision $&td loser min $&lose_min
  if td <= 0 or lose_min < half
    let failed = 1
  end
  if td > decision
    let decision = td
  end
end
if failed = 1
  echo release_ns = 99
else
  let release_ns = decision * 1e9
  echo release_ns = $&release_ns
end
source benches/cpu_time.cmd
.endc
.end
