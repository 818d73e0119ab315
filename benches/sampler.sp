* sampler: switches and capacitor array, no amplify phase
.param thold=94.8n amp=0 offs=0.4
vsup vdd 0 {vdd}

* clocks through 200 ohm, phase 2 kept low
vph1 p1s 0 pulse(0 {vdd} 0 0.2n 0.2n {thold} 200n)
vph1e p1es 0 pulse(0 {vdd} 0 0.2n 0.2n {thold-2n} 200n)
rph1 p1s phi1 200
rph1e p1es phi1e 200
vph2 phi2 0 0

* input through 50 ohm a side
vip ips 0 sin({0.85+offs} {amp} 1meg 0 0 0)
vin ins 0 sin({0.85-offs} {amp} 1meg 0 0 180)
rip ips vinp 50
rin ins vinn 50

* references through 10 ohm
vcmi cmis 0 0.4
rcmi cmis vcmi 10
vrp rps 0 1.25
rrp rps vrefp 10
vrn rns 0 0.45
rrn rns vrefn 10

* selects from standard cells, op-amp outputs held at vcm
vsh selh 0 {vdd}
vsl sell 0 0
vout vos 0 0.85
rop vos aoutp 1k
ron vos aoutn 1k

xsw vdd 0 phi1 phi1e phi2 vinp vinn vcmi vrefp vrefn selh selh selh sell sell sell
+ sump sumn bfp bfn bp1 bp2 bp3 bp4 bp5 bp6 bn1 bn2 bn3 bn4 bn5 bn6 aoutp aoutn aoutp aoutn
+ clkc ph1d ph2d switches
xcap 0 sump sumn bfp bp1 bp2 bp3 bp4 bp5 bp6 bfn bn1 bn2 bn3 bn4 bn5 bn6 cap_array

* estimated comparator and CMFB clock loads
cclkc clkc 0 100f
cph1d ph1d 0 20f
cph2d ph2d 0 20f

* bottom plates start at the opposite end of the range, top plates off vcmi
.ic v(bp1)=0.45 v(bp2)=0.45 v(bp3)=0.45 v(bp4)=0.45 v(bp5)=0.45 v(bp6)=0.45 v(bfp)=0.45
.ic v(bn1)=1.25 v(bn2)=1.25 v(bn3)=1.25 v(bn4)=1.25 v(bn5)=1.25 v(bn6)=1.25 v(bfn)=1.25
.ic v(sump)=0.6 v(sumn)=0.6

.control
* top plates settle with a full-scale DC input
tran 0.05n 94n
meas tran sump_v find v(sump) at=93n
meas tran sumn_v find v(sumn) at=93n
meas tran vcmi_v find v(vcmi) at=93n
echo "sump $&sump_v sumn $&sumn_v vcmi $&vcmi_v" > post.txt

* Continuous tracking of a 1 MHz tone at -0.5 dBFS. The charge-weighted
* voltage across each side's capacitors is compared with the source over two
* whole periods after the start-up has died out.
alterparam thold=10u
alterparam amp=0.38
alterparam offs=0
reset
tran 0.2n 2.5u 0.5u 0.2n
let vcp = (2 * v(bfp) + v(bp1) + v(bp2) + v(bp3) + v(bp4) + v(bp5) + v(bp6)) / 8 - v(sump)
let vcn = (2 * v(bfn) + v(bn1) + v(bn2) + v(bn3) + v(bn4) + v(bn5) + v(bn6)) / 8 - v(sumn)
let vcap = vcp - vcn
let vsrc = v(ips) - v(ins)
linearize vcap vsrc
wrdata sampler.txt vsrc vcap
.endc
.end
