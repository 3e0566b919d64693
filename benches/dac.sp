UMBRA top-plate capacitance with the sampler and comparator attached

* hold state: samplers open, comparator in reset, bottoms on vref
vsup vdd 0 {vdd}
vref_src vref 0 {vref}
vclk clk 0 0
vclkb clkb 0 {vdd}
ven cmp_en 0 0
vinp vinp 0 0.5
vinn vinn 0 0.5

* top plates driven at mid-range, capacitance from the AC current
vprobep topp 0 dc 0.5 ac 1
vproben topn 0 dc 0.5 ac 1
xarrayp topp vref vref vref vref vref vref vref umbra_dac
xarrayn topn vref vref vref vref vref vref vref umbra_dac
xsamplep vinp topp vinn clk clkb vdd 0 umbra_sampler
xsamplen vinn topn vinp clk clkb vdd 0 umbra_sampler
xcomparator topp topn cmp_en vdd cmpp cmpn vdd 0 umbra_comparator
cwiretp topp 0 6f
cwiretn topn 0 6f

* one unit alone, for the unit value at this corner
vprobeu unit 0 dc 0.5 ac 1
xunit unit vref umbra_dac_unit

* second pair with floating tops, for the bit weights and the total capacitance
* This pair draws its own mismatch, apart from the pair above. The 1 Gohm bias sets
* the tops at the operating point. At 1 MHz the array's admittance is 2e4 times its
* conductance, so it changes the magnitudes only in the second order.
vbiasw biasw 0 0.5
rbiaswp biasw wtopp 1e9
rbiaswn biasw wtopn 1e9
iwtopp 0 wtopp dc 0 ac 0
iwtopn 0 wtopn dc 0 ac 0
vwp1 wbotp1 0 dc {vref} ac 0
vwp2 wbotp2 0 dc {vref} ac 0
vwp3 wbotp3 0 dc {vref} ac 0
vwp4 wbotp4 0 dc {vref} ac 0
vwp5 wbotp5 0 dc {vref} ac 0
vwp6 wbotp6 0 dc {vref} ac 0
vwp7 wbotp7 0 dc {vref} ac 0
vwn1 wbotn1 0 dc {vref} ac 0
vwn2 wbotn2 0 dc {vref} ac 0
vwn3 wbotn3 0 dc {vref} ac 0
vwn4 wbotn4 0 dc {vref} ac 0
vwn5 wbotn5 0 dc {vref} ac 0
vwn6 wbotn6 0 dc {vref} ac 0
vwn7 wbotn7 0 dc {vref} ac 0
xweightp wtopp wbotp1 wbotp2 wbotp3 wbotp4 wbotp5 wbotp6 wbotp7 umbra_dac
xweightn wtopn wbotn1 wbotn2 wbotn3 wbotn4 wbotn5 wbotn6 wbotn7 umbra_dac
xwsamplep vinp wtopp vinn clk clkb vdd 0 umbra_sampler
xwsamplen vinn wtopn vinp clk clkb vdd 0 umbra_sampler
xwcomparator wtopp wtopn cmp_en vdd wcmpp wcmpn vdd 0 umbra_comparator
cwirewp wtopp 0 6f
cwirewn wtopn 0 6f

.control
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let ctotp = mag(i(vprobep))/w
let ctotn = mag(i(vproben))/w
let cunit = mag(i(vprobeu))/w
let cpp = ctotp - 127*cunit
let cpn = ctotn - 127*cunit
let cp_topp_ff = 1e15*cpp
let cp_topn_ff = 1e15*cpn
let unit_ff = 1e15*cunit
let cp_units = max(cpp, cpn)/cunit
let range_v = 0.9*127*cunit/max(ctotp, ctotn)
echo "cp_topp_ff = $&cp_topp_ff"
echo "cp_topn_ff = $&cp_topn_ff"
echo "unit_ff = $&unit_ff"
echo "cp_units = $&cp_units"
echo "range_v = $&range_v"

* bit weights, one bottom plate driven at a time
foreach side p n
  foreach bit 1 2 3 4 5 6 7
    alter @vw{$side}{$bit}[acmag] = 1
    ac lin 1 1e6 1e6
    let weight = mag(v(wtop$side))
    echo "weight_{$side}{$bit} = $&weight"
    alter @vw{$side}{$bit}[acmag] = 0
  end
end

* total top capacitance from a 1 A test current, bottoms held
* With one top driven, the other one floats and moves by 0.2% of the step through
* the comparator. The coupling between them therefore counts here, and ctot runs
* about 6 fF above ctotp, for which both tops are driven together.
foreach side p n
  alter @iwtop{$side}[acmag] = 1
  ac lin 1 1e6 1e6
  let ctot_ff = 1e15 / (2 * pi * 1e6 * mag(v(wtop$side)))
  echo "ctot_{$side}_ff = $&ctot_ff"
  alter @iwtop{$side}[acmag] = 0
end
source benches/cpu_time.cmd
.endc
.end
