UMBRA bit cycle with a fixed input at the comparator

.param fsample=25e6
.param lsb={2*vref/256}
.param nlsb=1
.param vdiff={nlsb*lsb}
.param cm=0.5

* supplies and clock
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref_src vref_s 0 {vref}
rref vref_s vref 10
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 10n 100n)
rclk clk_src clk 50

* fixed differential input on the comparator, through the array it normally sees
vinp inp_s 0 {cm+vdiff/2}
vinn inn_s 0 {cm-vdiff/2}
rinp inp_s topp 50
rinn inn_s topn 50
xarrayp topp vref vref vref vref vref vref vref umbra_dac
xarrayn topn vref vref vref vref vref vref vref umbra_dac

* core
.include cells/umbra_dac_loop.sp
xcomparator topp topn cmp_en cmpp cmpn vdd 0 umbra_comparator
xreset cmpp cmpn startb finish 0 0 vdd 0 0 nodea cmp_en valid validb cmppb cmpnb vdd 0 umbra_reset_loop
xloop clk valid validb cmppb cmpnb nodea track trackb startb finish
+ botp1 botp2 botp3 botp4 botp5 botp6 botp7 botn1 botn2 botn3 botn4 botn5 botn6 botn7
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc vref vdd 0 umbra_dac_loop

* the drivers switch their own arrays, whose tops are held only by leakage
xloadp topl botp1 botp2 botp3 botp4 botp5 botp6 botp7 umbra_dac
xloadn topr botn1 botn2 botn3 botn4 botn5 botn6 botn7 umbra_dac
rholdp topl_b topl 1e9
rholdn topr_b topr 1e9
vholdp topl_b 0 0.5
vholdn topr_b 0 0.5
ctopl topl 0 30f
ctopr topr 0 30f

* sampler gates and output pins
ctrack track 0 20f
ctrackb trackb 0 20f
cd7 d7 0 20f
cd6 d6 0 20f
cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
ceoc eoc 0 20f

.control
save v(clk) v(cmp_en) v(topl) v(botp2)
set wr_singlescale
set wr_vecnames
tran 5p 50n 0 20p uic
rusage time
wrdata bitcycle_1.txt v(clk) v(cmp_en) v(topl) v(botp2)
alterparam nlsb = 64
reset
tran 5p 50n 0 20p uic
rusage time
wrdata bitcycle_64.txt v(clk) v(cmp_en) v(topl) v(botp2)
.endc
.end
