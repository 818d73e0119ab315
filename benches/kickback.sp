* kickback: ladder taps while the comparators sample them, and comparator overstress

Vsupply vdd 0 {vdd}

* References through 10 Ohm
Vrefp refp_source 0 1.25
Rrefp refp_source vrefp 10
Vrefn refn_source 0 0.45
Rrefn refn_source vrefn 10

* Input through 50 Ohm, changed in the middle of each low phase
* Decisions at mid scale, +0.8 V, -0.8 V, +0.8 V and mid scale
Vinp inp_source 0 pwl(0 0.85 140n 0.85 141n 1.25 240n 1.25 241n 0.45 340n 0.45 341n 1.25 440n 1.25 441n 0.85)
Rinp inp_source vinp 50
Vinn inn_source 0 pwl(0 0.85 140n 0.85 141n 0.45 240n 0.45 241n 1.25 340n 1.25 341n 0.45 440n 0.45 441n 0.85)
Rinn inn_source vinn 50

* Comparator clock through 200 Ohm, 93 ns low as in the stage
Vclk clk_source 0 pulse(0 {vdd} 93n 0.2n 0.2n 6.6n 100n)
Rclk clk_source clk 200

Xsub vdd 0 clk vinp vinn vrefp vrefn t1 t2 t3 t4 t5 t6 subadc
.include $ROOT/spice/subadc.sp

* Encoder input load
Cl1 t1 0 3f
Cl2 t2 0 3f
Cl3 t3 0 3f
Cl4 t4 0 3f
Cl5 t5 0 3f
Cl6 t6 0 3f

* Gear integration, because trapezoidal ringing on the clock nodes reads as
* overshoot that is not there.
.option method=gear

.control
set num_threads=1
set taps = ( 3 5 7 9 11 13 )
set negative = ( 13 11 9 7 5 3 )
set nodes = ( boostn boostp bottom_off bottom_stack bottomn bottomp clkb clkd clkd2b clkd3 fire
+ gaten gatep hold hold1 hold1b hold2 late1 late2 left level outl outlb outr outrb qb ref_late
+ ref_on ref_onb ref_stack reset_on reset_stack resetb resetn right sense sense_stack senseb
+ setb setn tail topn topp track xbootn.capbot xbootn.captop xbootn.control xbootn.pulldown
+ xbootn.pullup xbootp.capbot xbootp.captop xbootp.control xbootp.pulldown xbootp.pullup )
save v(vdd) v(clk) v(vinp) v(vinn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
foreach tap $taps
  save v(xsub.tap$tap)
end
foreach k 1 2 3 4 5 6
  foreach node $nodes
    save v(xsub.xc{$k}.$node)
  end
end

tran 50p 505n
let half = v(vdd)[0]/2
let low_level = 0.1*v(vdd)[0]
let high_level = 0.9*v(vdd)[0]

* Sampling windows
* The comparators sample the taps from the clock's half-supply crossing until
* their reference switches are off, taken as ref_on below 10% and ref_onb
* above 90% of the supply in every comparator. A failed measure keeps its old
* value, so every one starts from -1 and a miss withholds the figures.
let openings = 0*vector(5) - 1
let closings = 0*vector(5) - 1
let edge = 0
while edge < 5
  let count = edge + 1
  let opening = -1
  meas tran opening when v(clk)=$&half rise=$&count
  let openings[edge] = opening
  if opening > 0
    let last = opening
    foreach k 1 2 3 4 5 6
      let off = -1
      meas tran off when v(xsub.xc{$k}.ref_on)=$&low_level fall=1 td=$&opening
      if off < 0
        let last = -1
      end
      if off > last
        let last = off
      end
      let off = -1
      meas tran off when v(xsub.xc{$k}.ref_onb)=$&high_level rise=1 td=$&opening
      if off < 0
        let last = -1
      end
      if off > last
        let last = off
      end
    end
    let closings[edge] = last
  end
  let edge = edge + 1
end

* Largest movement of each used tap from its rest level within the windows
* The rest level is the operating point at t = 0, clock low.
let worst = 0
let gaps = 0
foreach tap $taps
  let before = gaps
  let rest = -1
  let rest = v(xsub.tap$tap)[0]
  if rest < 0
    let gaps = gaps + 1
  end
  let largest = 0
  let edge = 0
  while edge < 5
    let opening = openings[edge]
    let closing = closings[edge]
    if closing > opening
      let high = -1
      let low = -1
      meas tran high max v(xsub.tap$tap) from=$&opening to=$&closing
      meas tran low min v(xsub.tap$tap) from=$&opening to=$&closing
      if high < 0
        let gaps = gaps + 1
      end
      if low < 0
        let gaps = gaps + 1
      end
      if high - rest > largest
        let largest = high - rest
      end
      if rest - low > largest
        let largest = rest - low
      end
    else
      let gaps = gaps + 1
    end
    let edge = edge + 1
  end
  let figure = largest*1e3
  if gaps = before
    echo "tap{$tap}_disturbance_mv = $&figure"
  end
  if largest > worst
    let worst = largest
  end
end
let figure = worst*1e3
if vecmin(openings) < 0
  let gaps = gaps + 1
end
if gaps = 0
  echo "tap_disturbance_mv = $&figure"
else
  echo "kickback: $&gaps windows or measures missing; no tap disturbance"
end

* Largest |Vgs|, |Vgd| or |Vds| of any comparator device over the whole run
* Each line is one pair of terminals that some device has, taken once.
let overstress = 0
let missing = 0
foreach k 1 2 3 4 5 6
  set c = xsub.xc$k
  let spans = 0*vector(203) - 1
  let spans[0] = vecmax(abs(v({$c}.boostn) - v({$c}.bottomn)))
  let spans[1] = vecmax(abs(v({$c}.boostn) - v({$c}.xbootn.capbot)))
  let spans[2] = vecmax(abs(v({$c}.boostn) - v({$c}.xbootn.captop)))
  let spans[3] = vecmax(abs(v({$c}.boostn) - v({$c}.xbootn.control)))
  let spans[4] = vecmax(abs(v({$c}.boostn) - v({$c}.xbootn.pulldown)))
  let spans[5] = vecmax(abs(v({$c}.boostn) - v(vinn)))
  let spans[6] = vecmax(abs(v({$c}.boostn) - v(vdd)))
  let spans[7] = vecmax(abs(v({$c}.boostp) - v({$c}.bottomp)))
  let spans[8] = vecmax(abs(v({$c}.boostp) - v({$c}.xbootp.capbot)))
  let spans[9] = vecmax(abs(v({$c}.boostp) - v({$c}.xbootp.captop)))
  let spans[10] = vecmax(abs(v({$c}.boostp) - v({$c}.xbootp.control)))
  let spans[11] = vecmax(abs(v({$c}.boostp) - v({$c}.xbootp.pulldown)))
  let spans[12] = vecmax(abs(v({$c}.boostp) - v(vinp)))
  let spans[13] = vecmax(abs(v({$c}.boostp) - v(vdd)))
  let spans[14] = vecmax(abs(v({$c}.bottom_off) - v({$c}.bottom_stack)))
  let spans[15] = vecmax(abs(v({$c}.bottom_off) - v({$c}.late2)))
  let spans[16] = vecmax(abs(v({$c}.bottom_off) - v({$c}.sense)))
  let spans[17] = vecmax(abs(v({$c}.bottom_off) - v({$c}.xbootn.capbot)))
  let spans[18] = vecmax(abs(v({$c}.bottom_off) - v({$c}.xbootp.capbot)))
  let spans[19] = vecmax(abs(v({$c}.bottom_off)))
  let spans[20] = vecmax(abs(v({$c}.bottom_stack) - v({$c}.late2)))
  let spans[21] = vecmax(abs(v({$c}.bottom_stack) - v({$c}.sense)))
  let spans[22] = vecmax(abs(v({$c}.bottom_stack) - v(vdd)))
  let spans[23] = vecmax(abs(v({$c}.bottomn) - v({$c}.ref_on)))
  let spans[24] = vecmax(abs(v({$c}.bottomn) - v({$c}.ref_onb)))
  let spans[25] = vecmax(abs(v({$c}.bottomn) - v(vinn)))
  let spans[26] = vecmax(abs(v({$c}.bottomn) - v(xsub.tap$negative[$k])))
  let spans[27] = vecmax(abs(v({$c}.bottomp) - v({$c}.ref_on)))
  let spans[28] = vecmax(abs(v({$c}.bottomp) - v({$c}.ref_onb)))
  let spans[29] = vecmax(abs(v({$c}.bottomp) - v(vinp)))
  let spans[30] = vecmax(abs(v({$c}.bottomp) - v(xsub.tap$taps[$k])))
  let spans[31] = vecmax(abs(v({$c}.clkb) - v({$c}.clkd)))
  let spans[32] = vecmax(abs(v({$c}.clkb) - v({$c}.sense)))
  let spans[33] = vecmax(abs(v({$c}.clkb) - v({$c}.sense_stack)))
  let spans[34] = vecmax(abs(v({$c}.clkb) - v(clk)))
  let spans[35] = vecmax(abs(v({$c}.clkb)))
  let spans[36] = vecmax(abs(v({$c}.clkb) - v(vdd)))
  let spans[37] = vecmax(abs(v({$c}.clkd) - v({$c}.clkd2b)))
  let spans[38] = vecmax(abs(v({$c}.clkd) - v({$c}.ref_on)))
  let spans[39] = vecmax(abs(v({$c}.clkd) - v({$c}.ref_stack)))
  let spans[40] = vecmax(abs(v({$c}.clkd)))
  let spans[41] = vecmax(abs(v({$c}.clkd) - v(vdd)))
  let spans[42] = vecmax(abs(v({$c}.clkd2b) - v({$c}.clkd3)))
  let spans[43] = vecmax(abs(v({$c}.clkd2b)))
  let spans[44] = vecmax(abs(v({$c}.clkd2b) - v(vdd)))
  let spans[45] = vecmax(abs(v({$c}.clkd3) - v({$c}.reset_on)))
  let spans[46] = vecmax(abs(v({$c}.clkd3) - v({$c}.reset_stack)))
  let spans[47] = vecmax(abs(v({$c}.clkd3)))
  let spans[48] = vecmax(abs(v({$c}.clkd3) - v(vdd)))
  let spans[49] = vecmax(abs(v({$c}.fire) - v({$c}.left)))
  let spans[50] = vecmax(abs(v({$c}.fire) - v({$c}.outl)))
  let spans[51] = vecmax(abs(v({$c}.fire) - v({$c}.outr)))
  let spans[52] = vecmax(abs(v({$c}.fire) - v({$c}.right)))
  let spans[53] = vecmax(abs(v({$c}.fire) - v({$c}.tail)))
  let spans[54] = vecmax(abs(v({$c}.fire) - v({$c}.track)))
  let spans[55] = vecmax(abs(v({$c}.fire)))
  let spans[56] = vecmax(abs(v({$c}.fire) - v(vdd)))
  let spans[57] = vecmax(abs(v({$c}.gaten) - v({$c}.right)))
  let spans[58] = vecmax(abs(v({$c}.gaten) - v({$c}.tail)))
  let spans[59] = vecmax(abs(v({$c}.gaten) - v({$c}.topn)))
  let spans[60] = vecmax(abs(v({$c}.gaten) - v({$c}.track)))
  let spans[61] = vecmax(abs(v({$c}.gatep) - v({$c}.left)))
  let spans[62] = vecmax(abs(v({$c}.gatep) - v({$c}.tail)))
  let spans[63] = vecmax(abs(v({$c}.gatep) - v({$c}.topp)))
  let spans[64] = vecmax(abs(v({$c}.gatep) - v({$c}.track)))
  let spans[65] = vecmax(abs(v({$c}.hold) - v({$c}.hold2)))
  let spans[66] = vecmax(abs(v({$c}.hold) - v({$c}.topn)))
  let spans[67] = vecmax(abs(v({$c}.hold) - v({$c}.topp)))
  let spans[68] = vecmax(abs(v({$c}.hold) - v({$c}.track)))
  let spans[69] = vecmax(abs(v({$c}.hold)))
  let spans[70] = vecmax(abs(v({$c}.hold) - v(vdd)))
  let spans[71] = vecmax(abs(v({$c}.hold1) - v({$c}.hold1b)))
  let spans[72] = vecmax(abs(v({$c}.hold1) - v({$c}.sense)))
  let spans[73] = vecmax(abs(v({$c}.hold1)))
  let spans[74] = vecmax(abs(v({$c}.hold1) - v(vdd)))
  let spans[75] = vecmax(abs(v({$c}.hold1b) - v({$c}.hold2)))
  let spans[76] = vecmax(abs(v({$c}.hold1b)))
  let spans[77] = vecmax(abs(v({$c}.hold1b) - v(vdd)))
  let spans[78] = vecmax(abs(v({$c}.hold2)))
  let spans[79] = vecmax(abs(v({$c}.hold2) - v(vdd)))
  let spans[80] = vecmax(abs(v({$c}.late1) - v({$c}.late2)))
  let spans[81] = vecmax(abs(v({$c}.late1) - v({$c}.sense)))
  let spans[82] = vecmax(abs(v({$c}.late1)))
  let spans[83] = vecmax(abs(v({$c}.late1) - v(vdd)))
  let spans[84] = vecmax(abs(v({$c}.late2)))
  let spans[85] = vecmax(abs(v({$c}.late2) - v(vdd)))
  let spans[86] = vecmax(abs(v({$c}.left) - v({$c}.outl)))
  let spans[87] = vecmax(abs(v({$c}.left) - v({$c}.outr)))
  let spans[88] = vecmax(abs(v({$c}.left) - v({$c}.tail)))
  let spans[89] = vecmax(abs(v({$c}.left) - v(vdd)))
  let spans[90] = vecmax(abs(v({$c}.level) - v({$c}.reset_on)))
  let spans[91] = vecmax(abs(v({$c}.level) - v({$c}.topn)))
  let spans[92] = vecmax(abs(v({$c}.level) - v({$c}.topp)))
  let spans[93] = vecmax(abs(v({$c}.level)))
  let spans[94] = vecmax(abs(v({$c}.level) - v(vdd)))
  let spans[95] = vecmax(abs(v({$c}.outl) - v({$c}.outlb)))
  let spans[96] = vecmax(abs(v({$c}.outl) - v({$c}.outr)))
  let spans[97] = vecmax(abs(v({$c}.outl) - v({$c}.right)))
  let spans[98] = vecmax(abs(v({$c}.outl)))
  let spans[99] = vecmax(abs(v({$c}.outl) - v(vdd)))
  let spans[100] = vecmax(abs(v({$c}.outlb) - v({$c}.setb)))
  let spans[101] = vecmax(abs(v({$c}.outlb)))
  let spans[102] = vecmax(abs(v({$c}.outlb) - v(vdd)))
  let spans[103] = vecmax(abs(v({$c}.outr) - v({$c}.outrb)))
  let spans[104] = vecmax(abs(v({$c}.outr) - v({$c}.right)))
  let spans[105] = vecmax(abs(v({$c}.outr)))
  let spans[106] = vecmax(abs(v({$c}.outr) - v(vdd)))
  let spans[107] = vecmax(abs(v({$c}.outrb) - v({$c}.resetb)))
  let spans[108] = vecmax(abs(v({$c}.outrb)))
  let spans[109] = vecmax(abs(v({$c}.outrb) - v(vdd)))
  let spans[110] = vecmax(abs(v({$c}.qb) - v({$c}.resetb)))
  let spans[111] = vecmax(abs(v({$c}.qb) - v({$c}.resetn)))
  let spans[112] = vecmax(abs(v({$c}.qb) - v({$c}.setn)))
  let spans[113] = vecmax(abs(v({$c}.qb) - v(t$k)))
  let spans[114] = vecmax(abs(v({$c}.qb) - v(vdd)))
  let spans[115] = vecmax(abs(v({$c}.ref_late) - v({$c}.ref_onb)))
  let spans[116] = vecmax(abs(v({$c}.ref_late) - v({$c}.sense)))
  let spans[117] = vecmax(abs(v({$c}.ref_late) - v({$c}.sense_stack)))
  let spans[118] = vecmax(abs(v({$c}.ref_late)))
  let spans[119] = vecmax(abs(v({$c}.ref_late) - v(vdd)))
  let spans[120] = vecmax(abs(v({$c}.ref_on) - v({$c}.ref_onb)))
  let spans[121] = vecmax(abs(v({$c}.ref_on) - v({$c}.ref_stack)))
  let spans[122] = vecmax(abs(v({$c}.ref_on) - v({$c}.sense)))
  let spans[123] = vecmax(abs(v({$c}.ref_on)))
  let spans[124] = vecmax(abs(v({$c}.ref_on) - v(xsub.tap$negative[$k])))
  let spans[125] = vecmax(abs(v({$c}.ref_on) - v(xsub.tap$taps[$k])))
  let spans[126] = vecmax(abs(v({$c}.ref_on) - v(vdd)))
  let spans[127] = vecmax(abs(v({$c}.ref_onb)))
  let spans[128] = vecmax(abs(v({$c}.ref_onb) - v(xsub.tap$negative[$k])))
  let spans[129] = vecmax(abs(v({$c}.ref_onb) - v(xsub.tap$taps[$k])))
  let spans[130] = vecmax(abs(v({$c}.ref_onb) - v(vdd)))
  let spans[131] = vecmax(abs(v({$c}.ref_stack) - v({$c}.sense)))
  let spans[132] = vecmax(abs(v({$c}.ref_stack) - v(vdd)))
  let spans[133] = vecmax(abs(v({$c}.reset_on) - v({$c}.reset_stack)))
  let spans[134] = vecmax(abs(v({$c}.reset_on) - v({$c}.topn)))
  let spans[135] = vecmax(abs(v({$c}.reset_on) - v({$c}.topp)))
  let spans[136] = vecmax(abs(v({$c}.reset_on) - v(clk)))
  let spans[137] = vecmax(abs(v({$c}.reset_on)))
  let spans[138] = vecmax(abs(v({$c}.reset_stack) - v(clk)))
  let spans[139] = vecmax(abs(v({$c}.reset_stack) - v(vdd)))
  let spans[140] = vecmax(abs(v({$c}.resetb) - v({$c}.resetn)))
  let spans[141] = vecmax(abs(v({$c}.resetb)))
  let spans[142] = vecmax(abs(v({$c}.resetb) - v(vdd)))
  let spans[143] = vecmax(abs(v({$c}.resetn)))
  let spans[144] = vecmax(abs(v({$c}.resetn) - v(t$k)))
  let spans[145] = vecmax(abs(v({$c}.right) - v({$c}.tail)))
  let spans[146] = vecmax(abs(v({$c}.right) - v(vdd)))
  let spans[147] = vecmax(abs(v({$c}.sense) - v({$c}.sense_stack)))
  let spans[148] = vecmax(abs(v({$c}.sense) - v({$c}.senseb)))
  let spans[149] = vecmax(abs(v({$c}.sense) - v({$c}.xbootn.capbot)))
  let spans[150] = vecmax(abs(v({$c}.sense) - v({$c}.xbootn.control)))
  let spans[151] = vecmax(abs(v({$c}.sense) - v({$c}.xbootn.pullup)))
  let spans[152] = vecmax(abs(v({$c}.sense) - v({$c}.xbootp.capbot)))
  let spans[153] = vecmax(abs(v({$c}.sense) - v({$c}.xbootp.control)))
  let spans[154] = vecmax(abs(v({$c}.sense) - v({$c}.xbootp.pullup)))
  let spans[155] = vecmax(abs(v({$c}.sense)))
  let spans[156] = vecmax(abs(v({$c}.sense) - v(vdd)))
  let spans[157] = vecmax(abs(v({$c}.sense_stack) - v(vdd)))
  let spans[158] = vecmax(abs(v({$c}.senseb) - v({$c}.xbootn.capbot)))
  let spans[159] = vecmax(abs(v({$c}.senseb) - v({$c}.xbootn.control)))
  let spans[160] = vecmax(abs(v({$c}.senseb) - v({$c}.xbootn.pulldown)))
  let spans[161] = vecmax(abs(v({$c}.senseb) - v({$c}.xbootp.capbot)))
  let spans[162] = vecmax(abs(v({$c}.senseb) - v({$c}.xbootp.control)))
  let spans[163] = vecmax(abs(v({$c}.senseb) - v({$c}.xbootp.pulldown)))
  let spans[164] = vecmax(abs(v({$c}.senseb)))
  let spans[165] = vecmax(abs(v({$c}.senseb) - v(vdd)))
  let spans[166] = vecmax(abs(v({$c}.setb) - v({$c}.setn)))
  let spans[167] = vecmax(abs(v({$c}.setb)))
  let spans[168] = vecmax(abs(v({$c}.setb) - v(t$k)))
  let spans[169] = vecmax(abs(v({$c}.setb) - v(vdd)))
  let spans[170] = vecmax(abs(v({$c}.setn)))
  let spans[171] = vecmax(abs(v({$c}.setn) - v(t$k)))
  let spans[172] = vecmax(abs(v({$c}.tail)))
  let spans[173] = vecmax(abs(v({$c}.topn) - v({$c}.track)))
  let spans[174] = vecmax(abs(v({$c}.topp) - v({$c}.track)))
  let spans[175] = vecmax(abs(v({$c}.track)))
  let spans[176] = vecmax(abs(v({$c}.track) - v(vdd)))
  let spans[177] = vecmax(abs(v({$c}.xbootn.capbot) - v({$c}.xbootn.control)))
  let spans[178] = vecmax(abs(v({$c}.xbootn.capbot)))
  let spans[179] = vecmax(abs(v({$c}.xbootn.capbot) - v(vinn)))
  let spans[180] = vecmax(abs(v({$c}.xbootn.captop) - v({$c}.xbootn.control)))
  let spans[181] = vecmax(abs(v({$c}.xbootn.captop) - v(vdd)))
  let spans[182] = vecmax(abs(v({$c}.xbootn.control) - v({$c}.xbootn.pullup)))
  let spans[183] = vecmax(abs(v({$c}.xbootn.control)))
  let spans[184] = vecmax(abs(v({$c}.xbootn.pulldown)))
  let spans[185] = vecmax(abs(v({$c}.xbootn.pulldown) - v(vdd)))
  let spans[186] = vecmax(abs(v({$c}.xbootn.pullup)))
  let spans[187] = vecmax(abs(v({$c}.xbootn.pullup) - v(vdd)))
  let spans[188] = vecmax(abs(v({$c}.xbootp.capbot) - v({$c}.xbootp.control)))
  let spans[189] = vecmax(abs(v({$c}.xbootp.capbot)))
  let spans[190] = vecmax(abs(v({$c}.xbootp.capbot) - v(vinp)))
  let spans[191] = vecmax(abs(v({$c}.xbootp.captop) - v({$c}.xbootp.control)))
  let spans[192] = vecmax(abs(v({$c}.xbootp.captop) - v(vdd)))
  let spans[193] = vecmax(abs(v({$c}.xbootp.control) - v({$c}.xbootp.pullup)))
  let spans[194] = vecmax(abs(v({$c}.xbootp.control)))
  let spans[195] = vecmax(abs(v({$c}.xbootp.pulldown)))
  let spans[196] = vecmax(abs(v({$c}.xbootp.pulldown) - v(vdd)))
  let spans[197] = vecmax(abs(v({$c}.xbootp.pullup)))
  let spans[198] = vecmax(abs(v({$c}.xbootp.pullup) - v(vdd)))
  let spans[199] = vecmax(abs(v(clk)))
  let spans[200] = vecmax(abs(v(clk) - v(vdd)))
  let spans[201] = vecmax(abs(v(vdd)))
  let spans[202] = vecmax(abs(v(t$k) - v(vdd)))
  if vecmin(spans) < 0
    let missing = missing + 1
  end
  if vecmax(spans) > overstress
    let overstress = vecmax(spans)
  end
end
if missing = 0
  echo "comparator_overstress_v = $&overstress"
end
.endc

.end
