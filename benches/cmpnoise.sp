UMBRA comparator input-referred noise, from the preamp at its integration bias

* The preamp integrates the pair's drain current on dp and dn for a window T, so a
* white input-referred density S (V^2/Hz) gives a sigma of sqrt(S / (2 T)). T and the
* bias in mid-window come from a transient with the DAC load, and S from .noise at
* 1 GHz on a copy of the cell pinned at that bias. The estimate leaves out the latch's
* own noise after T, the reset noise left on dp and dn, flicker noise and the drift
* of the bias along the window. The pair gives 99% of S at tt, and S at 1 GHz is
* within 4% of its value anywhere from 0.2 to 2 GHz at tt, ss_cold and ff_hot.

.param lsb={2*vref/256}
.param cmhigh=0.5
.param cmlow=0.057

* With the noise copies powered the transient stops on a too small timestep, so they
* stay at 0 V until the control section sets these.
.param noisesupply=0
.param hightail=0
.param highout=0
.param lowtail=0
.param lowout=0
.csparam supply={vdd}
.csparam cmhigh_row={cmhigh}
.csparam cmlow_row={cmlow}

* one comparator with its DAC load and enable buffer, as in the cmpdelay bench
.subckt release_case clkb vdd vref biasp biasn boost cmp_en cmpp cmpn
xbufn cmp_en clkb 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbufp cmp_en clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cwire_en cmp_en 0 3f
xdacp topp vref vref vref vref vref vref vref umbra_dac
xdacn topn vref vref vref vref vref vref vref umbra_dac
rbiasp biasp topp 100k
rbiasn biasn topn 100k
xdut topp topn cmp_en boost cmpp cmpn vdd 0 umbra_comparator
cloadp cmpp 0 15f
cloadn cmpn 0 15f
.ends release_case

* supply, reference and one release at 0.4 ns
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref vref_src 0 {vref}
rref vref_src vref 10
vclk clkb_src 0 pulse({vdd} 0 0.3n 100p 100p 2.5n 5n)
rclk clkb_src clkb 50

* 1 LSB at each common mode
vhp hp 0 {cmhigh+lsb/2}
vhn hn 0 {cmhigh-lsb/2}
vlp lp 0 {cmlow+lsb/2}
vln ln 0 {cmlow-lsb/2}
xhigh clkb vdd vref hp hn vdd enh ph nh release_case
xlow clkb vdd vref lp ln 0 enl pl nl release_case

* Noise copies, held in the compare state. Inductors pin tail, dp and dn at DC to the
* values seen in mid-integration and leave them free at the noise frequencies. The
* inputs are driven straight from the differential source, so the DAC is left off.
vdiff diff 0 dc 0 ac 1
vnhcm nhcm 0 {cmhigh}
vnlcm nlcm 0 {cmlow}
enhp nhinp nhcm diff 0 0.5
enhn nhinn nhcm diff 0 -0.5
enlp nlinp nlcm diff 0 0.5
enln nlinn nlcm diff 0 -0.5
vnsup nvdd 0 {noisesupply}
xnh nhinp nhinn nvdd nvdd nhp nhn nvdd 0 umbra_comparator
xnl nlinp nlinn nvdd 0 nlp nln nvdd 0 umbra_comparator
cnhp nhp 0 15f
cnhn nhn 0 15f
cnlp nlp 0 15f
cnln nln 0 15f
vfhtail fhtail 0 {hightail}
vfhout fhout 0 {highout}
vfltail fltail 0 {lowtail}
vflout flout 0 {lowout}
lhtail fhtail xnh.tail 1
lhdp fhout xnh.dp 1
lhdn fhout xnh.dn 1
lltail fltail xnl.tail 1
lldp flout xnl.dp 1
lldn flout xnl.dn 1

* ngspice runs no .noise under KLU, which the [spice] options select. This later
* option line puts the whole deck on Sparse.
.option sparse

.control
save enh enl
foreach case high low
  save x{$case}.xdut.dp x{$case}.xdut.dn x{$case}.xdut.xn x{$case}.xdut.xp x{$case}.xdut.tail
end
tran 2p 1n 0 2p

* integration window and the bias at its middle
* The window opens when dp and dn leave their reset level and closes when the latch
* inputs have pulled xn and xp down by 10% of vdd from where they stood then, after
* which the latch holds the decision. xn and xp rest a threshold below vdd.
foreach case high low
  let out_cm = (v(x{$case}.xdut.dp) + v(x{$case}.xdut.dn)) / 2
  let inner_cm = (v(x{$case}.xdut.xn) + v(x{$case}.xdut.xp)) / 2
  let tail = v(x{$case}.xdut.tail)
  let t_start = -1
  let t_end = -1
  let inner_start = -1
  meas tran t_start when out_cm=0.05 rise=1 td=0.35n
  meas tran inner_start find inner_cm at=$&t_start
  let inner_level = inner_start - 0.1 * supply
  meas tran t_end when inner_cm=$&inner_level fall=1 td=0.35n
  if t_start < 0 or t_end <= t_start
    echo no integration window in case $case
    quit 1
  end
  let t_mid = (t_start + t_end) / 2
  meas tran tail_mid find tail at=$&t_mid
  meas tran out_mid find out_cm at=$&t_mid
  let window = t_end - t_start
  set {$case}_window = $&window
  set {$case}_tail = $&tail_mid
  set {$case}_out = $&out_mid
end

* noise copies at those biases
alterparam noisesupply = $&supply
alterparam hightail = $high_tail
alterparam highout = $high_out
alterparam lowtail = $low_tail
alterparam lowout = $low_out
reset

* A one-point sweep leaves no integrated plot, so the spectrum is the current plot.
noise v(xnh.dp, xnh.dn) vdiff lin 1 1e9 1e9
let density = inoise_spectrum
set high_density = $&density
noise v(xnl.dp, xnl.dn) vdiff lin 1 1e9 1e9
let density = inoise_spectrum
set low_density = $&density

* sigma from each density over the bandwidth 1/(2 T)
let high_sigma_uv = 1e6 * $high_density * sqrt(1 / (2 * $high_window))
let low_sigma_uv = 1e6 * $low_density * sqrt(1 / (2 * $low_window))
let worst = high_sigma_uv
if low_sigma_uv > worst
  let worst = low_sigma_uv
end
echo cm $&cmhigh_row window $high_window s tail $high_tail V dp $high_out V density $high_density V/rtHz sigma $&high_sigma_uv uV
echo cm $&cmlow_row window $low_window s tail $low_tail V dp $low_out V density $low_density V/rtHz sigma $&low_sigma_uv uV
echo noise_uv = $&worst

source benches/cpu_time.cmd
.endc
.end
