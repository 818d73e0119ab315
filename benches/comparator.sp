* comparator: decision time for a 1 mV overdrive

Vsupply vdd 0 {vdd}

* Comparator clock, one decision and one reset
* The operating point at t = 0 is the end of a settled reference phase, with
* the bottom plates on the thresholds.
Vclk clk_source 0 pulse(0 {vdd} 5.3n 0.2n 0.2n 9.5n 200n)
Rclk clk_source clk 200

* Two phase generators, as in the sub-ADC, each timing six comparators
Xphp vdd 0 clk reset_on_p ref_on_p ref_onb_p sense_p senseb_p bottom_off_p hold_p track_p fire_p comparator_phases
Xphn vdd 0 clk reset_on_n ref_on_n ref_onb_n sense_n senseb_n bottom_off_n hold_n track_n fire_n comparator_phases

* One comparator for each threshold and sign of the overdrive
* The input sits at 1 mV overdrive, and q starts on the other side, so it must
* flip at the clock edge.
* All four inputs are driven through 50 Ohm.
Vrefp_p1 refp_source_p1 0 0.6000
Rrefp_p1 refp_source_p1 refp_p1 50
Vrefn_p1 refn_source_p1 0 1.1000
Rrefn_p1 refn_source_p1 refn_p1 50
Vinp_p1 inp_source_p1 0 0.6005
Rinp_p1 inp_source_p1 inp_p1 50
Vinn_p1 inn_source_p1 0 1.0995
Rinn_p1 inn_source_p1 inn_p1 50
Xp1 vdd 0 inp_p1 inn_p1 refp_p1 refn_p1 q_p1 reset_on_p ref_on_p ref_onb_p sense_p senseb_p bottom_off_p hold_p track_p fire_p comparator
Cload_p1 q_p1 0 3f

Vrefp_n1 refp_source_n1 0 0.6000
Rrefp_n1 refp_source_n1 refp_n1 50
Vrefn_n1 refn_source_n1 0 1.1000
Rrefn_n1 refn_source_n1 refn_n1 50
Vinp_n1 inp_source_n1 0 0.5995
Rinp_n1 inp_source_n1 inp_n1 50
Vinn_n1 inn_source_n1 0 1.1005
Rinn_n1 inn_source_n1 inn_n1 50
Xn1 vdd 0 inp_n1 inn_n1 refp_n1 refn_n1 q_n1 reset_on_n ref_on_n ref_onb_n sense_n senseb_n bottom_off_n hold_n track_n fire_n comparator
Cload_n1 q_n1 0 3f

Vrefp_p2 refp_source_p2 0 0.7000
Rrefp_p2 refp_source_p2 refp_p2 50
Vrefn_p2 refn_source_p2 0 1.0000
Rrefn_p2 refn_source_p2 refn_p2 50
Vinp_p2 inp_source_p2 0 0.7005
Rinp_p2 inp_source_p2 inp_p2 50
Vinn_p2 inn_source_p2 0 0.9995
Rinn_p2 inn_source_p2 inn_p2 50
Xp2 vdd 0 inp_p2 inn_p2 refp_p2 refn_p2 q_p2 reset_on_p ref_on_p ref_onb_p sense_p senseb_p bottom_off_p hold_p track_p fire_p comparator
Cload_p2 q_p2 0 3f

Vrefp_n2 refp_source_n2 0 0.7000
Rrefp_n2 refp_source_n2 refp_n2 50
Vrefn_n2 refn_source_n2 0 1.0000
Rrefn_n2 refn_source_n2 refn_n2 50
Vinp_n2 inp_source_n2 0 0.6995
Rinp_n2 inp_source_n2 inp_n2 50
Vinn_n2 inn_source_n2 0 1.0005
Rinn_n2 inn_source_n2 inn_n2 50
Xn2 vdd 0 inp_n2 inn_n2 refp_n2 refn_n2 q_n2 reset_on_n ref_on_n ref_onb_n sense_n senseb_n bottom_off_n hold_n track_n fire_n comparator
Cload_n2 q_n2 0 3f

Vrefp_p3 refp_source_p3 0 0.8000
Rrefp_p3 refp_source_p3 refp_p3 50
Vrefn_p3 refn_source_p3 0 0.9000
Rrefn_p3 refn_source_p3 refn_p3 50
Vinp_p3 inp_source_p3 0 0.8005
Rinp_p3 inp_source_p3 inp_p3 50
Vinn_p3 inn_source_p3 0 0.8995
Rinn_p3 inn_source_p3 inn_p3 50
Xp3 vdd 0 inp_p3 inn_p3 refp_p3 refn_p3 q_p3 reset_on_p ref_on_p ref_onb_p sense_p senseb_p bottom_off_p hold_p track_p fire_p comparator
Cload_p3 q_p3 0 3f

Vrefp_n3 refp_source_n3 0 0.8000
Rrefp_n3 refp_source_n3 refp_n3 50
Vrefn_n3 refn_source_n3 0 0.9000
Rrefn_n3 refn_source_n3 refn_n3 50
Vinp_n3 inp_source_n3 0 0.7995
Rinp_n3 inp_source_n3 inp_n3 50
Vinn_n3 inn_source_n3 0 0.9005
Rinn_n3 inn_source_n3 inn_n3 50
Xn3 vdd 0 inp_n3 inn_n3 refp_n3 refn_n3 q_n3 reset_on_n ref_on_n ref_onb_n sense_n senseb_n bottom_off_n hold_n track_n fire_n comparator
Cload_n3 q_n3 0 3f

Vrefp_p4 refp_source_p4 0 0.9000
Rrefp_p4 refp_source_p4 refp_p4 50
Vrefn_p4 refn_source_p4 0 0.8000
Rrefn_p4 refn_source_p4 refn_p4 50
Vinp_p4 inp_source_p4 0 0.9005
Rinp_p4 inp_source_p4 inp_p4 50
Vinn_p4 inn_source_p4 0 0.7995
Rinn_p4 inn_source_p4 inn_p4 50
Xp4 vdd 0 inp_p4 inn_p4 refp_p4 refn_p4 q_p4 reset_on_p ref_on_p ref_onb_p sense_p senseb_p bottom_off_p hold_p track_p fire_p comparator
Cload_p4 q_p4 0 3f

Vrefp_n4 refp_source_n4 0 0.9000
Rrefp_n4 refp_source_n4 refp_n4 50
Vrefn_n4 refn_source_n4 0 0.8000
Rrefn_n4 refn_source_n4 refn_n4 50
Vinp_n4 inp_source_n4 0 0.8995
Rinp_n4 inp_source_n4 inp_n4 50
Vinn_n4 inn_source_n4 0 0.8005
Rinn_n4 inn_source_n4 inn_n4 50
Xn4 vdd 0 inp_n4 inn_n4 refp_n4 refn_n4 q_n4 reset_on_n ref_on_n ref_onb_n sense_n senseb_n bottom_off_n hold_n track_n fire_n comparator
Cload_n4 q_n4 0 3f

Vrefp_p5 refp_source_p5 0 1.0000
Rrefp_p5 refp_source_p5 refp_p5 50
Vrefn_p5 refn_source_p5 0 0.7000
Rrefn_p5 refn_source_p5 refn_p5 50
Vinp_p5 inp_source_p5 0 1.0005
Rinp_p5 inp_source_p5 inp_p5 50
Vinn_p5 inn_source_p5 0 0.6995
Rinn_p5 inn_source_p5 inn_p5 50
Xp5 vdd 0 inp_p5 inn_p5 refp_p5 refn_p5 q_p5 reset_on_p ref_on_p ref_onb_p sense_p senseb_p bottom_off_p hold_p track_p fire_p comparator
Cload_p5 q_p5 0 3f

Vrefp_n5 refp_source_n5 0 1.0000
Rrefp_n5 refp_source_n5 refp_n5 50
Vrefn_n5 refn_source_n5 0 0.7000
Rrefn_n5 refn_source_n5 refn_n5 50
Vinp_n5 inp_source_n5 0 0.9995
Rinp_n5 inp_source_n5 inp_n5 50
Vinn_n5 inn_source_n5 0 0.7005
Rinn_n5 inn_source_n5 inn_n5 50
Xn5 vdd 0 inp_n5 inn_n5 refp_n5 refn_n5 q_n5 reset_on_n ref_on_n ref_onb_n sense_n senseb_n bottom_off_n hold_n track_n fire_n comparator
Cload_n5 q_n5 0 3f

Vrefp_p6 refp_source_p6 0 1.1000
Rrefp_p6 refp_source_p6 refp_p6 50
Vrefn_p6 refn_source_p6 0 0.6000
Rrefn_p6 refn_source_p6 refn_p6 50
Vinp_p6 inp_source_p6 0 1.1005
Rinp_p6 inp_source_p6 inp_p6 50
Vinn_p6 inn_source_p6 0 0.5995
Rinn_p6 inn_source_p6 inn_p6 50
Xp6 vdd 0 inp_p6 inn_p6 refp_p6 refn_p6 q_p6 reset_on_p ref_on_p ref_onb_p sense_p senseb_p bottom_off_p hold_p track_p fire_p comparator
Cload_p6 q_p6 0 3f

Vrefp_n6 refp_source_n6 0 1.1000
Rrefp_n6 refp_source_n6 refp_n6 50
Vrefn_n6 refn_source_n6 0 0.6000
Rrefn_n6 refn_source_n6 refn_n6 50
Vinp_n6 inp_source_n6 0 1.0995
Rinp_n6 inp_source_n6 inp_n6 50
Vinn_n6 inn_source_n6 0 0.6005
Rinn_n6 inn_source_n6 inn_n6 50
Xn6 vdd 0 inp_n6 inn_n6 refp_n6 refn_n6 q_n6 reset_on_n ref_on_n ref_onb_n sense_n senseb_n bottom_off_n hold_n track_n fire_n comparator
Cload_n6 q_n6 0 3f

* Latches on the other side of the decision
.ic v(q_p1)=0 v(q_p2)=0 v(q_p3)=0 v(q_p4)=0 v(q_p5)=0 v(q_p6)=0
.ic v(q_n1)={vdd} v(q_n2)={vdd} v(q_n3)={vdd} v(q_n4)={vdd} v(q_n5)={vdd} v(q_n6)={vdd}

.control
set num_threads=1
save v(clk) i(vsupply) v(q_p1) v(q_n1) v(q_p2) v(q_n2) v(q_p3) v(q_n3) v(q_p4) v(q_n4) v(q_p5) v(q_n5) v(q_p6) v(q_n6)
tran 20p 25n

* Decision time from clk to q, both at half the supply
meas tran clock_high find v(clk) at=14n
let half = clock_high/2
meas tran clock_edge when v(clk)=$&half rise=1
* A failed measure keeps its old value, so each starts from -1 and a miss withholds the figure.
let worst = 0
let missing = 0
foreach name p1 p2 p3 p4 p5 p6
  let edge = -1
  meas tran edge when v(q_$name)=$&half rise=1 td=5n
  if edge < 0
    let missing = missing + 1
  end
  if edge - clock_edge > worst
    let worst = edge - clock_edge
  end
end
foreach name n1 n2 n3 n4 n5 n6
  let edge = -1
  meas tran edge when v(q_$name)=$&half fall=1 td=5n
  if edge < 0
    let missing = missing + 1
  end
  if edge - clock_edge > worst
    let worst = edge - clock_edge
  end
end
let decision = worst*1e9
if missing > 0
  echo "comparator: $&missing outputs never decided; no decision time"
else
  echo "decision_ns = $&decision"
end

* Supply current per comparator at 5 MS/s, with a sixth of a phase generator
* The run holds one decision and one reset. The standing current, taken at its
* end, flows over the whole 200 ns conversion instead.
meas tran charge integ i(vsupply) from=5n to=25n
meas tran standing avg i(vsupply) from=22n to=25n
let current = -((charge - standing*20e-9)/200e-9 + standing)/12*1e6
echo "supply_ua = $&current"
.endc

.end
