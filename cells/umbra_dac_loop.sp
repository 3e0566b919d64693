* umbra_dac_loop: eight bit slices and the control block
.subckt umbra_dac_loop clk valid validb cmppb cmpnb nodea track trackb startb finish p1
+ botp1 botp2 botp3 botp4 botp5 botp6 botp7 botn1 botn2 botn3 botn4 botn5 botn6 botn7
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc vref vdd vss

xcontrol clk bitp8 bitn8 track trackb start startb finish eoc_clk eoc_clkb eoc vdd vss umbra_control

* slice 1 takes startb in place of a previous p
xslice1 startb start p1 pb1 valid validb startb cmppb cmpnb nodea ctlp1 ctln1 bitp1 bitn1
+ botp1 botn1 eoc_clk eoc_clkb d7 vref vdd vss umbra_bit_slice
xslice2 p1 pb1 p2 pb2 valid validb startb cmppb cmpnb nodea ctlp2 ctln2 bitp2 bitn2
+ botp2 botn2 eoc_clk eoc_clkb d6 vref vdd vss umbra_bit_slice
xslice3 p2 pb2 p3 pb3 valid validb startb cmppb cmpnb nodea ctlp3 ctln3 bitp3 bitn3
+ botp3 botn3 eoc_clk eoc_clkb d5 vref vdd vss umbra_bit_slice
xslice4 p3 pb3 p4 pb4 valid validb startb cmppb cmpnb nodea ctlp4 ctln4 bitp4 bitn4
+ botp4 botn4 eoc_clk eoc_clkb d4 vref vdd vss umbra_bit_slice
xslice5 p4 pb4 p5 pb5 valid validb startb cmppb cmpnb nodea ctlp5 ctln5 bitp5 bitn5
+ botp5 botn5 eoc_clk eoc_clkb d3 vref vdd vss umbra_bit_slice
xslice6 p5 pb5 p6 pb6 valid validb startb cmppb cmpnb nodea ctlp6 ctln6 bitp6 bitn6
+ botp6 botn6 eoc_clk eoc_clkb d2 vref vdd vss umbra_bit_slice
xslice7 p6 pb6 p7 pb7 valid validb startb cmppb cmpnb nodea ctlp7 ctln7 bitp7 bitn7
+ botp7 botn7 eoc_clk eoc_clkb d1 vref vdd vss umbra_bit_slice
* the last decision switches no capacitor
xslice8 p7 pb7 p8 pb8 valid validb startb cmppb cmpnb nodea ctlp8 ctln8 bitp8 bitn8
+ botp8 botn8 eoc_clk eoc_clkb d0 vref vdd vss umbra_bit_slice

* valid, validb and node A run along all eight slices, and p from slice to slice
cwirea nodea vss 12f
cwirev valid vss 15f
cwirevb validb vss 15f
cwirecp cmppb vss 10f
cwirecn cmpnb vss 10f
cwirep1 p1 vss 4f
cwirep2 p2 vss 4f
cwirep3 p3 vss 4f
cwirep4 p4 vss 4f
cwirep5 p5 vss 4f
cwirep6 p6 vss 4f
cwirep7 p7 vss 4f
.ends umbra_dac_loop
