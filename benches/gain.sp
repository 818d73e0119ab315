chronosettle gain: MDAC with forced selects, chord of every code over its full residue span and each DAC step
.include $ROOT/spice/mdac.sp
.include $ROOT/benches/next_stage.sp

* stimulus period=200n vcm=0.85
* warm-up
* stimulus vin = 0.0 0.0
* stimulus codes = 3 3
* chord ends: low then high for D = -3 .. +3
* stimulus vin = -0.8 -0.4 -0.6 -0.2 -0.4 0.0 -0.2 0.2 0.0 0.4 0.2 0.6 0.4 0.8
* stimulus codes = 0 0 1 1 2 2 3 3 4 4 5 5 6 6
* one code up at the top end of each chord
* stimulus vin = -0.4 -0.2 0.0 0.2 0.4 0.6
* stimulus codes = 1 2 3 4 5 6

.include $ROOT/benches/supply.inc
.include $ROOT/benches/sources.inc

.include $ROOT/benches/phases.inc

.include $ROOT/benches/selects.inc
* begin generated stimulus (benches/stimulus.py)
vsrcp srcp 0 pwl(0.000n 0.85 350.000n 0.85 352.000n 0.45 550.000n 0.45 552.000n 0.65 750.000n 0.65 752.000n 0.55 950.000n 0.55
+ 952.000n 0.75 1150.000n 0.75 1152.000n 0.65 1350.000n 0.65 1352.000n 0.85 1550.000n 0.85 1552.000n 0.75 1750.000n 0.75
+ 1752.000n 0.95 1950.000n 0.95 1952.000n 0.85 2150.000n 0.85 2152.000n 1.05 2350.000n 1.05 2352.000n 0.95 2550.000n 0.95
+ 2552.000n 1.15 2750.000n 1.15 2752.000n 1.05 2950.000n 1.05 2952.000n 1.25 3150.000n 1.25 3152.000n 0.65 3350.000n 0.65
+ 3352.000n 0.75 3550.000n 0.75 3552.000n 0.85 3750.000n 0.85 3752.000n 0.95 3950.000n 0.95 3952.000n 1.05 4150.000n 1.05
+ 4152.000n 1.15)
vsrcn srcn 0 pwl(0.000n 0.85 350.000n 0.85 352.000n 1.25 550.000n 1.25 552.000n 1.05 750.000n 1.05 752.000n 1.15 950.000n 1.15
+ 952.000n 0.95 1150.000n 0.95 1152.000n 1.05 1350.000n 1.05 1352.000n 0.85 1550.000n 0.85 1552.000n 0.95 1750.000n 0.95
+ 1752.000n 0.75 1950.000n 0.75 1952.000n 0.85 2150.000n 0.85 2152.000n 0.65 2350.000n 0.65 2352.000n 0.75 2550.000n 0.75
+ 2552.000n 0.55 2750.000n 0.55 2752.000n 0.65 2950.000n 0.65 2952.000n 0.45 3150.000n 0.45 3152.000n 1.05 3350.000n 1.05
+ 3352.000n 0.95 3550.000n 0.95 3552.000n 0.85 3750.000n 0.85 3752.000n 0.75 3950.000n 0.75 3952.000n 0.65 4150.000n 0.65
+ 4152.000n 0.55)
vsel1 seld1 0 pwl(0.000n {vdd} 420.000n {vdd} 420.200n 0 820.000n 0 820.200n {vdd})
vsel2 seld2 0 pwl(0.000n {vdd} 420.000n {vdd} 420.200n 0 1220.000n 0 1220.200n {vdd} 3220.000n {vdd} 3220.200n 0 3420.000n 0
+ 3420.200n {vdd})
vsel3 seld3 0 pwl(0.000n {vdd} 420.000n {vdd} 420.200n 0 1620.000n 0 1620.200n {vdd} 3220.000n {vdd} 3220.200n 0 3620.000n 0
+ 3620.200n {vdd})
vsel4 seld4 0 pwl(0.000n 0 2020.000n 0 2020.200n {vdd} 3220.000n {vdd} 3220.200n 0 3820.000n 0 3820.200n {vdd})
vsel5 seld5 0 pwl(0.000n 0 2420.000n 0 2420.200n {vdd} 3220.000n {vdd} 3220.200n 0 4020.000n 0 4020.200n {vdd})
vsel6 seld6 0 pwl(0.000n 0 2820.000n 0 2820.200n {vdd} 3220.000n {vdd} 3220.200n 0 4220.000n 0 4220.200n {vdd})
* end generated stimulus

xmdac vdd 0 phi1 phi1e phi2 vinp vinn vcmi vcm vrefp vrefn sel1 sel2 sel3 sel4 sel5 sel6
+ vresp vresn vresp vresn clkc sump sumn cmc mdac
xload vddload 0 vresp vresn phi2e vrefp vrefn vcm dsel botp botn topp topn next_stage

* KLU takes about 30% off the whole stage's transient against Sparse
.options klu

.control
save v(vinp) v(vinn) v(vrefp) v(vrefn) v(botp) v(botn) v(topp) v(topn) v(vresp) v(vresn) v(vcm)
tran 0.1n 4.4u 0 0.5n
let vin_pins = v(vinp) - v(vinn)
let vref_pins = v(vrefp) - v(vrefn)
let bottoms = v(botp) - v(botn)
let tops = v(topp) - v(topn)
let cm_error = (v(vresp) + v(vresn))/2 - v(vcm)
let cm_worst = 0
let period = 200e-9
compose codes values 0 0 1 1 2 2 3 3 4 4 5 5 6 6 1 2 3 4 5 6
echo "" > gain.txt
let j = 0
while j < 20
  let t0 = (j + 2)*period
  let tsample = t0 + 93e-9
  let theld = t0 + 193.6e-9
  let code = codes[j]
  meas tran vin find vin_pins at=$&tsample
  meas tran vref find vref_pins at=$&tsample
  meas tran bottom find bottoms at=$&theld
  meas tran top find tops at=$&theld
  let tlive = t0 + 192.5e-9
  meas tran cm find cm_error at=$&tlive
  if abs(cm) > cm_worst
    let cm_worst = abs(cm)
  end
  let held = bottom - top
  if j >= 14
    echo "step $&code $&vin $&vref $&held" >> gain.txt
  else
    if j % 2 = 0
      echo "low $&code $&vin $&vref $&held" >> gain.txt
    else
      echo "high $&code $&vin $&vref $&held" >> gain.txt
    end
  end
  let j = j + 1
end

* residue common mode against vcm at the end of amplify, worst conversion
let output_cm_error_mv = 1000*cm_worst
echo "output_cm_error_mv = $&output_cm_error_mv"
.endc
.end
