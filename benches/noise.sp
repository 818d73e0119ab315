chronosettle noise: amplify-phase op-amp noise at the residue, with the sampling kT/C added in post
.include $ROOT/benches/amplify.inc

.control
tran 0.1n 600n 0 0.5n
meas tran cmclevel find v(cmc) at=594e-9
let cmcoffset = 0.85 - cmclevel
set cmchold = "$&cmclevel"
alter vcmchold dc = $&cmcoffset
option gmin=1e-15
op
let outp = v(amp_outp)
let outn = v(amp_outn)
let sump = v(sump)
let sumn = v(sumn)
let levelcm = v(vcm)
let levelcmi = v(vcmi)
echo "outp $&outp outn $&outn sump $&sump sumn $&sumn vcm $&levelcm vcmi $&levelcmi cs_total 1e-12" > post.txt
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
