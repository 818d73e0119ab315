* chronosettle stage: MDAC, sub-ADC and encoder
.include $ROOT/spice/mdac.sp
.include $ROOT/spice/subadc.sp
.include $ROOT/build/encoder/encoder.sp
.subckt stage vdd vss phi1 phi1e phi2 rst_n vinp vinn vcmi vcm vrefp vrefn vresp vresn code0 code1 code2
xmdac vdd vss phi1 phi1e phi2 vinp vinn vcmi vcm vrefp vrefn sel1 sel2 sel3 sel4 sel5 sel6
+ vresp vresn vresp vresn clkc sump sumn cmc mdac
xsubadc vdd vss clkc vinp vinn vrefp vrefn t1 t2 t3 t4 t5 t6 subadc
xencoder vdd vss phi2 rst_n t1 t2 t3 t4 t5 t6 sel1 sel2 sel3 sel4 sel5 sel6 code0 code1 code2 encoder

* estimated wire load between the blocks
cwclkc clkc vss 5f
cwt1 t1 vss 3f
cwt2 t2 vss 3f
cwt3 t3 vss 3f
cwt4 t4 vss 3f
cwt5 t5 vss 3f
cwt6 t6 vss 3f
cwsel1 sel1 vss 5f
cwsel2 sel2 vss 5f
cwsel3 sel3 vss 5f
cwsel4 sel4 vss 5f
cwsel5 sel5 vss 5f
cwsel6 sel6 vss 5f
.ends stage
