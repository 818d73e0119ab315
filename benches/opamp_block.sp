op-amp alone: DC differential gain across the output swing, biased from bench current sources
* The same measurement as benches/opamp_gain.sp, but without the bias block, so that the op-amp's
* own layout is judged alone. Its bias lines come from kit-device copies of the reference branches
* of spice/bias.sp (xbp and xbpcas, xcp, xbn and xbncas, xcn), each fed by an ideal current of one
* or two units (one unit is 10 uA, about the constant-gm core's current at tt). The two servos are
* those of opamp_gain.sp: one sets the differential input so that outp - outn sits at the target,
* the other drives cmc so that the output common mode sits at 0.85 V. Both reach the op-amp through
* 1 GOhm into 1 kF, so they are fixed at the 1 Hz where the gain is read.

vamp vdda 0 {vdd}
vbias vddb 0 {vdd}
xamp vdda 0 inp inn outp outn cmc vbp vbn vcp vboostp vboostn opamp

* vbp and vboostp: two-unit PMOS reference under its cascode, 20 uA (xbp, xbpcas)
xbp vboostp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
xbpcas vbp vcp vboostp vddb sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
ibp vbp 0 20u
* vcp: PMOS diode, 10 uA (xcp)
xcp vcp vcp vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
icp vcp 0 10u
* vbn and vboostn: two-unit NMOS reference under its cascode, 20 uA (xbn, xbncas)
xbn vboostn vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xbncas vbn vcn vboostn 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
ibn vddb vbn 20u
* vcn: NMOS diode, 10 uA (xcn)
xcn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
icn vddb vcn 10u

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

* common-mode servo on cmc; its gain of 100 holds the common mode within a millivolt or so of 0.85 V
bcm cmset 0 v = 0.7 + 100 * ((v(outp) + v(outn)) / 2 - 0.85)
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
let vcm_out = (v(outp) + v(outn)) / 2
set out_cm = $&vcm_out

alter vtarget dc = 0.8
ac lin 1 1 1
let gain = db(v(outp) - v(outn))
set gain_high = $&gain

echo "gain_low_db = $gain_low"
echo "gain_mid_db = $gain_mid"
echo "gain_high_db = $gain_high"
echo "opamp_current_ma = $opamp_current"
echo "out_cm_v = $out_cm"
.endc
.end
