* MDAC held in amplify for small-signal runs: phases at their dc values, D = 0, input at mid scale
.include $ROOT/spice/mdac.sp
.include $ROOT/benches/next_stage.sp
.include $ROOT/benches/supply.inc
.include $ROOT/benches/sources.inc
.include $ROOT/benches/phases.inc
.include $ROOT/benches/selects.inc
vsrcp srcp 0 dc 0.85 ac 1
vsrcn srcn 0 dc 0.85
vsel1 seld1 0 dc {vdd}
vsel2 seld2 0 dc {vdd}
vsel3 seld3 0 dc {vdd}
vsel4 seld4 0 dc 0
vsel5 seld5 0 dc 0
vsel6 seld6 0 dc 0

xmdac vdd 0 phi1 phi1e phi2 vinp vinn vcmi vcm vrefp vrefn sel1 sel2 sel3 sel4 sel5 sel6
+ amp_outp amp_outn vresp vresn clkc sump sumn cmc mdac
xload vddload 0 vresp vresn phi2e vrefp vrefn vcm dsel botp botn topp topn next_stage

* Tian's probes between the op-amp outputs and the residue nodes
vxp vresp amp_outp dc 0 ac 0
vxn vresn amp_outn dc 0 ac 0
ixp 0 vresp dc 0 ac 0
ixn 0 vresn dc 0 ac 0

* Bench-only DC paths for the nodes that only capacitors reach in amplify, each behind 1 GOhm.
* At 85 C the off switches leak about 0.2 pA, which across 1 TOhm moved the summing nodes by 0.2 V;
* 1 GOhm keeps that below 1 mV and puts the paths' pole near 640 Hz, far below the loop's crossing.
* Each summing node sits vcm - vcmi below its output. The CMFB control node sits at its end-of-phi1
* level plus the outputs' common-mode error, as the charged sense caps put it, so the common-mode
* loop stays closed at DC. The level is measured by a short transient first.
rdcp vresp dcp 1e9 noisy=0
vdcp dcp sump dc 0.45
rdcn vresn dcn 1e9 noisy=0
vdcn dcn sumn dc 0.45
rcmsp vresp cmsense 1e9 noisy=0
rcmsn vresn cmsense 1e9 noisy=0
vcmchold cmsense cmcdc dc 0.1
rcmc cmcdc cmc 1e9 noisy=0

* The flip-around switches are bootstrapped: in a transient their MIM holds about 0.82 vdd from gate
* to residue, which an operating point cannot keep, so each gate gets that level behind 100 MOhm.
* The capacitor's top plate is xbootfp.top in the schematic and xbootfp_top in the extracted
* switches, and a bench line is not renamed with them, so each name gets its own path. The one that
* names no net of the run only loads its source.
vbootfp bootfp vresp dc {0.82*vdd}
rbootfp bootfp xmdac.xcore.xswitches.xbootfp.top 1e8 noisy=0
rbootfpx bootfp xmdac.xcore.xswitches.xbootfp_top 1e8 noisy=0
vbootfn bootfn vresn dc {0.82*vdd}
rbootfn bootfn xmdac.xcore.xswitches.xbootfn.top 1e8 noisy=0
rbootfnx bootfn xmdac.xcore.xswitches.xbootfn_top 1e8 noisy=0
