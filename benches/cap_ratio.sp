capacitor array ratio error with its wiring parasitics
* C_k is the charge into a summing node per volt of differential drive on bottom-plate
* pair k, that is C(own plate k) - C(other side's plate k) to that node. ratio_error_pct
* is the largest |C_k / (C_f / 2) - 1| over the six Cs of both sides, in percent, and
* side_mismatch_pct the largest |C_k,p / C_k,n - 1| over all seven pairs.
* By reciprocity we drive a summing node with 1 V ac and read the current of every
* bottom-plate source, so two copies of the array (one per summing node) give every
* coupling in one .ac point.

vcmi_src vcmi 0 0.4
vmid_src mid 0 {vdd/2}

* copy a: sump driven, sumn held
vsa srca 0 dc 0.4 ac 1
rsa srca suma 10
vha sumna vcmi 0
xa 0 suma sumna afp ap1 ap2 ap3 ap4 ap5 ap6 afn an1 an2 an3 an4 an5 an6 cap_array

* copy b: sumn driven, sump held
vsb srcb 0 dc 0.4 ac 1
rsb srcb sumb 10
vhb sumpb vcmi 0
xb 0 sumpb sumb bfp bp1 bp2 bp3 bp4 bp5 bp6 bfn bn1 bn2 bn3 bn4 bn5 bn6 cap_array

* bottom plates held at mid-supply, each through its own ammeter and 10 Ohm
vapf mid hapf 0
rapf hapf afp 10
vap1 mid hap1 0
rap1 hap1 ap1 10
vap2 mid hap2 0
rap2 hap2 ap2 10
vap3 mid hap3 0
rap3 hap3 ap3 10
vap4 mid hap4 0
rap4 hap4 ap4 10
vap5 mid hap5 0
rap5 hap5 ap5 10
vap6 mid hap6 0
rap6 hap6 ap6 10
vanf mid hanf 0
ranf hanf afn 10
van1 mid han1 0
ran1 han1 an1 10
van2 mid han2 0
ran2 han2 an2 10
van3 mid han3 0
ran3 han3 an3 10
van4 mid han4 0
ran4 han4 an4 10
van5 mid han5 0
ran5 han5 an5 10
van6 mid han6 0
ran6 han6 an6 10
vbpf mid hbpf 0
rbpf hbpf bfp 10
vbp1 mid hbp1 0
rbp1 hbp1 bp1 10
vbp2 mid hbp2 0
rbp2 hbp2 bp2 10
vbp3 mid hbp3 0
rbp3 hbp3 bp3 10
vbp4 mid hbp4 0
rbp4 hbp4 bp4 10
vbp5 mid hbp5 0
rbp5 hbp5 bp5 10
vbp6 mid hbp6 0
rbp6 hbp6 bp6 10
vbnf mid hbnf 0
rbnf hbnf bfn 10
vbn1 mid hbn1 0
rbn1 hbn1 bn1 10
vbn2 mid hbn2 0
rbn2 hbn2 bn2 10
vbn3 mid hbn3 0
rbn3 hbn3 bn3 10
vbn4 mid hbn4 0
rbn4 hbn4 bn4 10
vbn5 mid hbn5 0
rbn5 hbn5 bn5 10
vbn6 mid hbn6 0
rbn6 hbn6 bn6 10

.control
ac lin 1 1meg 1meg
let wa = 2 * pi * 1e6 * abs(v(suma))
let wb = 2 * pi * 1e6 * abs(v(sumb))

* couplings to sump from copy a, to sumn from copy b
foreach k f 1 2 3 4 5 6
  let cp$k = (abs(i(vap$k)) - abs(i(van$k))) / wa
  let cn$k = (abs(i(vbn$k)) - abs(i(vbp$k))) / wb
end

let ratio_error = 0
foreach k 1 2 3 4 5 6
  let error = 100 * abs(cp$k / (cpf / 2) - 1)
  if error > ratio_error
    let ratio_error = error
  end
  let error = 100 * abs(cn$k / (cnf / 2) - 1)
  if error > ratio_error
    let ratio_error = error
  end
end

let side_mismatch = 0
foreach k f 1 2 3 4 5 6
  let error = 100 * abs(cp$k / cn$k - 1)
  if error > side_mismatch
    let side_mismatch = error
  end
end

* a missing plate or an open summing node must fail, not look ideal
let smallest = cpf
foreach k f 1 2 3 4 5 6
  if cp$k < smallest
    let smallest = cp$k
  end
  if cn$k < smallest
    let smallest = cn$k
  end
end
if smallest < 100e-15
  let ratio_error = 100
end

let cf_ff = cpf * 1e15
let cs_ff = (cp1 + cp2 + cp3 + cp4 + cp5 + cp6) * 1e15
echo "ratio_error_pct = $&ratio_error"
echo "side_mismatch_pct = $&side_mismatch"
echo "cf_ff = $&cf_ff"
echo "cs_total_ff = $&cs_ff"
.endc
.end
