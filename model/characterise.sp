* chronosettle device characterisation for the budget model
* model/characterise.py fills in the @...@ fields and runs this deck in batch mode.
.lib @LIB@ @CORNER@
.temp @TEMP@
.option gmin=1e-15

* nfet, source at ground, drain held in saturation
vgn gn 0 dc 0.5 ac 0
vdn dn 0 dc 0.9 ac 0
xmn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=@LN@ ad=2.9 as=2.9 pd=20.58 ps=20.58

* pfet, mirrored about a 1.8 V rail
vsp sp 0 dc 1.8
vgp gp 0 dc 1.3 ac 0
vdp dp 0 dc 0.9 ac 0
xmp dp gp sp sp sky130_fd_pr__pfet_01v8 w=10 l=@LP@ ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
set noaskquit
let vstart = 0.2
let vstep = 0.01
let npoints = 141
echo "device vgs id cgg cdd" > @OUT@
let k = 0
while k < npoints
  let vgs = vstart + k*vstep
  let vgp_dc = 1.8 - vgs
  alter vgn dc = vgs
  alter vgp dc = vgp_dc
  op
  let idn = -i(vdn)
  let idp = i(vdp)

* gate capacitance: 1 V ac on the gate at 1 MHz, drain at ac ground
  alter vgn ac = 1
  alter vgp ac = 1
  alter vdn ac = 0
  alter vdp ac = 0
  ac lin 1 1e6 1e6
  let cggn = abs(imag(i(vgn)))/(2*pi*1e6)
  let cggp = abs(imag(i(vgp)))/(2*pi*1e6)

* drain capacitance: 1 V ac on the drain, gate at ac ground
  alter vgn ac = 0
  alter vgp ac = 0
  alter vdn ac = 1
  alter vdp ac = 1
  ac lin 1 1e6 1e6
  let cddn = abs(imag(i(vdn)))/(2*pi*1e6)
  let cddp = abs(imag(i(vdp)))/(2*pi*1e6)
  alter vdn ac = 0
  alter vdp ac = 0

  echo "nfet $&vgs $&op1.idn $&ac1.cggn $&ac2.cddn" >> @OUT@
  echo "pfet $&vgs $&op1.idp $&ac1.cggp $&ac2.cddp" >> @OUT@
  destroy all
  let k = k + 1
end
quit
.endc
.end
