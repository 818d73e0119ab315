chronosettle loop: amplify-phase differential and common-mode loop gain by Tian's injection at amp_out/vres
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
let flipdrive = v(xmdac.xcore.xswitches.fgatep) - v(vresp)
let flipdriven = v(xmdac.xcore.xswitches.fgaten) - v(vresn)
if flipdriven < flipdrive
  let flipdrive = flipdriven
end
echo "outp $&outp outn $&outn sump $&sump sumn $&sumn vcm $&levelcm vcmi $&levelcmi flipdrive $&flipdrive cmc $cmchold" > post.txt

* differential: half a volt on each side, opposite phases
alter @vxp[acmag] = 0.5
alter @vxn[acmag] = 0.5
alter @vxn[acphase] = 180
ac dec 20 1 20e9
let tv = -(v(amp_outp) - v(amp_outn))/(v(vresp) - v(vresn))
wrdata loop_dm_v.txt tv
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
alter @ixp[acmag] = 0.5
alter @ixn[acmag] = 0.5
alter @ixn[acphase] = 180
ac dec 20 1 20e9
let forward = i(vxn) - i(vxp)
let ti = -forward/(forward + 1)
wrdata loop_dm_i.txt ti

* common mode: both sides in phase
alter @ixp[acmag] = 0
alter @ixn[acmag] = 0
alter @ixn[acphase] = 0
alter @vxp[acmag] = 0.5
alter @vxn[acmag] = 0.5
alter @vxn[acphase] = 0
ac dec 20 1 20e9
let tv = -(v(amp_outp) + v(amp_outn))/(v(vresp) + v(vresn))
wrdata loop_cm_v.txt tv
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
alter @ixp[acmag] = 0.5
alter @ixn[acmag] = 0.5
ac dec 20 1 20e9
let forward = -i(vxn) - i(vxp)
let ti = -forward/(forward + 1)
wrdata loop_cm_i.txt ti
.endc
.end
