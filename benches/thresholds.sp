* thresholds: sub-ADC decision thresholds by bisection

Vsupply vdd 0 {vdd}

* Input common mode, vcm unless a row moves it
.param incm=0.85

* References
Vincm incm_level 0 {incm}
Vrefp refp_source 0 1.25
Rrefp refp_source vrefp 10
Vrefn refn_source 0 0.45
Rrefn refn_source vrefn 10

* One input pair for each comparator
* All six searches then share each transient. This is not exactly the sub-ADC,
* whose six input switches share one 50 Ohm source. Their charge has not quite
* settled when the top plates are held 0.4 ns after the switches close, so a
* shared input puts the outer thresholds up to 1.6 mV further from zero.
Vinp1 inp_source1 0 0.85
Rinp1 inp_source1 vinp1 50
Vinn1 inn_source1 0 0.85
Rinn1 inn_source1 vinn1 50
Vinp2 inp_source2 0 0.85
Rinp2 inp_source2 vinp2 50
Vinn2 inn_source2 0 0.85
Rinn2 inn_source2 vinn2 50
Vinp3 inp_source3 0 0.85
Rinp3 inp_source3 vinp3 50
Vinn3 inn_source3 0 0.85
Rinn3 inn_source3 vinn3 50
Vinp4 inp_source4 0 0.85
Rinp4 inp_source4 vinp4 50
Vinn4 inn_source4 0 0.85
Rinn4 inn_source4 vinn4 50
Vinp5 inp_source5 0 0.85
Rinp5 inp_source5 vinp5 50
Vinn5 inn_source5 0 0.85
Rinn5 inn_source5 vinn5 50
Vinp6 inp_source6 0 0.85
Rinp6 inp_source6 vinp6 50
Vinn6 inn_source6 0 0.85
Rinn6 inn_source6 vinn6 50

* Comparator clock
Vclk clk_source 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 20n 40n)
Rclk clk_source clk 200

* Ladder, phase generator and comparators as in the sub-ADC
Xph vdd 0 clk reset_on ref_on ref_onb sense senseb bottom_off hold track fire comparator_phases
Xladder vrefp vrefn 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 ladder
Xc1 vdd 0 vinp1 vinn1 tap3 tap13 t1 reset_on ref_on ref_onb sense senseb bottom_off hold track fire comparator
Xc2 vdd 0 vinp2 vinn2 tap5 tap11 t2 reset_on ref_on ref_onb sense senseb bottom_off hold track fire comparator
Xc3 vdd 0 vinp3 vinn3 tap7 tap9 t3 reset_on ref_on ref_onb sense senseb bottom_off hold track fire comparator
Xc4 vdd 0 vinp4 vinn4 tap9 tap7 t4 reset_on ref_on ref_onb sense senseb bottom_off hold track fire comparator
Xc5 vdd 0 vinp5 vinn5 tap11 tap5 t5 reset_on ref_on ref_onb sense senseb bottom_off hold track fire comparator
Xc6 vdd 0 vinp6 vinn6 tap13 tap3 t6 reset_on ref_on ref_onb sense senseb bottom_off hold track fire comparator

* Estimated wire load
Cwclk clk 0 6f
Cwp1 vinp1 0 1f
Cwn1 vinn1 0 1f
Cwp2 vinp2 0 1f
Cwn2 vinn2 0 1f
Cwp3 vinp3 0 1f
Cwn3 vinn3 0 1f
Cwp4 vinp4 0 1f
Cwn4 vinn4 0 1f
Cwp5 vinp5 0 1f
Cwn5 vinn5 0 1f
Cwp6 vinp6 0 1f
Cwn6 vinn6 0 1f

* Encoder input load
Cl1 t1 0 3f
Cl2 t2 0 3f
Cl3 t3 0 3f
Cl4 t4 0 3f
Cl5 t5 0 3f
Cl6 t6 0 3f

.control
set num_threads=1
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(vrefp) v(vrefn) v(vdd) v(incm_level)

* Reference at the pins
op
let vref = v(vrefp) - v(vrefn)
let half = v(vdd)/2
let incm = v(incm_level)
set results = "$curplot"

* Bisection, 10 steps over +-160 mV around each ideal threshold (0.31 mV)
* Each step is one fresh 3 ns transient with one clock edge at 0.5 ns, and
* every comparator's q is read at its end. A search that ends within one
* step of its range's edge has found no threshold, so it prints no figure.
let ideal = vector(6)
let ideal = (2*ideal - 5)*vref/8
let middle = ideal
let width = 0.16
let step = 0
while step < 10
  foreach k 1 2 3 4 5 6
    let index = $k - 1
    let inp = incm + middle[index]/2
    let inn = incm - middle[index]/2
    alter vinp$k dc = inp
    alter vinn$k dc = inn
  end
  tran 20p 3n
  set run = "$curplot"
  let high = vector(6)
  foreach k 1 2 3 4 5 6
    let index = $k - 1
    let high[index] = v(t$k)[length(v(t$k)) - 1]
  end
  setplot $results
  let width = width/2
  let middle = middle + width*(1 - 2*({$run}.high gt half))
  destroy $run
  let step = step + 1
end

set worst = 0
set lost = 0
foreach k 1 2 3 4 5 6
  let index = $k - 1
  let error = 1000*(middle[index] - ideal[index])
  let magnitude = abs(error)
  if magnitude > 159
    echo "threshold $k: search ended at the edge of its +-160 mV range"
    set lost = 1
  else
    echo "threshold{$k}_error_mv = $&error"
  end
  if magnitude > $worst
    set worst = "$&magnitude"
  end
end
if $lost = 0
  echo "threshold_error_mv = $worst"
end
.endc

.end
