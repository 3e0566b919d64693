* Core under test with the DAC and the other slices as loads, for the bit-cycle decks

* core
.include cells/umbra_dac_loop.sp
xcomparator topp topn cmp_en boost cmpp cmpn vdd 0 umbra_comparator
xreset cmpp cmpn startb finish trim0 trim1 trim2 trim3 trim4 nodea cmp_en valid validb cmppb cmpnb
+ vdd 0 umbra_reset_loop
xloop clk valid validb cmppb cmpnb nodea track trackb startb finish boost
+ botp1 botp2 botp3 botp4 botp5 botp6 botp7 botn1 botn2 botn3 botn4 botn5 botn6 botn7
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc vref vdd 0 umbra_dac_loop

* switched arrays, tops held only by leakage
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
