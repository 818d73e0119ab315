* chronosettle MDAC: the core with its bias generator
.include $ROOT/spice/core.sp
.subckt mdac vdd vss phi1 phi1e phi2 vinp vinn vcmi vcm vrefp vrefn sel1 sel2 sel3 sel4 sel5 sel6
+ amp_outp amp_outn vresp vresn clkc sump sumn cmc
xbias vdd vss vbp vbn vcp vboostp vboostn vref_cm bias
xcore vdd vss phi1 phi1e phi2 vinp vinn vcmi vcm vrefp vrefn sel1 sel2 sel3 sel4 sel5 sel6
+ amp_outp amp_outn vresp vresn clkc sump sumn cmc vbp vbn vcp vboostp vboostn vref_cm core
.ends mdac
