op-amp DC differential gain across the output swing
* The op-amp runs open loop with its own bias block. Two bench servos hold the operating point:
* one sets the differential input so that outp - outn sits at the target, the other drives cmc
* so that the output common mode sits at 0.85 V. Both reach the op-amp through 1 GOhm into 1 kF,
* so they are fixed at the 1 Hz where the gain is read.

vamp vdda 0 {vdd}
vbias vddb 0 {vdd}
xbias vddb 0 vbp vbn vcp vboostp vboostn vref_cm bias
xamp vdda 0 inp inn outp outn cmc vbp vbn vcp vboostp vboostn opamp

* input common mode at vcmi
vcmi vcmi 0 0.4
vtarget target 0 0

* differential servo: outp falls when inp rises
bdiff diffset 0 v = 30 * (v(outp) - v(outn) - v(target))
rdiff diffset diffhold 1e9
cdiff diffhold 0 1e3
einp inpdc vcmi diffhold 0 0.5
vacp inp inpdc dc 0 ac 0.5
einn inndc vcmi diffhold 0 -0.5
vacn inn inndc dc 0 ac 0.5 180

* common-mode servo on cmc
bcm cmset 0 v = v(vref_cm) + 10 * ((v(outp) + v(outn)) / 2 - 0.85)
rcm cmset cmhold 1e9
ccm cmhold 0 1e3
rcmc cmhold cmc 1

.control
alter vtarget dc = -0.8
ac lin 1 1 1
let gain = db(v(outp) - v(outn))
set gain_low = $&gain

alter vtarget dc = 0
ac lin 1 1 1
let gain = db(v(outp) - v(outn))
set gain_mid = $&gain
op
let iamp = -i(vamp) * 1e3
set opamp_current = $&iamp

alter vtarget dc = 0.8
ac lin 1 1 1
let gain = db(v(outp) - v(outn))
set gain_high = $&gain

echo "gain_low_db = $gain_low"
echo "gain_mid_db = $gain_mid"
echo "gain_high_db = $gain_high"
echo "opamp_current_ma = $opamp_current"
.endc
.end
