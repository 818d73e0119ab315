* thresholds: sub-ADC decision thresholds by bisection

Vsupply vdd 0 {vdd}

* References and input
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
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(vrefp) v(vrefn) v(vdd)

* Reference at the pins
op
let vref = v(vrefp) - v(vrefn)
let half = v(vdd)/2
set vref = "$&vref"
set half = "$&half"
destroy all

* Bisection, 9 steps over +-80 mV around each ideal threshold (0.31 mV)
* Each step is a fresh 3 ns transient with one clock edge at 0.5 ns, and q of
* the comparator under test is read at the end.
set worst = 0
let k = 1
while k <= 6
  let ideal = (2*k - 7)*$vref/8
  let low = ideal - 0.08
  let high = ideal + 0.08
  set low = "$&low"
  set high = "$&high"
  set node = "t$&k"
  let step = 0
  while step < 9
    let middle = ($low + $high)/2
    let inp = 0.85 + middle/2
    let inn = 0.85 - middle/2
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
  set name = threshold{$number}_error_mv
  echo "$name = $&error"
  let magnitude = abs(error)
  if magnitude > $worst
    set worst = "$&magnitude"
  end
  let k = k + 1
end
echo "threshold_error_mv = $worst"
.endc

.end
