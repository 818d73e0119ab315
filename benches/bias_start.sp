bias start-up on a 1 ms and a 2 us supply ramp
* Two copies of the bias block, one per ramp, in one transient. A line counts as settled once it
* stays within 1 % of its final value. Lines that hang from vdd (vbp, vcp, vboostp) are judged by
* their distance from vdd, because on the slow ramp their absolute level tracks the supply.

.param tslow=1m tfast=2u
vslow vdds 0 pwl(0 0 {tslow} {vdd})
vfast vddf 0 pwl(0 0 {tfast} {vdd})
xslow vdds 0 vbps vbns vcps vboostps vboostns vrefcms bias
xfast vddf 0 vbpf vbnf vcpf vboostpf vboostnf vrefcmf bias

.control
tran 10n 1.05m 0 200n

* 95 % points of the two ramps, from tslow and tfast above
let t95s = 0.95 * 1e-3
let t95f = 0.95 * 2e-6

* time of the last excursion beyond 1 % for each line
let worst = 0
foreach line vbp vcp vboostp
  let x = v(vdds) - v({$line}s)
  let bad = abs(x - x[length(x) - 1]) gt 0.01 * abs(x[length(x) - 1])
  let last = vecmax(time * bad) - t95s
  if last > worst
    let worst = last
  end
  let x = v(vddf) - v({$line}f)
  let bad = abs(x - x[length(x) - 1]) gt 0.01 * abs(x[length(x) - 1])
  let last = vecmax(time * bad) - t95f
  if last > worst
    let worst = last
  end
end
foreach line vbn vboostn vrefcm
  let x = v({$line}s)
  let bad = abs(x - x[length(x) - 1]) gt 0.01 * abs(x[length(x) - 1])
  let last = vecmax(time * bad) - t95s
  if last > worst
    let worst = last
  end
  let x = v({$line}f)
  let bad = abs(x - x[length(x) - 1]) gt 0.01 * abs(x[length(x) - 1])
  let last = vecmax(time * bad) - t95f
  if last > worst
    let worst = last
  end
end
let startup = worst * 1e6
let isup = -i(vslow)
let ibias = isup[length(isup) - 1] * 1e3
echo "bias_startup_us = $&startup"
echo "bias_current_ma = $&ibias"
.endc
.end
