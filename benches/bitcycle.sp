UMBRA bit cycle with a fixed input at the comparator

.csparam cycle_runs=2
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

* differential input on the comparator, through the array it normally sees
* The inputs follow the common mode that monotonic switching gives the arrays,
* so each decision is made at its own common mode with the same difference, and
* the boost from slice 1 meets the first decision alone, as in a conversion.
binp inp_s 0 v = {cm+vdiff/2} - (64*(2*{vref}-v(botp1)-v(botn1))+32*(2*{vref}-v(botp2)-v(botn2))+16*(2*{vref}-v(botp3)-v(botn3))+8*(2*{vref}-v(botp4)-v(botn4))+4*(2*{vref}-v(botp5)-v(botn5))+2*(2*{vref}-v(botp6)-v(botn6))+(2*{vref}-v(botp7)-v(botn7)))/256
binn inn_s 0 v = {cm-vdiff/2} - (64*(2*{vref}-v(botp1)-v(botn1))+32*(2*{vref}-v(botp2)-v(botn2))+16*(2*{vref}-v(botp3)-v(botn3))+8*(2*{vref}-v(botp4)-v(botn4))+4*(2*{vref}-v(botp5)-v(botn5))+2*(2*{vref}-v(botp6)-v(botn6))+(2*{vref}-v(botp7)-v(botn7)))/256
rinp inp_s topp 50
rinn inn_s topn 50
xarrayp topp vref vref vref vref vref vref vref umbra_dac
xarrayn topn vref vref vref vref vref vref vref umbra_dac

* default trim
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vtrim4 trim4 0 0

.include benches/core.inc

.control
save v(clk) v(cmp_en) v(eoc) v(topl) v(botp2) v(cmpp) v(cmpn)
set wr_singlescale
set wr_vecnames
tran 5p 50n 0 20p uic
rusage time
wrdata bitcycle_1.txt v(clk) v(cmp_en) v(eoc) v(topl) v(botp2) v(cmpp) v(cmpn)

* A copy of this deck with a later .csparam cycle_runs=1 stops after 1 LSB.
if cycle_runs > 1
  alterparam nlsb = 64
  reset
  tran 5p 50n 0 20p uic
  rusage time
  wrdata bitcycle_64.txt v(clk) v(cmp_en) v(eoc) v(topl) v(botp2)
end
.endc
.end
