UMBRA bit slice: decision latch resolve time with a small input

* The losing comparator output falls only {skew} after the winning one, so both
* latch inputs rise and the latch must resolve the small head start itself.
.param skew=10p
.param tdecide=3n

* supplies
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vvref vref_src 0 {vref}
rvref vref_src vref 10

* track, then the previous slice hands over its pointer
* Track starts at once, because pout takes about 1 ns to set at ss_cold and the
* next slice's latch is reset only once it has.
vstart start_s 0 pwl(0 {vdd} 50p {vdd} 100p 0)
xstartp startb start_s vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xstartn startb start_s 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
vprev prev_s 0 pwl(0 0 1.5n 0 1.55n {vdd})
xprevp pin prev_s vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprevn pin prev_s 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xprevbp pinb pin vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprevbn pinb pin 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* valid low, output flip-flop closed
rvalid valid 0 1k
rvalidb validb vdd 1k
reoc eoc_clk 0 1k
reocb eoc_clkb vdd 1k

* comparator outputs and the reset loop's inverters
vcmpn cmpn_s 0 pwl(0 {vdd} {tdecide} {vdd} {tdecide+100p} 0)
vcmpp cmpp_s 0 pwl(0 {vdd} {tdecide+skew} {vdd} {tdecide+skew+100p} 0)
xcnp cmpnb cmpn_s vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcnn cmpnb cmpn_s 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcpp cmppb cmpp_s vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcpn cmppb cmpp_s 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* node A pull-up, off before the decision
vpull pull_s 0 pwl(0 0 2.5n 0 2.55n {vdd})
xpull nodea pull_s vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xstop nodea 0 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* device under test and the next slice
xdut pin pinb pout poutb valid validb startb cmppb cmpnb nodea ctlp ctln bitp bitn
+ botp botn eoc_clk eoc_clkb dout vref vdd 0 umbra_bit_slice
xnext pout poutb pout2 poutb2 valid validb startb cmppb cmpnb nodea ctlp2 ctln2 bitp2 bitn2
+ botp2 botn2 eoc_clk eoc_clkb dout2 vref vdd 0 umbra_bit_slice

* loads: the MSB bottom plates, six more done devices, the cmp_en buffer and wires
cbotp botp 0 1.28p
cbotn botn 0 1.28p
cbotp2 botp2 0 1.28p
cbotn2 botn2 0 1.28p
cdout dout 0 20f
cdout2 dout2 0 20f
xdone1 nodea 0 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdone2 nodea 0 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdone3 nodea 0 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdone4 nodea 0 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdone5 nodea 0 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdone6 nodea 0 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xenbp enb nodea vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xenbn enb nodea 0 0 sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
cenb enb 0 10f
cwirea nodea 0 12f
cwirecp cmppb 0 10f
cwirecn cmpnb 0 10f
cwirep pout 0 4f
cwirep2 pout2 0 4f

.control
save cmpnb cmppb nodea bitp bitn ctlp ctln vdd_src
tran 1p 4.5n 0 5p
let half = v(vdd_src)[0] / 2
let tin = -1
let tdone = -1
meas tran tin when v(cmpnb)=$&half rise=1
* Only the last fall of node A counts, and node A must be high before the
* decision, because the next slice's latch can come up set and pull node A
* until its reset arrives.
meas tran tdone when v(nodea)=$&half fall=last
meas tran nodea_before find v(nodea) at=2.9n
let tlatch = -1
let tbit = -1
meas tran tlatch when v(ctlp)=$&half fall=1
meas tran tbit when v(bitp)=$&half rise=1
let latch_ps = (tlatch - tin) * 1e12
let bit_ps = (tbit - tin) * 1e12
echo from cmpnb at vdd/2: ctlp at vdd/2 after $&latch_ps ps, bitp after $&bit_ps ps
meas tran bitp_end find v(bitp) at=4.4n
meas tran bitn_end find v(bitn) at=4.4n
meas tran ctlp_start find v(ctlp) at=2.9n
meas tran ctln_start find v(ctln) at=2.9n
echo latch before the decision ctlp $&ctlp_start ctln $&ctln_start
echo bits at the end bitp $&bitp_end bitn $&bitn_end
if tin > 0 and tdone > tin and nodea_before > half and bitp_end > half and bitn_end < half
  let resolve_ns = (tdone - tin) * 1e9
else
  let resolve_ns = 99
end
echo resolve_ns = $&resolve_ns
source benches/cpu_time.cmd
.endc
.end
