chronosettle cap_values: segment capacitances of the capacitor array
* Each summing node carries 1 V of AC and every bottom plate sits on AC ground through its own
* 0 V source, so a plate's current over omega is its segment's capacitance, and the summing node's
* own current less the segments' is its parasitic capacitance.

vsump sump 0 dc 0.4 ac 1
vsumn sumn 0 dc 0.4 ac 1
vpf bfp 0 dc 0
vp1 bp1 0 dc 0
vp2 bp2 0 dc 0
vp3 bp3 0 dc 0
vp4 bp4 0 dc 0
vp5 bp5 0 dc 0
vp6 bp6 0 dc 0
vnf bfn 0 dc 0
vn1 bn1 0 dc 0
vn2 bn2 0 dc 0
vn3 bn3 0 dc 0
vn4 bn4 0 dc 0
vn5 bn5 0 dc 0
vn6 bn6 0 dc 0

xarray 0 sump sumn bfp bp1 bp2 bp3 bp4 bp5 bp6 bfn bn1 bn2 bn3 bn4 bn5 bn6 cap_array

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
foreach side p n
  let total = abs(i(vsum$side))/omega
  echo "sum$side $&total" >> caps.txt
  foreach segment f 1 2 3 4 5 6
    let value = abs(i(v$side$segment))/omega
    echo "c$segment$side $&value" >> caps.txt
  end
end
.endc
.end
