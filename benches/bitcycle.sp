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

* fixed differential input on the comparator, through the array it normally sees
vinp inp_s 0 {cm+vdiff/2}
vinn inn_s 0 {cm-vdiff/2}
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
