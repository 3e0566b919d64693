* umbra: 8-bit asynchronous SAR ADC macro
.subckt umbra vdd vss vref vinp vinn clk trim0 trim1 trim2 trim3 trim4 d7 d6 d5 d4 d3 d2 d1 d0 eoc

xsamplep vinp topp vinn track trackb vdd vss umbra_sampler
xsamplen vinn topn vinp track trackb vdd vss umbra_sampler

xdacp topp botp1 botp2 botp3 botp4 botp5 botp6 botp7 umbra_dac
xdacn topn botn1 botn2 botn3 botn4 botn5 botn6 botn7 umbra_dac

xcomparator topp topn cmp_en boost cmpp cmpn vdd vss umbra_comparator

xreset cmpp cmpn startb finish trim0 trim1 trim2 trim3 trim4 nodea cmp_en valid validb cmppb cmpnb
+ vdd vss umbra_reset_loop

xloop clk valid validb cmppb cmpnb nodea track trackb startb finish boost
+ botp1 botp2 botp3 botp4 botp5 botp6 botp7 botn1 botn2 botn3 botn4 botn5 botn6 botn7
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc vref vdd vss umbra_dac_loop

* top-plate routing from the arrays to the comparator
cwiretp topp vss 6f
cwiretn topn vss 6f
.ends umbra
