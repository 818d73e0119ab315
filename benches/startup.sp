chronosettle startup: MDAC and its bias from a 2 us supply ramp with the clocks running
* The bias generator alone on a slow supply ramp is the bias_startup bench's.
.include $ROOT/spice/mdac.sp
.include $ROOT/benches/next_stage.sp

* MDAC supply ramps over 2 us
vsup vddsrc 0 pwl(0 0 2u {vdd})
rsup vddsrc vdd 0.2
.include $ROOT/benches/sources.inc
.include $ROOT/benches/phases.inc
.include $ROOT/benches/selects.inc

* D = +1 at 0.3 V: residue 0.4 V
vsrcp srcp 0 dc 1.0
vsrcn srcn 0 dc 0.7
vsel1 seld1 0 dc {vdd}
vsel2 seld2 0 dc {vdd}
vsel3 seld3 0 dc {vdd}
vsel4 seld4 0 dc {vdd}
vsel5 seld5 0 dc 0
vsel6 seld6 0 dc 0

xmdac vdd 0 phi1 phi1e phi2 vinp vinn vcmi vcm vrefp vrefn sel1 sel2 sel3 sel4 sel5 sel6
+ vresp vresn vresp vresn clkc sump sumn cmc mdac
xload vdd 0 vresp vresn phi2e vrefp vrefn vcm dsel botp botn topp topn next_stage

* KLU takes about 30% off the whole stage's transient against Sparse
.options klu

.control
save v(vinp) v(vinn) v(vrefp) v(vrefn) v(vresp) v(vresn) v(botp) v(botn) v(topp) v(topn)
tran 0.1n 14u 0 2n
let vin_pins = v(vinp) - v(vinn)
let vref_pins = v(vrefp) - v(vrefn)
let cm = (v(vresp) + v(vresn))/2
let bottoms = v(botp) - v(botn)
let tops = v(topp) - v(topn)
echo "" > startup_core.txt
let j = 0
while j < 70
  let t0 = j*200e-9
  let tsample = t0 + 93e-9
  let tlive = t0 + 193e-9
  let theld = t0 + 193.6e-9
  meas tran vin find vin_pins at=$&tsample
  meas tran vref find vref_pins at=$&tsample
  meas tran cmout find cm at=$&tlive
  meas tran bottom find bottoms at=$&theld
  meas tran top find tops at=$&theld
  let held = bottom - top
  echo "core $&theld $&vin $&vref $&cmout $&held" >> startup_core.txt
  let j = j + 1
end
echo "core_ramp_end 2e-6 core_end 14e-6" > post.txt
.endc
.end
