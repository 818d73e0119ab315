* chronosettle MDAC core: sampling switches, capacitor array, op-amp and CMFB
* The op-amp's outputs leave as amp_outp/amp_outn; Cf, the CMFB and the load sit on vresp/vresn.
.subckt core vdd vss phi1 phi1e phi2 vinp vinn vcmi vcm vrefp vrefn sel1 sel2 sel3 sel4 sel5 sel6
+ amp_outp amp_outn vresp vresn clkc sump sumn cmc vbp vbn vcp vboostp vboostn vref_cm
xswitches vdd vss phi1 phi1e phi2 vinp vinn vcmi vrefp vrefn sel1 sel2 sel3 sel4 sel5 sel6
+ sump sumn bfp bfn bp1 bp2 bp3 bp4 bp5 bp6 bn1 bn2 bn3 bn4 bn5 bn6 amp_outp amp_outn vresp vresn
+ clkc ph1d ph2d switches
xcaps vss sump sumn bfp bp1 bp2 bp3 bp4 bp5 bp6 bfn bn1 bn2 bn3 bn4 bn5 bn6 cap_array

* outp falls when inp rises, so the positive side's summing node drives inp
xopamp vdd vss sump sumn amp_outp amp_outn cmc vbp vbn vcp vboostp vboostn opamp
xcmfb vdd vss vresp vresn vcm vref_cm cmc ph1d ph2d cmfb

* estimated wire load between the blocks
cwph1d ph1d vss 5f
cwph2d ph2d vss 5f
cwvresp vresp vss 5f
cwvresn vresn vss 5f
cwampp amp_outp vss 3f
cwampn amp_outn vss 3f
.ends core
