chronosettle settle: worst amplify step, input 100 mV inside a threshold decided one code away
.include $ROOT/spice/mdac.sp
.include $ROOT/benches/next_stage.sp

* Two warm-up conversions at mid scale, then 0.4 V decided as D = +3 (the ideal code is +2): the residue
* ends at -0.8 V while the next stage still holds +0.8 V from its own DAC. The band-limit capacitors, Cf
* and the CMFB absorb most of the next stage's charge, so the step seen at the residue is about 0.87 V
* (settle_largest_error_v at ss), not the 1.3 V that the two end levels suggest.
* Its amplify phase runs 1 us so that the final value is taken 990 ns after phi2 rises.
* stimulus period=200n vcm=0.85
* stimulus vin = 0.0 0.0 0.4
* stimulus codes = 3 3 6

.include $ROOT/benches/supply.inc
.include $ROOT/benches/sources.inc

vphi1 phi1src 0 pwl(0 0 0.2n {vdd} 94.9n {vdd} 95.1n 0 199.9n 0 200.1n {vdd} 294.9n {vdd} 295.1n 0
+ 399.9n 0 400.1n {vdd} 494.9n {vdd} 495.1n 0)
rphi1 phi1src phi1 200
vphi1e phi1esrc 0 pwl(0 0 0.2n {vdd} 92.9n {vdd} 93.1n 0 199.9n 0 200.1n {vdd} 292.9n {vdd} 293.1n 0
+ 399.9n 0 400.1n {vdd} 492.9n {vdd} 493.1n 0)
rphi1e phi1esrc phi1e 200
vphi2 phi2src 0 pwl(0 0 99.9n 0 100.1n {vdd} 194.9n {vdd} 195.1n 0 299.9n 0 300.1n {vdd} 394.9n {vdd} 395.1n 0
+ 499.9n 0 500.1n {vdd})
rphi2 phi2src phi2 200
vphi2e phi2esrc 0 pwl(0 0 99.9n 0 100.1n {vdd} 192.9n {vdd} 193.1n 0 299.9n 0 300.1n {vdd} 392.9n {vdd} 393.1n 0
+ 499.9n 0 500.1n {vdd})
rphi2e phi2esrc phi2e 200
vdsel dsel 0 {vdd}

.include $ROOT/benches/selects.inc
* begin generated stimulus (benches/stimulus.py)
vsrcp srcp 0 pwl(0.000n 0.85 350.000n 0.85 352.000n 1.05)
vsrcn srcn 0 pwl(0.000n 0.85 350.000n 0.85 352.000n 0.65)
vsel1 seld1 0 pwl(0.000n {vdd} 200.000n {vdd})
vsel2 seld2 0 pwl(0.000n {vdd} 200.000n {vdd})
vsel3 seld3 0 pwl(0.000n {vdd} 200.000n {vdd})
vsel4 seld4 0 pwl(0.000n 0 420.000n 0 420.200n {vdd})
vsel5 seld5 0 pwl(0.000n 0 420.000n 0 420.200n {vdd})
vsel6 seld6 0 pwl(0.000n 0 420.000n 0 420.200n {vdd})
* end generated stimulus

xmdac vdd 0 phi1 phi1e phi2 vinp vinn vcmi vcm vrefp vrefn sel1 sel2 sel3 sel4 sel5 sel6
+ vresp vresn vresp vresn clkc sump sumn cmc mdac
xload vddload 0 vresp vresn phi2e vrefp vrefn vcm dsel botp botn topp topn next_stage

* KLU takes about 30% off the whole stage's transient against Sparse
.options klu

.control
save v(vresp) v(vresn)
tran 0.05n 1.5u 0 0.1n
let vres = v(vresp) - v(vresn)
let start = 500e-9
let band = 1.6e-3
meas tran final find vres at=1490e-9
echo "start $&start" > post.txt
echo "band $&band" >> post.txt
echo "final $&final" >> post.txt
wrdata settle.txt vres
.endc
.end
