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
xcomparator topp topn cmp_en cmpp cmpn vdd 0 umbra_comparator
cwiretp topp 0 6f
cwiretn topn 0 6f

* one unit alone, for the unit value at this corner
vprobeu unit 0 dc 0.5 ac 1
xunit unit vref umbra_dac_unit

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
source benches/cpu_time.cmd
.endc
.end
