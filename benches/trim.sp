UMBRA reset window and bit cycle over the trim words

.param fsample=25e6
.param lsb={2*vref/256}
.param cm=0.5

* trim words 0 to 4 are one-hot, 5 has no bit set, 6 has trim0 and trim4 set
.param word=2
.param t0={(word==0 || word==6) ? 1 : 0}
.param t1={word==1 ? 1 : 0}
.param t2={word==2 ? 1 : 0}
.param t3={word==3 ? 1 : 0}
.param t4={(word==4 || word==6) ? 1 : 0}

* supplies and clock
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref_src vref_s 0 {vref}
rref vref_s vref 10
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 5n 100n)
rclk clk_src clk 50

* trim pins
vtrim0 trim0_s 0 {t0*vdd}
vtrim1 trim1_s 0 {t1*vdd}
vtrim2 trim2_s 0 {t2*vdd}
vtrim3 trim3_s 0 {t3*vdd}
vtrim4 trim4_s 0 {t4*vdd}
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k
rtrim4 trim4_s trim4 1k

* 1 LSB on the comparator, through the array it normally sees
* The inputs follow the common mode that monotonic switching gives the arrays,
* so each decision is made at its own common mode with the same difference, and
* the boost from slice 1 meets the first decision alone, as in a conversion.
binp inp_s 0 v = {cm+lsb/2} - (64*(2*{vref}-v(botp1)-v(botn1))+32*(2*{vref}-v(botp2)-v(botn2))+16*(2*{vref}-v(botp3)-v(botn3))+8*(2*{vref}-v(botp4)-v(botn4))+4*(2*{vref}-v(botp5)-v(botn5))+2*(2*{vref}-v(botp6)-v(botn6))+(2*{vref}-v(botp7)-v(botn7)))/256
binn inn_s 0 v = {cm-lsb/2} - (64*(2*{vref}-v(botp1)-v(botn1))+32*(2*{vref}-v(botp2)-v(botn2))+16*(2*{vref}-v(botp3)-v(botn3))+8*(2*{vref}-v(botp4)-v(botn4))+4*(2*{vref}-v(botp5)-v(botn5))+2*(2*{vref}-v(botp6)-v(botn6))+(2*{vref}-v(botp7)-v(botn7)))/256
rinp inp_s topp 50
rinn inn_s topn 50
xarrayp topp vref vref vref vref vref vref vref umbra_dac
xarrayn topn vref vref vref vref vref vref vref umbra_dac

.include benches/core.inc

.control
save v(clk) v(cmp_en) v(eoc)
set wr_singlescale
set wr_vecnames
foreach w 0 1 2 3 4 5 6
  alterparam word = $w
  reset
  tran 5p 38n 0 20p uic
  rusage time
  set record = trim_{$w}.txt
  wrdata $record v(clk) v(cmp_en) v(eoc)
end
.endc
.end
