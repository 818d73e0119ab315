CMFB block: output common-mode error left by the clamp release
* cm_error_mv = |cmc 30 ns after the release - cmc 1 ns before it| / g, in mV, where g is the
* cmc response to a 10 mV output common-mode step later in the same amplify phase. This is
* the output common-mode shift that the op-amp must make to bring cmc back to vref_cm.

* supply and levels through their source impedance
vsup vddsrc 0 {vdd}
rsup vddsrc vdd 0.2
vcm_src vcmsrc 0 0.85
rvcm vcmsrc vcm 10

* vref_cm from the bias replica, taken as 0.75 V behind 5 kOhm (an operating point of the bias
* schematic alone gives 0.71 V at ff, 0.75 V at tt and 0.79 V at ss)
vref_src vrefsrc 0 0.75
rvref vrefsrc vref_cm 5k

* op-amp outputs at 0.85 V through a few kOhm, with a 10 mV common-mode step at 340 ns
vout_src outsrc 0 pwl(0 0.85 340n 0.85 341n 0.86)
rout_p outsrc senp 3k
rout_n outsrc senn 3k

* load of the op-amp's two cmc sinks (w = 20, l = 0.5 each)
cload_cmc cmc 0 120f

* ph2 from the bench: 0.2 ns edges behind 200 Ohm, amplify from 100 to 195 ns and 300 to 395 ns
vph1 ph1src 0 pulse(0 {vdd} 0 0.2n 0.2n 94.8n 200n)
rph1 ph1src ph1 200
vph2 ph2src 0 pulse(0 {vdd} 99.9n 0.2n 0.2n 94.9n 200n)
rph2 ph2src ph2 200

xdut vdd 0 senp senn vcm vref_cm cmc ph1 ph2 cmfb

.control
tran 5p 380n 0 10p

* the second release is judged, the first is a warm-up
meas tran supply find v(vdd) at=50n
let half = supply / 2
meas tran t_open when v(ph2)=$&half rise=2
let t_before = t_open - 1n
let t_after = t_open + 30n
meas tran cmc_before find v(cmc) at=$&t_before
meas tran cmc_after find v(cmc) at=$&t_after
meas tran vref_held find v(vref_cm) at=$&t_before
meas tran cmc_pre_step find v(cmc) at=339n
meas tran cmc_post_step find v(cmc) at=370n

let gain = (cmc_post_step - cmc_pre_step) / 0.01
let error = 1000 * abs(cmc_after - cmc_before) / gain

* the clamp must have held cmc and released it, or the figure means nothing
if abs(cmc_before - vref_held) > 2e-3
  let error = 999
end
if gain < 0.3
  let error = 999
end
if gain > 1.02
  let error = 999
end

let step_mv = 1000 * (cmc_after - cmc_before)
echo "cm_error_mv = $&error"
echo "cmc_step_mv = $&step_mv"
echo "cmc_gain = $&gain"
.endc
.end
