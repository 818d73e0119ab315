* thresholds: sub-ADC decision thresholds by bisection

Vsupply vdd 0 {vdd}

* Input common mode, vcm unless a row moves it
.param incm=0.85

* References and input
Vincm incm_level 0 {incm}
Vrefp refp_source 0 1.25
Rrefp refp_source vrefp 10
Vrefn refn_source 0 0.45
Rrefn refn_source vrefn 10
Vinp inp_source 0 0.85
Rinp inp_source vinp 50
Vinn inn_source 0 0.85
Rinn inn_source vinn 50

* Comparator clock
Vclk clk_source 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 20n 40n)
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

.control
set num_threads=1
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(vrefp) v(vrefn) v(vdd) v(incm_level)

* Reference at the pins
op
let vref = v(vrefp) - v(vrefn)
let half = v(vdd)/2
let incm = v(incm_level)
set vref = "$&vref"
set incm = "$&incm"
set half = "$&half"
destroy all

* Bisection, 10 steps over +-160 mV around each ideal threshold (0.31 mV)
* Each step is a fresh 3 ns transient with one clock edge at 0.5 ns, and q of
* the comparator under test is read at the end. A search that ends within one
* step of its range's edge has found no threshold, so it prints no figure.
set worst = 0
set lost = 0
let k = 1
while k <= 6
  let ideal = (2*k - 7)*$vref/8
  let low = ideal - 0.16
  let high = ideal + 0.16
  set low = "$&low"
  set high = "$&high"
  set node = "t$&k"
  let step = 0
  while step < 10
    let middle = ($low + $high)/2
    let inp = $incm + middle/2
    let inn = $incm - middle/2
    alter vinp dc = inp
    alter vinn dc = inn
    set middle = "$&middle"
    tran 20p 3n
    let q = v($node)[length(v($node)) - 1]
    if q > $half
      set high = "$middle"
    else
      set low = "$middle"
    end
    destroy all
    let step = step + 1
  end
  let found = ($low + $high)/2
  let error = 1000*(found - ideal)
  set number = "$&k"
  let magnitude = abs(error)
  if magnitude > 159
    echo "threshold $number: search ended at the edge of its +-160 mV range"
    set lost = 1
  else
    set name = threshold{$number}_error_mv
    echo "$name = $&error"
  end
  if magnitude > $worst
    set worst = "$&magnitude"
  end
  let k = k + 1
end
if $lost = 0
  echo "threshold_error_mv = $worst"
end
.endc

.end
