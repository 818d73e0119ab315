chronosettle noise: amplify-phase op-amp noise at the residue, with the sampling kT/C added in post
.include $ROOT/benches/amplify.inc

* A second capacitor array of this run's corner gives Cs,tot for the kT/C term: every bottom plate
* is driven and the summing nodes are held, so only the plate-to-plate capacitance carries current.
xcsense 0 csump csumn cdrive cdrive cdrive cdrive cdrive cdrive cdrive cdrive cdrive cdrive cdrive cdrive cdrive cdrive cap_array
vcsump csump 0 dc 0
vcsumn csumn 0 dc 0
vcdrive cdrive 0 dc 0.85 ac 0

.control
tran 0.1n 600n 0 0.5n
meas tran cmclevel find v(cmc) at=594e-9
let cmcoffset = 0.85 - cmclevel
set cmchold = "$&cmclevel"
alter vcmchold dc = $&cmcoffset
option gmin=1e-15
alter vcdrive ac = 1
ac lin 1 1e6 1e6
let cs_total = (mag(i(vcsump)) + mag(i(vcsumn)))/(2*2*pi*1e6)
set cs_total = "$&cs_total"
alter vcdrive ac = 0
op
let outp = v(amp_outp)
let outn = v(amp_outn)
let sump = v(sump)
let sumn = v(sumn)
let levelcm = v(vcm)
let levelcmi = v(vcmi)
let flipdrive = v(xmdac.xcore.xswitches.fgatep) - v(vresp)
let flipdriven = v(xmdac.xcore.xswitches.fgaten) - v(vresn)
if flipdriven < flipdrive
  let flipdrive = flipdriven
end
echo "outp $&outp outn $&outn sump $&sump sumn $&sumn vcm $&levelcm vcmi $&levelcmi flipdrive $&flipdrive cs_total $cs_total" > post.txt
noise v(vresp,vresn) vsrcp dec 20 1e3 3e9
let total = onoise_total
echo "onoise_3g $&total" >> post.txt
noise v(vresp,vresn) vsrcp dec 20 1e3 10e9
let total = onoise_total
echo "onoise_10g $&total" >> post.txt
noise v(vresp,vresn) vsrcp dec 20 1e3 30e9
let total = onoise_total
echo "onoise_30g $&total" >> post.txt
.endc
.end
