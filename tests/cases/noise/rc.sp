noise integration check: kT/C of an RC, integrated as the noise bench integrates
.param cload=1p
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 {cload}
.temp 27
.control
set num_threads=1
noise v(out) vin dec 20 1e3 10e9
let total = onoise_total
echo "onoise_10g $&total"
.endc
.end
