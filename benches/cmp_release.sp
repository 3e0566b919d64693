UMBRA comparator: release to decision with 1 LSB at both ends of the common-mode range

.param lsb={2*vref/256}

* one comparator on held top plates, driven and loaded as in the reset loop
.subckt release_case enb_in vdd biasp biasn boost cmp_en cmpp cmpn
xenp cmp_en enb_in vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xenn cmp_en enb_in 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cwire_en cmp_en 0 3f

* top plates of the two arrays, floating at the bias
ctopp topp 0 2.6p
ctopn topn 0 2.6p
rbiasp biasp topp 100k
rbiasn biasn topn 100k

xdut topp topn cmp_en boost cmpp cmpn vdd 0 umbra_comparator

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

* 1 LSB up at cm 0.5 and 1 LSB down at cm 0.07, moved by the offset search
.param diff_high={lsb}
.param diff_low={-lsb}
vhp hp 0 {0.5+diff_high/2}
vhn hn 0 {0.5-diff_high/2}
vlp lp 0 {0.07+diff_low/2}
vln ln 0 {0.07-diff_low/2}

* the first decision at cm 0.5 runs boosted, the late one at cm 0.07 does not
x1 enb vdd hp hn vdd en1 p1 n1 release_case
x2 enb vdd lp ln 0 en2 p2 n2 release_case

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
destroy all

* Offset at both common modes, no mismatch, both searched in the same trials.
* Each trial judges the second decision, as the release cases do, 0.1 ns before
* its reset; a positive outcome means inp was seen above inn. Search state stays
* in the const plot, because every tran opens a new plot.
let bad = 999
let low_high = -0.032
let high_high = 0.032
let low_low = -0.032
let high_low = 0.032
let undecided_high = 0
let undecided_low = 0

* 64 mV halved 10 times resolves 0.06 mV
let steps = 0
while steps < 10
  let middle_high = (low_high + high_high) / 2
  let middle_low = (low_low + high_low) / 2
  alterparam diff_high = $&middle_high
  alterparam diff_low = $&middle_low
  reset
  tran 2p 8.1n 0 5p
  let split_high = v(p1) - v(n1)
  let split_low = v(p2) - v(n2)
  let outcome = 0
  meas tran outcome find split_high at=8.05n
  set outcome_high = $&outcome
  let outcome = 0
  meas tran outcome find split_low at=8.05n
  set outcome_low = $&outcome
  destroy all

  if abs($outcome_high) < 1e-6
    let undecided_high = 1
  end
  if $outcome_high > 0
    let high_high = middle_high
  else
    let low_high = middle_high
  end
  if abs($outcome_low) < 1e-6
    let undecided_low = 1
  end
  if $outcome_low > 0
    let high_low = middle_low
  else
    let low_low = middle_low
  end
  let steps = steps + 1
end

let offset_high = bad
let offset_low = bad
if undecided_high = 0 and low_high > -0.0319 and high_high < 0.0319
  let offset_high = (low_high + high_high) / 2 * 1000
else
  echo no flip within 32 mV at cm 0.5, or an undecided trial
end
if undecided_low = 0 and low_low > -0.0319 and high_low < 0.0319
  let offset_low = (low_low + high_low) / 2 * 1000
else
  echo no flip within 32 mV at cm 0.07, or an undecided trial
end
echo offset_high_mv = $&offset_high
echo offset_low_mv = $&offset_low
source benches/cpu_time.cmd
.endc
.end
