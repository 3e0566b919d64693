sampler testbench: both sides on their DAC loads, near-Nyquist sine, DC steps, feedthrough, Cp

* The sine and feedthrough runs track for ttrack = 6.25 ns, the 40 MS/s track time,
* inside a 25 MS/s period, so the shorter track and the longer hold are both covered.
.param fsample=25e6 ttrack=6.25n tstart=10n
.param asine=0.8 fsine={7/16*fsample} astep=0
.param tflip={tstart+2/fsample+ttrack+15n}
.csparam tsine={tstart+16/fsample+10n} tsteps={tstart+7/fsample} tfeed={tstart+4/fsample+2n}

* supplies
vsupply vddsource 0 {vdd}
rsupply vddsource vdd 0.5
vreference vrefsource 0 {vref}
rreference vrefsource vref 10

* clock pad and the macro's own clock buffers, clk high tracks
vclock clocksource 0 pulse(0 {vdd} {tstart} 100p 100p {ttrack-100p} {1/fsample})
rclock clocksource clockpad 50
xcontrol clockpad 0 0 clk clkb start startb finish eoc_clk eoc_clkb eoc vdd 0 umbra_control
* clock routing to both samplers and the control logic
cwireclk clk 0 15f
cwireclkb clkb 0 15f

* inputs: sine plus DC step, each side through 50 Ohm
vsinep sinep 0 sin(0.5 {asine/2} {fsine} 0 0 30)
vstepp sourcep sinep pulse({-astep/2} {astep/2} {tflip} 1n 1n {2/fsample-1n} 1)
rsourcep sourcep inp 50
vsinen sinen 0 sin(0.5 {asine/2} {fsine} 0 0 210)
vstepn sourcen sinen pulse({astep/2} {-astep/2} {tflip} 1n 1n {2/fsample-1n} 1)
rsourcen sourcen inn 50

* samplers, vcp carries the AC drive for Cp and is 0 V otherwise
xsp inp topps inn clk clkb vdd 0 umbra_sampler
vcp topps topp dc 0 ac 0
xsn inn topn inp clk clkb vdd 0 umbra_sampler

* DAC arrays with every bottom plate at vref
xdacp topp vref vref vref vref vref vref vref umbra_dac
xdacn topn vref vref vref vref vref vref vref umbra_dac

* comparator input devices, 2 um2 of PMOS gate on each top plate
xcompp vdd topp vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcompn vdd topn vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* The top plates float in hold, and the operating point fails without a path to ground.
* 1 TOhm moves a held 2.6 pF plate by less than 1 uV in a hold.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
set noaskquit

* sine, 16 held samples after the dummy cycle
tran 50p $&tsine
wrdata sampler_sine.txt v(clk) v(clkb) v(vdd) v(inp) v(topp) v(xsp.gate) v(xsp.ctop) v(xsp.cbot) v(xsp.pgate) v(xsp.mid) v(xsp.hold) v(inn) v(topn) v(xsn.gate) v(xsn.ctop) v(xsn.cbot) v(xsn.pgate) v(xsn.mid) v(xsn.hold)

* DC full-scale steps, -0.9 V twice, +0.9 V twice, -0.9 V twice (differential)
rusage time
alterparam asine=0
alterparam astep=0.9
reset
tran 50p $&tsteps
wrdata sampler_dc.txt v(clk) v(clkb) v(vdd) v(inp) v(topp) v(xsp.gate) v(xsp.ctop) v(xsp.cbot) v(xsp.pgate) v(xsp.mid) v(xsp.hold) v(inn) v(topn) v(xsn.gate) v(xsn.ctop) v(xsn.cbot) v(xsn.pgate) v(xsn.mid) v(xsn.hold)

* full-scale 12.5 MHz for the off-state feedthrough
rusage time
alterparam asine=0.9
alterparam astep=0
alterparam fsine=12.5e6
reset
tran 50p $&tfeed
wrdata sampler_feed.txt v(clk) v(clkb) v(vdd) v(inp) v(topp) v(xsp.gate) v(xsp.ctop) v(xsp.cbot) v(xsp.pgate) v(xsp.mid) v(xsp.hold) v(inn) v(topn) v(xsn.gate) v(xsn.ctop) v(xsn.cbot) v(xsn.pgate) v(xsn.mid) v(xsn.hold)

* Cp of one sampler on its top plate, off, everything at 0.5 V
rusage time
alterparam asine=0
reset
alter vcp acmag=1
ac lin 1 10e6 10e6
let cp = 1e15*imag(-i(vcp)/v(topps))/(2*pi*10e6)
echo "cp_ff = $&cp"

rusage time
.endc

.end
