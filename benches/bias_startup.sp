chronosettle bias_startup: the bias generator alone on a 1 ms supply ramp, against a copy that the bench starts
* The generator under test has only its own start-up circuit. The reference copy is the same cell on
* a supply of its own with the same ramp; a bench current pulse out of its PMOS gate line near the
* end of the ramp lifts it out of the zero-current state. Its constant-gm core holds itself once
* started, so the copy shows the working point that the generator under test must reach by itself.

* Supplies: 1 ms ramps behind 0.2 Ohm each
vsup vddsrc 0 pwl(0 0 1m {vdd})
rsup vddsrc vdd 0.2
vsupr vddrsrc 0 pwl(0 0 1m {vdd})
rsupr vddrsrc vddr 0.2

xbias vdd 0 vbp vbn vcp vboostp vboostn vref_cm bias
xref vddr 0 rvbp rvbn rvcp rvboostp rvboostn rvref_cm bias

* Start pulse: 2 uA out of the copy's pg for 20 us from 0.9 ms, about a fifth of a core branch
ikick xref.pg 0 pwl(0 0 0.9m 0 0.901m 2u 0.92m 2u 0.921m 0)

* Gear at 5 ns steps throughout. A start-up that keeps pulling on the running core cycles at about
* 150 ns, which gear damps away at 20 ns steps; at 5 ns the swing is within 10% of a 2 ns run.
.option method=gear

.control
set num_threads=1
save v(vbp) v(vbn) v(vcp) v(vboostp) v(vboostn) v(vref_cm)
+ v(rvbp) v(rvbn) v(rvcp) v(rvboostp) v(rvboostn) v(rvref_cm) i(vsupr) v(xbias.kick)
tran 5n 1.2m 0.99m 5n
* start-up pull gate over the last 0.1 ms, which tells that the start-up has let go of the core
meas tran kick_v max v(xbias.kick) from=1.1e-3 to=1.2e-3
* supply current of the started copy at the end, which tells that the pulse started it
meas tran copy_supply_current find i(vsupr) at=1.19e-3
wrdata bias_startup.txt v(vbp) v(rvbp) v(vbn) v(rvbn) v(vcp) v(rvcp) v(vboostp) v(rvboostp) v(vboostn) v(rvboostn) v(vref_cm) v(rvref_cm)
echo "ramp_end 1e-3 end 1.2e-3 copy_supply_current $&copy_supply_current" > post.txt
.endc
.end
