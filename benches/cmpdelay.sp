UMBRA comparator release-to-decision, reset time, energy, device voltages and input capacitance

.param lsb={2*vref/256}
.param cmhigh=0.5
* The last decision sits 0.443 V below the first, where monotonic switching has
* walked the common mode.
.param cmlow={cmhigh-0.443}

* one comparator with its DAC load, enable buffer and next stage
.subckt delay_case clkb vdd vref biasp biasn boost cmp_en cmpp cmpn vcomp
xbufn cmp_en clkb 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbufp cmp_en clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* cmp_en route to the comparator
cwire_en cmp_en 0 3f

* floating top plates, set by the bias network at the operating point
xdacp topp vref vref vref vref vref vref vref umbra_dac
xdacn topn vref vref vref vref vref vref vref umbra_dac
rbiasp biasp topp 100k
rbiasn biasn topn 100k

* own supply source, for the energy
vcomp supply 0 {vdd}
rcomp supply vcomp 0.5
xdut topp topn cmp_en boost cmpp cmpn vcomp 0 umbra_comparator

* decision-latch gates, pass-gate drains and wire
cloadp cmpp 0 15f
cloadn cmpn 0 15f
* valid NAND2
xnan1 valid cmpp nmid 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnan2 nmid cmpn 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnap1 valid cmpp vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnap2 valid cmpn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
cloadv valid 0 5f
.ends delay_case

* supply, reference and clock
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref vref_src 0 {vref}
rref vref_src vref 10
* clkb high holds the comparators in reset; two compare phases of 1.3 ns
vclk clkb_src 0 pulse({vdd} 0 1n 100p 100p 1.3n 2.5n)
rclk clkb_src clkb 50

* input levels, 1 LSB either way at each common mode
vhp hp 0 {cmhigh+lsb/2}
vhn hn 0 {cmhigh-lsb/2}
vlp lp 0 {cmlow+lsb/2}
vln ln 0 {cmlow-lsb/2}

* the first decision is boosted, the last is not
x1 clkb vdd vref hp hn vdd en1 p1 n1 vc1 delay_case
x2 clkb vdd vref hn hp vdd en2 p2 n2 vc2 delay_case
x3 clkb vdd vref lp ln 0 en3 p3 n3 vc3 delay_case
x4 clkb vdd vref ln lp 0 en4 p4 n4 vc4 delay_case

* input capacitance, from AC at the held reset and compare states, no DAC
vcinsup cin_supply 0 {vdd}
vcinlow cin_low 0 0
vcinhigh cin_high 0 {vdd}
vcref cin_ref 0 {cmhigh}
vcrefl cin_refl 0 {cmlow}
vcin1 cin1 0 dc {cmhigh} ac 1
vcin2 cin2 0 dc {cmhigh} ac 1
vcin3 cin3 0 dc {cmlow} ac 1
vcin4 cin4 0 dc {cmlow} ac 1
xcin1 cin1 cin_ref cin_low cin_high c1p c1n cin_supply 0 umbra_comparator
xcin2 cin2 cin_ref cin_high cin_high c2p c2n cin_supply 0 umbra_comparator
xcin3 cin3 cin_refl cin_low cin_low c3p c3n cin_supply 0 umbra_comparator
xcin4 cin4 cin_refl cin_high cin_low c4p c4n cin_supply 0 umbra_comparator

.control
save en1 en2 en3 en4 p1 n1 p2 n2 p3 n3 p4 n4 vdd_src
save x1.supply vc1 x2.supply vc2 x3.supply vc3 x4.supply vc4
save vcin1#branch vcin2#branch vcin3#branch vcin4#branch
foreach k 1 2 3 4
  save x{$k}.topp x{$k}.topn x{$k}.xdut.enb x{$k}.xdut.kick x{$k}.xdut.boostb x{$k}.xdut.boost_tail x{$k}.xdut.tail x{$k}.xdut.dp x{$k}.xdut.dn x{$k}.xdut.xn x{$k}.xdut.xp
end
tran 2p 6n 0 5p
let i1 = (v(x1.supply) - v(vc1)) / 0.5
let i2 = (v(x2.supply) - v(vc2)) / 0.5
let i3 = (v(x3.supply) - v(vc3)) / 0.5
let i4 = (v(x4.supply) - v(vc4)) / 0.5

let supply = v(vdd_src)[0]
let half = supply / 2
let high = 0.9 * supply
let failed = 0
let decision = 0
let recovery = 0
let energy = 0

* releases near 1.05 ns and 3.55 ns; the second cycle is judged
foreach k 1 2 3 4
  if $k = 1 or $k = 3
    let win = v(n$k)
    let lose = v(p$k)
  else
    let win = v(p$k)
    let lose = v(n$k)
  end
  let enable = v(en$k)

  let td = -1
  let tr = -1
  let lose_min = -1
  meas tran td trig enable val=$&half rise=2 targ win val=$&half fall=2
  meas tran tr trig enable val=$&half fall=2 targ win val=$&high rise=2
  meas tran lose_min min lose from=3.4n to=4.9n
  if td <= 0 or tr <= 0 or lose_min < half
    let failed = 1
  end
  echo case $k decision $&td reset $&tr loser min $&lose_min
  if td > decision
    let decision = td
  end
  if tr > recovery
    let recovery = tr
  end

  * one full period around the second decision
  let current = i$k
  meas tran charge integ current from=3.3n to=5.8n
  let e = charge * supply
  if e > energy
    let energy = e
  end
end

if failed = 1
  echo decision_ns = 99
else
  let decision_ns = decision * 1e9
  echo decision_ns = $&decision_ns
end
* largest |Vgs|, |Vgd| and |Vds| of every comparator device over the run
define larger(a, b) (a + b + abs(a - b)) / 2
define stress(d, g, s) larger(larger(vecmax(abs(d - g)), vecmax(abs(g - s))), vecmax(abs(d - s)))
let worst = 0
foreach k 1 2 3 4
  let c_inp = v(x{$k}.topp)
  let c_inn = v(x{$k}.topn)
  let c_cmp_en = v(en$k)
  let c_cmpp = v(p$k)
  let c_cmpn = v(n$k)
  let c_vdd = v(vc$k)
  let c_vss = 0 * c_vdd
  let c_boost = c_vdd
  if $k > 2
    let c_boost = c_vss
  end
  let c_enb = v(x{$k}.xdut.enb)
  let c_kick = v(x{$k}.xdut.kick)
  let c_boostb = v(x{$k}.xdut.boostb)
  let c_boost_tail = v(x{$k}.xdut.boost_tail)
  let c_tail = v(x{$k}.xdut.tail)
  let c_dp = v(x{$k}.xdut.dp)
  let c_dn = v(x{$k}.xdut.dn)
  let c_xn = v(x{$k}.xdut.xn)
  let c_xp = v(x{$k}.xdut.xp)

  * drain, gate and source of each device
  let stress_xmi_n = stress(c_enb, c_cmp_en, c_vss)
  let stress_xmi_p = stress(c_enb, c_cmp_en, c_vdd)
  let stress_xmk_n = stress(c_kick, c_enb, c_vss)
  let stress_xmk_p = stress(c_kick, c_enb, c_vdd)
  let stress_xmb_n = stress(c_boostb, c_boost, c_vss)
  let stress_xmb_p = stress(c_boostb, c_boost, c_vdd)
  let stress_xmtail = stress(c_tail, c_enb, c_vdd)
  let stress_xmboost_e = stress(c_boost_tail, c_enb, c_vdd)
  let stress_xmboost_b = stress(c_tail, c_boostb, c_boost_tail)
  let stress_xck = stress(c_tail, c_tail, c_kick)
  let stress_xm1 = stress(c_dp, c_inp, c_tail)
  let stress_xm2 = stress(c_dn, c_inn, c_tail)
  let stress_xmr1 = stress(c_dp, c_enb, c_vss)
  let stress_xmr2 = stress(c_dn, c_enb, c_vss)
  let stress_xm3 = stress(c_xn, c_dn, c_vss)
  let stress_xm4 = stress(c_xp, c_dp, c_vss)
  let stress_xm6 = stress(c_cmpn, c_cmpp, c_xn)
  let stress_xm7 = stress(c_cmpp, c_cmpn, c_xp)
  let stress_xm8 = stress(c_cmpn, c_cmpp, c_vdd)
  let stress_xm9 = stress(c_cmpp, c_cmpn, c_vdd)
  let stress_xm10 = stress(c_cmpn, c_cmp_en, c_vdd)
  let stress_xm11 = stress(c_cmpp, c_cmp_en, c_vdd)
  foreach device xmi_n xmi_p xmk_n xmk_p xmb_n xmb_p xmtail xmboost_e xmboost_b xck xm1 xm2 xmr1 xmr2 xm3 xm4 xm6 xm7 xm8 xm9 xm10 xm11
    if stress_$device > worst
      let worst = stress_$device
      set worst_device = $device
      set worst_case = $k
    end
  end
end
echo largest device voltage on $worst_device in case $worst_case
echo max_device_v = $&worst

* rail excursions in the worst case, in mV, to tell a kick from an edge overshoot
let c_vdd = v(vc$worst_case)
let c_cmp_en = v(en$worst_case)
let above = vecmax(c_cmp_en - c_vdd) * 1000
let below = vecmin(c_cmp_en) * 1000
echo excursion cmp_en above vdd $&above below vss $&below
foreach node enb kick boostb boost_tail tail dp dn xn xp
  let c_node = v(x{$worst_case}.xdut.$node)
  let above = vecmax(c_node - c_vdd) * 1000
  let below = vecmin(c_node) * 1000
  echo excursion $node above vdd $&above below vss $&below
end
let c_node = v(p$worst_case)
let above = vecmax(c_node - c_vdd) * 1000
echo excursion cmpp above vdd $&above
let c_node = v(n$worst_case)
let above = vecmax(c_node - c_vdd) * 1000
echo excursion cmpn above vdd $&above

let reset_ns = recovery * 1e9
let energy_pj = energy * 1e12
echo reset_ns = $&reset_ns
echo energy_pj = $&energy_pj

* input capacitance in each held state, largest over both common modes
* Cases 1 and 3 are in reset, 2 and 4 compare with dp and dn at vdd (full channel).
ac lin 1 100meg 100meg
let cin = 0
let cin_reset = 0
foreach k 1 2 3 4
  let cap = -imag(i(vcin$k)) / (2 * pi * 100e6)
  echo input capacitance case $k $&cap
  if cap > cin
    let cin = cap
  end
  if $k = 1 or $k = 3
    if cap > cin_reset
      let cin_reset = cap
    end
  end
end

let cin_ff = cin * 1e15
let cin_reset_ff = cin_reset * 1e15
echo cin_ff = $&cin_ff
echo cin_reset_ff = $&cin_reset_ff

source benches/cpu_time.cmd
.endc
.end
