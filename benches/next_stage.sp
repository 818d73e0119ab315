* Second-stage sampler as a load on the residue

.subckt next_stage_inv in out vdd vss wn=0.42 wp=0.84 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends next_stage_inv

.subckt next_stage_nand2 a b out vdd vss wn=0.84 wp=0.84
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends next_stage_nand2

.subckt next_stage_nor2 a b out vdd vss wn=0.42 wp=1.68
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* About 35 fF on the stack node. While b is high it floats at vdd once a
* rises, and a's edge lifts it past vdd through xpa's gate-drain overlap.
xk vss mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends next_stage_nor2

.subckt next_stage_tgate a b en enb vdd vss wn=1 wp=2
xn a en b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends next_stage_tgate


* Bootstrap for the input switch, charged while phi2e is low. 100 fF
* against about 15 fF on the gate net, sequenced as the stage bootstrap
* (switches_boot): the bottom plate is released 0.4 to 0.65 ns after ck rises
* and grounded 0.2 to 0.35 ns after it falls, from a delay of its own.
.subckt next_stage_boot vdd vss ck ckb vin gate top
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* estimated bottom-plate parasitic of the 100 fF capacitor and gate wire load
cbot bot vss 3f
cwg gate vss 3f

* charge phase
* 2 um holds the top plate at vdd while the gate net is first charged
xmc top gate vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 6 um keeps the bottom plate near ground while it supplies the gate charge
xmbot bot botoff vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* minimum size, little channel charge to kick ctl above vdd
xmctlp ctl ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate pull-down, cascode and a weak xmoff as in switches_boot
xmcas gate vdd off vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* minimum size, only holds the off node
xmhold off ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.5 um, the gate falls over 0.65 ns at ff
xmoff off ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* track phase
* 1 um pulls ctl down to the grounded bottom plate within 0.1 ns
xmctln ctl ck bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 15 fF from ctl to the bottom plate, absorbs the charge xmctlp injects
xcc bot ctl bot vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.5 um sets the peak gate-charging current that xmbot has to carry
xmp gate ctl top top sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 2 um lifts the bottom plate to vin within 0.2 ns of release
xma bot gate vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom-plate release delay
* weak pull-down, sets the release delay
xdn late1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 um pull-up, sets the grounding delay
xdp late1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 50 fF delay load
xdc vss late1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdb late1 late vdd vss next_stage_inv
* drives the 6 um xmbot gate
xdd late botoff vdd vss next_stage_inv wn=1 wp=2
.ends next_stage_boot

.subckt next_stage vdd vss inp inn phi2e vrefp vrefn vcm dsel botp botn topp topn

* top-plate clock, 1/2 um drivers for the 6/4 um top-plate gates
xc1 phi2e n1 vdd vss next_stage_inv
xc2 n1 n2 vdd vss next_stage_inv wn=1 wp=2
xc3 n2 n3 vdd vss next_stage_inv wn=1 wp=2

* The bottom plates stay on the residue for 1 to 1.5 ns after the top
* plates open, so the voltage across the capacitors holds the sample exactly
* and can be read from 193.3 to 194 ns. Opening them at once would let the
* bottom-switch charge move the floating plates and spoil the reading through
* the top-plate parasitic.
* The delays are min-length inverters into a poly resistor and a MOS
* capacitor. Long-channel inverters kick their outputs past vdd through their
* gate-drain capacitance, and a skewed inverter alone spreads the delay about
* two to one over the corners, wider than the 1 to 1.5 ns window.
xd1 n2 d1 vdd vss next_stage_inv
* about 34 kohm into 50 fF
xd1r d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=29
xd1c vss d2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd2 d2 d3 vdd vss next_stage_inv
xb1 d3 bb vdd vss next_stage_inv
xb2 bb bt vdd vss next_stage_inv wn=1 wp=2

* DAC connects about 2 ns after the bottom plates open
xl1 bt l1 vdd vss next_stage_inv
* about 33 kohm into 100 fF
xl1r l1 l2 vss sky130_fd_pr__res_high_po_0p35 l=28
xl1c vss l2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xl2 l2 late vdd vss next_stage_inv

* DAC levels while phi2e is low
xen n2 late en vdd vss next_stage_nor2
xenb en enb vdd vss next_stage_inv
xds dsel dselb vdd vss next_stage_inv
xgpp en dsel gpp vdd vss next_stage_nand2
xgpn enb dsel gpn vdd vss next_stage_nor2
xgnn enb dselb gnn vdd vss next_stage_nor2
xgnp en dselb gnp vdd vss next_stage_nand2

* Kick loads of about 8 fF on the small nodes that a fast edge drives. The
* select edge from the bench pulls dselb below ground and lifts gpn and gnn
* past vdd, the rising n2 lifts en past vdd, and the falling en pulls late
* below ground. A PMOS to vdd loads a
* node that is kicked while low, an NMOS to vss one kicked while high.
xkds vdd dselb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xklate vdd late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkgpn vss gpn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkgnn vss gnn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xken vss en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DAC switches, a few kohm is plenty for the 100 ns hold
xmpp botp gpp vrefp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpn botp gpn vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnn botn gnn vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnp botn gnp vrefp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Bootstrapped input switches, about 350 ohm at ss. A transmission gate
* nearly opens around 0.85 V at ss, 1.7 V and -20 C.
xbtp vdd vss bt bb inp gatep bootp next_stage_boot
xbtn vdd vss bt bb inn gaten bootn next_stage_boot

* Bench-only DC paths: an operating point cannot hold the bootstrap charge,
* so .op and .ac runs would see the input switches nearly off at ss. The
* boosted level is defined behind 100 Mohm, which moves the bootstrap charge
* by well under 1 mV over a transient phase.
ebtp bootrefp vss value={v(inp,vss) + 0.82*v(vdd,vss)}
ebtn bootrefn vss value={v(inn,vss) + 0.82*v(vdd,vss)}
rbtp bootrefp bootp 1e8 noisy=0
rbtn bootrefn bootn 1e8 noisy=0
xinp botp gatep inp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinn botn gaten inn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* top plates to vcm, about 16 kohm at ss, settled well inside the phase
xtop topp vcm n2 n3 vdd vss next_stage_tgate wn=6 wp=4
xton topn vcm n2 n3 vdd vss next_stage_tgate wn=6 wp=4

* 250 fF a side as two 125 fF units
xcp1 topp botp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcp2 topp botp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcn1 topn botn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcn2 topn botn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* estimated bottom-plate parasitics and top-plate wire loads
cbp botp vss 8f
cbn botn vss 8f
cwtp topp vss 3f
cwtn topn vss 3f

* estimated input load of the second-stage comparators
ccmp inp vss 50f
ccmn inn vss 50f

.ends next_stage
