* input switch on-resistance over the input range
vsup vdd 0 {vdd}

* phase 1 and the top-plate clock held high, phase 2 low
vph1 p1s 0 pulse(0 {vdd} 1n 0.2n 0.2n 10u 20u)
rph1 p1s phi1 200
rph1e p1s phi1e 200
vph2 phi2 0 0

* Input ramps slowly over the range while the switch tracks. The seven bottom
* plates of the positive side are strapped and draw 80 uA, so the drop across
* the combined switch gives the resistance that the side's 1 pF sees.
vip vinp 0 pwl(0 0.45 50n 0.45 1.05u 1.25 1.2u 1.25)
vin vinn 0 0.85
iload bot 0 pwl(0 0 20n 0 25n 80u)
vcmi vcmi 0 0.4
vrp vrefp 0 1.25
vrn vrefn 0 0.45
vsel sel 0 0
vout aout 0 0.85

xsw vdd 0 phi1 phi1e phi2 vinp vinn vcmi vrefp vrefn sel sel sel sel sel sel
+ sump sumn bot bfn bot bot bot bot bot bot bn1 bn2 bn3 bn4 bn5 bn6 aout aout aout aout
+ clkc ph1d ph2d switches

.control
tran 1n 1.1u
let ron = (v(vinp) - v(bot)) / 80u
meas tran rmin min ron from=50n to=1.05u
meas tran rmax max ron from=50n to=1.05u
let r_min_ohm = rmin
let r_max_ohm = rmax
let tracking_error = 2 * pi * 1e6 * rmax * 1p * (rmax - rmin) / rmax
echo "r_min_ohm = $&r_min_ohm"
echo "r_max_ohm = $&r_max_ohm"
echo "tracking_error = $&tracking_error"
.endc
.end
