chronosettle overstress: bootstrap devices of the switches and the next-stage load, largest terminal voltage
.include $ROOT/benches/next_stage.sp

.include $ROOT/benches/supply.inc
.include $ROOT/benches/sources.inc
.include $ROOT/benches/phases.inc

* Gear integration, because trapezoidal ringing on the clock nodes reads as
* tens of mV of overshoot that is not there.
.option method=gear

* inputs at mid scale, both range ends, mid scale, range ends again
vsrcp srcp 0 pwl(0 0.85 150n 0.85 152n 1.25 350n 1.25 352n 0.45 550n 0.45 552n 0.85 750n 0.85 752n 1.25)
vsrcn srcn 0 pwl(0 0.85 150n 0.85 152n 0.45 350n 0.45 352n 1.25 550n 1.25 552n 0.85 750n 0.85 752n 0.45)

* Residues through 1 kOhm in place of the op-amp outputs. They move in the
* middle of phase 1, so each flip-around and next-stage edge sees a range end.
vresp_src resps 0 pwl(0 0.85 250n 0.85 252n 1.25 450n 1.25 452n 0.45 650n 0.45 652n 0.85 850n 0.85 852n 0.45)
vresn_src ressn 0 pwl(0 0.85 250n 0.85 252n 0.45 450n 0.45 452n 1.25 650n 1.25 652n 0.85 850n 0.85 852n 1.25)
rresp resps vresp 1k
rresn ressn vresn 1k

* summing nodes held near vcmi as by the op-amp in amplify
rsump sump vcmi 1k
rsumn sumn vcmi 1k

* three selects high and three low, swapped every conversion
vsel1 seld1 0 pulse(0 {vdd} 97n 0.2n 0.2n 199.8n 400n)
vsel2 seld2 0 pulse(0 {vdd} 97n 0.2n 0.2n 199.8n 400n)
vsel3 seld3 0 pulse(0 {vdd} 97n 0.2n 0.2n 199.8n 400n)
vsel4 seld4 0 pulse({vdd} 0 97n 0.2n 0.2n 199.8n 400n)
vsel5 seld5 0 pulse({vdd} 0 97n 0.2n 0.2n 199.8n 400n)
vsel6 seld6 0 pulse({vdd} 0 97n 0.2n 0.2n 199.8n 400n)

xsw vdd 0 phi1 phi1e phi2 vinp vinn vcmi vrefp vrefn sel1 sel2 sel3 sel4 sel5 sel6
+ sump sumn bfp bfn bp1 bp2 bp3 bp4 bp5 bp6 bn1 bn2 bn3 bn4 bn5 bn6 vresp vresn vresp vresn
+ clkc ph1d ph2d switches
xcap 0 sump sumn bfp bp1 bp2 bp3 bp4 bp5 bp6 bfn bn1 bn2 bn3 bn4 bn5 bn6 cap_array
xload vddload 0 vresp vresn phi2e vrefp vrefn vcm dsel botp botn topp topn next_stage

* estimated comparator and CMFB clock loads
cclkc clkc 0 100f
cph1d ph1d 0 20f
cph2d ph2d 0 20f

.control
save v(vdd) v(vddload) v(vinn) v(vinp) v(vresn) v(vresp) v(xload.bb) v(xload.bootn) v(xload.bootp)
+ v(xload.bt) v(xload.gaten) v(xload.gatep) v(xload.xbtn.bot) v(xload.xbtn.botoff) v(xload.xbtn.ctl)
+ v(xload.xbtn.late) v(xload.xbtn.late1) v(xload.xbtn.off) v(xload.xbtp.bot) v(xload.xbtp.botoff)
+ v(xload.xbtp.ctl) v(xload.xbtp.late) v(xload.xbtp.late1) v(xload.xbtp.off) v(xsw.botoff1)
+ v(xsw.botoff2) v(xsw.fgaten) v(xsw.fgatep) v(xsw.gaten) v(xsw.gatep) v(xsw.ph1) v(xsw.ph1b)
+ v(xsw.ph2) v(xsw.ph2b) v(xsw.xbootfn.bot) v(xsw.xbootfn.ctl) v(xsw.xbootfn.off) v(xsw.xbootfn.top)
+ v(xsw.xbootfp.bot) v(xsw.xbootfp.ctl) v(xsw.xbootfp.off) v(xsw.xbootfp.top) v(xsw.xbootn.bot)
+ v(xsw.xbootn.ctl) v(xsw.xbootn.off) v(xsw.xbootn.top) v(xsw.xbootp.bot) v(xsw.xbootp.ctl)
+ v(xsw.xbootp.off) v(xsw.xbootp.top)

* The first conversion charges the bootstraps and is not judged.
tran 0.05n 1u 190n 0.05n
define peak(a, b) vecmax(abs(a - b))

* largest |Vgs|, |Vgd| and |Vds| of every device, each terminal pair once
let peaks = vector(150)
set pairs = ( )

* input bootstrap, positive side
set pairs = ( $pairs xsw.xbootp.xmc:gs xsw.xbootp.xmc:gd xsw.xbootp.xmc:ds xsw.xbootp.xmbot:gs
+ xsw.xbootp.xmbot:gd xsw.xbootp.xmbot:ds xsw.xbootp.xmctlp:gs xsw.xbootp.xmctlp:gd
+ xsw.xbootp.xmctlp:ds xsw.xbootp.xmcas:gs xsw.xbootp.xmcas:ds xsw.xbootp.xmhold:gs
+ xsw.xbootp.xmhold:gd xsw.xbootp.xmoff:gs xsw.xbootp.xmoff:ds xsw.xbootp.xmctln:gs
+ xsw.xbootp.xmctln:ds xsw.xbootp.xmp:gs xsw.xbootp.xmp:gd xsw.xbootp.xma:gs
+ xsw.xbootp.xma:gd xsw.xbootp.xma:ds )
let peaks[0] = peak(v(xsw.gatep), v(vdd))
let peaks[1] = peak(v(xsw.gatep), v(xsw.xbootp.top))
let peaks[2] = peak(v(xsw.xbootp.top), v(vdd))
let peaks[3] = peak(v(xsw.botoff1), 0)
let peaks[4] = peak(v(xsw.botoff1), v(xsw.xbootp.bot))
let peaks[5] = peak(v(xsw.xbootp.bot), 0)
let peaks[6] = peak(v(xsw.ph1), v(vdd))
let peaks[7] = peak(v(xsw.ph1), v(xsw.xbootp.ctl))
let peaks[8] = peak(v(xsw.xbootp.ctl), v(vdd))
let peaks[9] = peak(v(vdd), v(xsw.xbootp.off))
let peaks[10] = peak(v(xsw.gatep), v(xsw.xbootp.off))
let peaks[11] = peak(v(xsw.ph1b), v(vdd))
let peaks[12] = peak(v(xsw.ph1b), v(xsw.xbootp.off))
let peaks[13] = peak(v(xsw.ph1b), 0)
let peaks[14] = peak(v(xsw.xbootp.off), 0)
let peaks[15] = peak(v(xsw.ph1), v(xsw.xbootp.bot))
let peaks[16] = peak(v(xsw.xbootp.ctl), v(xsw.xbootp.bot))
let peaks[17] = peak(v(xsw.xbootp.ctl), v(xsw.xbootp.top))
let peaks[18] = peak(v(xsw.xbootp.ctl), v(xsw.gatep))
let peaks[19] = peak(v(xsw.gatep), v(vinp))
let peaks[20] = peak(v(xsw.gatep), v(xsw.xbootp.bot))
let peaks[21] = peak(v(xsw.xbootp.bot), v(vinp))

* input bootstrap, negative side
set pairs = ( $pairs xsw.xbootn.xmc:gs xsw.xbootn.xmc:gd xsw.xbootn.xmc:ds xsw.xbootn.xmbot:gs
+ xsw.xbootn.xmbot:gd xsw.xbootn.xmbot:ds xsw.xbootn.xmctlp:gs xsw.xbootn.xmctlp:gd
+ xsw.xbootn.xmctlp:ds xsw.xbootn.xmcas:gs xsw.xbootn.xmcas:ds xsw.xbootn.xmhold:gs
+ xsw.xbootn.xmhold:gd xsw.xbootn.xmoff:gs xsw.xbootn.xmoff:ds xsw.xbootn.xmctln:gs
+ xsw.xbootn.xmctln:ds xsw.xbootn.xmp:gs xsw.xbootn.xmp:gd xsw.xbootn.xma:gs
+ xsw.xbootn.xma:gd xsw.xbootn.xma:ds )
let peaks[22] = peak(v(xsw.gaten), v(vdd))
let peaks[23] = peak(v(xsw.gaten), v(xsw.xbootn.top))
let peaks[24] = peak(v(xsw.xbootn.top), v(vdd))
let peaks[25] = peak(v(xsw.botoff1), 0)
let peaks[26] = peak(v(xsw.botoff1), v(xsw.xbootn.bot))
let peaks[27] = peak(v(xsw.xbootn.bot), 0)
let peaks[28] = peak(v(xsw.ph1), v(vdd))
let peaks[29] = peak(v(xsw.ph1), v(xsw.xbootn.ctl))
let peaks[30] = peak(v(xsw.xbootn.ctl), v(vdd))
let peaks[31] = peak(v(vdd), v(xsw.xbootn.off))
let peaks[32] = peak(v(xsw.gaten), v(xsw.xbootn.off))
let peaks[33] = peak(v(xsw.ph1b), v(vdd))
let peaks[34] = peak(v(xsw.ph1b), v(xsw.xbootn.off))
let peaks[35] = peak(v(xsw.ph1b), 0)
let peaks[36] = peak(v(xsw.xbootn.off), 0)
let peaks[37] = peak(v(xsw.ph1), v(xsw.xbootn.bot))
let peaks[38] = peak(v(xsw.xbootn.ctl), v(xsw.xbootn.bot))
let peaks[39] = peak(v(xsw.xbootn.ctl), v(xsw.xbootn.top))
let peaks[40] = peak(v(xsw.xbootn.ctl), v(xsw.gaten))
let peaks[41] = peak(v(xsw.gaten), v(vinn))
let peaks[42] = peak(v(xsw.gaten), v(xsw.xbootn.bot))
let peaks[43] = peak(v(xsw.xbootn.bot), v(vinn))

* flip-around bootstrap, positive side
set pairs = ( $pairs xsw.xbootfp.xmc:gs xsw.xbootfp.xmc:gd xsw.xbootfp.xmc:ds xsw.xbootfp.xmbot:gs
+ xsw.xbootfp.xmbot:gd xsw.xbootfp.xmbot:ds xsw.xbootfp.xmctlp:gs xsw.xbootfp.xmctlp:gd
+ xsw.xbootfp.xmctlp:ds xsw.xbootfp.xmcas:gs xsw.xbootfp.xmcas:ds xsw.xbootfp.xmhold:gs
+ xsw.xbootfp.xmhold:gd xsw.xbootfp.xmoff:gs xsw.xbootfp.xmoff:ds xsw.xbootfp.xmctln:gs
+ xsw.xbootfp.xmctln:ds xsw.xbootfp.xmp:gs xsw.xbootfp.xmp:gd xsw.xbootfp.xma:gs
+ xsw.xbootfp.xma:gd xsw.xbootfp.xma:ds )
let peaks[44] = peak(v(xsw.fgatep), v(vdd))
let peaks[45] = peak(v(xsw.fgatep), v(xsw.xbootfp.top))
let peaks[46] = peak(v(xsw.xbootfp.top), v(vdd))
let peaks[47] = peak(v(xsw.botoff2), 0)
let peaks[48] = peak(v(xsw.botoff2), v(xsw.xbootfp.bot))
let peaks[49] = peak(v(xsw.xbootfp.bot), 0)
let peaks[50] = peak(v(xsw.ph2), v(vdd))
let peaks[51] = peak(v(xsw.ph2), v(xsw.xbootfp.ctl))
let peaks[52] = peak(v(xsw.xbootfp.ctl), v(vdd))
let peaks[53] = peak(v(vdd), v(xsw.xbootfp.off))
let peaks[54] = peak(v(xsw.fgatep), v(xsw.xbootfp.off))
let peaks[55] = peak(v(xsw.ph2b), v(vdd))
let peaks[56] = peak(v(xsw.ph2b), v(xsw.xbootfp.off))
let peaks[57] = peak(v(xsw.ph2b), 0)
let peaks[58] = peak(v(xsw.xbootfp.off), 0)
let peaks[59] = peak(v(xsw.ph2), v(xsw.xbootfp.bot))
let peaks[60] = peak(v(xsw.xbootfp.ctl), v(xsw.xbootfp.bot))
let peaks[61] = peak(v(xsw.xbootfp.ctl), v(xsw.xbootfp.top))
let peaks[62] = peak(v(xsw.xbootfp.ctl), v(xsw.fgatep))
let peaks[63] = peak(v(xsw.fgatep), v(vresp))
let peaks[64] = peak(v(xsw.fgatep), v(xsw.xbootfp.bot))
let peaks[65] = peak(v(xsw.xbootfp.bot), v(vresp))

* flip-around bootstrap, negative side
set pairs = ( $pairs xsw.xbootfn.xmc:gs xsw.xbootfn.xmc:gd xsw.xbootfn.xmc:ds xsw.xbootfn.xmbot:gs
+ xsw.xbootfn.xmbot:gd xsw.xbootfn.xmbot:ds xsw.xbootfn.xmctlp:gs xsw.xbootfn.xmctlp:gd
+ xsw.xbootfn.xmctlp:ds xsw.xbootfn.xmcas:gs xsw.xbootfn.xmcas:ds xsw.xbootfn.xmhold:gs
+ xsw.xbootfn.xmhold:gd xsw.xbootfn.xmoff:gs xsw.xbootfn.xmoff:ds xsw.xbootfn.xmctln:gs
+ xsw.xbootfn.xmctln:ds xsw.xbootfn.xmp:gs xsw.xbootfn.xmp:gd xsw.xbootfn.xma:gs
+ xsw.xbootfn.xma:gd xsw.xbootfn.xma:ds )
let peaks[66] = peak(v(xsw.fgaten), v(vdd))
let peaks[67] = peak(v(xsw.fgaten), v(xsw.xbootfn.top))
let peaks[68] = peak(v(xsw.xbootfn.top), v(vdd))
let peaks[69] = peak(v(xsw.botoff2), 0)
let peaks[70] = peak(v(xsw.botoff2), v(xsw.xbootfn.bot))
let peaks[71] = peak(v(xsw.xbootfn.bot), 0)
let peaks[72] = peak(v(xsw.ph2), v(vdd))
let peaks[73] = peak(v(xsw.ph2), v(xsw.xbootfn.ctl))
let peaks[74] = peak(v(xsw.xbootfn.ctl), v(vdd))
let peaks[75] = peak(v(vdd), v(xsw.xbootfn.off))
let peaks[76] = peak(v(xsw.fgaten), v(xsw.xbootfn.off))
let peaks[77] = peak(v(xsw.ph2b), v(vdd))
let peaks[78] = peak(v(xsw.ph2b), v(xsw.xbootfn.off))
let peaks[79] = peak(v(xsw.ph2b), 0)
let peaks[80] = peak(v(xsw.xbootfn.off), 0)
let peaks[81] = peak(v(xsw.ph2), v(xsw.xbootfn.bot))
let peaks[82] = peak(v(xsw.xbootfn.ctl), v(xsw.xbootfn.bot))
let peaks[83] = peak(v(xsw.xbootfn.ctl), v(xsw.xbootfn.top))
let peaks[84] = peak(v(xsw.xbootfn.ctl), v(xsw.fgaten))
let peaks[85] = peak(v(xsw.fgaten), v(vresn))
let peaks[86] = peak(v(xsw.fgaten), v(xsw.xbootfn.bot))
let peaks[87] = peak(v(xsw.xbootfn.bot), v(vresn))

* next-stage bootstrap, positive side
set pairs = ( $pairs xload.xbtp.xmc:gs xload.xbtp.xmc:gd xload.xbtp.xmc:ds xload.xbtp.xmbot:gs
+ xload.xbtp.xmbot:gd xload.xbtp.xmbot:ds xload.xbtp.xmctlp:gs xload.xbtp.xmctlp:gd
+ xload.xbtp.xmctlp:ds xload.xbtp.xmcas:gs xload.xbtp.xmcas:ds xload.xbtp.xmhold:gs
+ xload.xbtp.xmhold:gd xload.xbtp.xmoff:gs xload.xbtp.xmoff:ds xload.xbtp.xmctln:gs
+ xload.xbtp.xmctln:ds xload.xbtp.xmp:gs xload.xbtp.xmp:gd xload.xbtp.xma:gs
+ xload.xbtp.xma:gd xload.xbtp.xma:ds xload.xbtp.xdn:gs xload.xbtp.xdn:gd
+ xload.xbtp.xdn:ds xload.xbtp.xdp:ds xload.xbtp.xdb.xn:gd xload.xbtp.xdb.xn:ds
+ xload.xbtp.xdb.xp:ds xload.xbtp.xdd.xn:gd xload.xbtp.xdd.xp:ds )
let peaks[88] = peak(v(xload.gatep), v(vddload))
let peaks[89] = peak(v(xload.gatep), v(xload.bootp))
let peaks[90] = peak(v(xload.bootp), v(vddload))
let peaks[91] = peak(v(xload.xbtp.botoff), 0)
let peaks[92] = peak(v(xload.xbtp.botoff), v(xload.xbtp.bot))
let peaks[93] = peak(v(xload.xbtp.bot), 0)
let peaks[94] = peak(v(xload.bt), v(vddload))
let peaks[95] = peak(v(xload.bt), v(xload.xbtp.ctl))
let peaks[96] = peak(v(xload.xbtp.ctl), v(vddload))
let peaks[97] = peak(v(vddload), v(xload.xbtp.off))
let peaks[98] = peak(v(xload.gatep), v(xload.xbtp.off))
let peaks[99] = peak(v(xload.bb), v(vddload))
let peaks[100] = peak(v(xload.bb), v(xload.xbtp.off))
let peaks[101] = peak(v(xload.bb), 0)
let peaks[102] = peak(v(xload.xbtp.off), 0)
let peaks[103] = peak(v(xload.bt), v(xload.xbtp.bot))
let peaks[104] = peak(v(xload.xbtp.ctl), v(xload.xbtp.bot))
let peaks[105] = peak(v(xload.xbtp.ctl), v(xload.bootp))
let peaks[106] = peak(v(xload.xbtp.ctl), v(xload.gatep))
let peaks[107] = peak(v(xload.gatep), v(vresp))
let peaks[108] = peak(v(xload.gatep), v(xload.xbtp.bot))
let peaks[109] = peak(v(xload.xbtp.bot), v(vresp))
let peaks[110] = peak(v(xload.bt), 0)
let peaks[111] = peak(v(xload.bt), v(xload.xbtp.late1))
let peaks[112] = peak(v(xload.xbtp.late1), 0)
let peaks[113] = peak(v(xload.xbtp.late1), v(vddload))
let peaks[114] = peak(v(xload.xbtp.late1), v(xload.xbtp.late))
let peaks[115] = peak(v(xload.xbtp.late), 0)
let peaks[116] = peak(v(xload.xbtp.late), v(vddload))
let peaks[117] = peak(v(xload.xbtp.late), v(xload.xbtp.botoff))
let peaks[118] = peak(v(xload.xbtp.botoff), v(vddload))

* next-stage bootstrap, negative side
set pairs = ( $pairs xload.xbtn.xmc:gs xload.xbtn.xmc:gd xload.xbtn.xmc:ds xload.xbtn.xmbot:gs
+ xload.xbtn.xmbot:gd xload.xbtn.xmbot:ds xload.xbtn.xmctlp:gs xload.xbtn.xmctlp:gd
+ xload.xbtn.xmctlp:ds xload.xbtn.xmcas:gs xload.xbtn.xmcas:ds xload.xbtn.xmhold:gs
+ xload.xbtn.xmhold:gd xload.xbtn.xmoff:gs xload.xbtn.xmoff:ds xload.xbtn.xmctln:gs
+ xload.xbtn.xmctln:ds xload.xbtn.xmp:gs xload.xbtn.xmp:gd xload.xbtn.xma:gs
+ xload.xbtn.xma:gd xload.xbtn.xma:ds xload.xbtn.xdn:gs xload.xbtn.xdn:gd
+ xload.xbtn.xdn:ds xload.xbtn.xdp:ds xload.xbtn.xdb.xn:gd xload.xbtn.xdb.xn:ds
+ xload.xbtn.xdb.xp:ds xload.xbtn.xdd.xn:gd xload.xbtn.xdd.xp:ds )
let peaks[119] = peak(v(xload.gaten), v(vddload))
let peaks[120] = peak(v(xload.gaten), v(xload.bootn))
let peaks[121] = peak(v(xload.bootn), v(vddload))
let peaks[122] = peak(v(xload.xbtn.botoff), 0)
let peaks[123] = peak(v(xload.xbtn.botoff), v(xload.xbtn.bot))
let peaks[124] = peak(v(xload.xbtn.bot), 0)
let peaks[125] = peak(v(xload.bt), v(vddload))
let peaks[126] = peak(v(xload.bt), v(xload.xbtn.ctl))
let peaks[127] = peak(v(xload.xbtn.ctl), v(vddload))
let peaks[128] = peak(v(vddload), v(xload.xbtn.off))
let peaks[129] = peak(v(xload.gaten), v(xload.xbtn.off))
let peaks[130] = peak(v(xload.bb), v(vddload))
let peaks[131] = peak(v(xload.bb), v(xload.xbtn.off))
let peaks[132] = peak(v(xload.bb), 0)
let peaks[133] = peak(v(xload.xbtn.off), 0)
let peaks[134] = peak(v(xload.bt), v(xload.xbtn.bot))
let peaks[135] = peak(v(xload.xbtn.ctl), v(xload.xbtn.bot))
let peaks[136] = peak(v(xload.xbtn.ctl), v(xload.bootn))
let peaks[137] = peak(v(xload.xbtn.ctl), v(xload.gaten))
let peaks[138] = peak(v(xload.gaten), v(vresn))
let peaks[139] = peak(v(xload.gaten), v(xload.xbtn.bot))
let peaks[140] = peak(v(xload.xbtn.bot), v(vresn))
let peaks[141] = peak(v(xload.bt), 0)
let peaks[142] = peak(v(xload.bt), v(xload.xbtn.late1))
let peaks[143] = peak(v(xload.xbtn.late1), 0)
let peaks[144] = peak(v(xload.xbtn.late1), v(vddload))
let peaks[145] = peak(v(xload.xbtn.late1), v(xload.xbtn.late))
let peaks[146] = peak(v(xload.xbtn.late), 0)
let peaks[147] = peak(v(xload.xbtn.late), v(vddload))
let peaks[148] = peak(v(xload.xbtn.late), v(xload.xbtn.botoff))
let peaks[149] = peak(v(xload.xbtn.botoff), v(vddload))

let best = 0
let k = 1
while k < length(peaks)
  if peaks[k] > peaks[best]
    let best = k
  end
  let k = k + 1
end
let max_device_v = peaks[best]
let entry = best + 1
set entry = "$&entry"
echo "* largest on $pairs[$entry]"
echo "max_device_v = $&max_device_v"
.endc
.end
