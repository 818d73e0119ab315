* MDAC switches, bootstrap circuits and local clock drivers

* Logic helpers, minimum length unless noted

.subckt switches_inv in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends switches_inv

* series NMOS doubled for a balanced edge
.subckt switches_nand2 a b out vdd vss wn=0.84 wp=0.84
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends switches_nand2

* series PMOS at four times minimum for a balanced edge
.subckt switches_nor2 a b out vdd vss wn=0.42 wp=1.68
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends switches_nor2

.subckt switches_tgate a b en enb vdd vss wn=1 wp=2
xn a en b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends switches_tgate

* DAC gate NOR. The stack node floats at vdd while b is high and a rises,
* and a's edge lifts it past vdd through xpa's gate-drain overlap, so it
* carries a MOS load of about 10 fF.
.subckt switches_dac_nor2 a b out vdd vss wn=0.42 wp=1.68
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmid vss mid vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.8 ad=0.406 as=0.406 pd=3.38 ps=3.38
.ends switches_dac_nor2

* DAC gate NAND. The stack node floats at ground while b is low, and b's
* falling edge pulls it below ground through xnb's gate-drain overlap, so it
* carries a MOS load of about 18 fF to vdd.
.subckt switches_dac_nand2 a b out vdd vss wn=0.84 wp=0.84
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmid vdd mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
.ends switches_dac_nand2

* One capacitor DAC bit, both sides. The positive bottom plate goes to vrefp
* and the negative one to vrefn when sel is high, the other way round when low.
.subckt switches_dac vdd vss ph2 ph2b sel vrefp vrefn bp bn
* minimum-size select inverter, the select is static during phase 2
xsel sel selb vdd vss switches_inv wn=0.42 wp=0.84
* About 8 fF on selb. The select's rising edge otherwise lifts selb about
* 50 mV above vdd through the inverter's gate-drain overlap at ff.
xselc vss selb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xgpp ph2 sel gpp vdd vss switches_dac_nand2
xgpn ph2b sel gpn vdd vss switches_dac_nor2
xgnn ph2b selb gnn vdd vss switches_dac_nor2
xgnp ph2 selb gnp vdd vss switches_dac_nand2

* PMOS to vrefp, NMOS to vrefn. The PMOS is wide because its body sits at
* vdd: at ss, 1.7 V and -20 C it gives about 2 kohm, the NMOS about 1 kohm.
xmpp bp gpp vrefp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpn bp gpn vrefn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnn bn gnn vrefn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnp bn gnp vrefp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends switches_dac

* Bootstrap: the capacitor is charged to vdd while ck is low and is placed
* between vin and the switch gates while ck is high. botoff is ck delayed and
* inverted by the caller. At the start of tracking the bottom plate stays
* grounded until the gate net has been charged from the top plate, because a
* floating bottom plate is pulled below ground by that charge. At the end it
* is grounded once the gate is below vdd, before the top plate can be left
* above vdd with the gate already low.
.subckt switches_boot vdd vss ck ckb botoff vin gate wcap=12 woff=1 loff=0.15
xcb top bot sky130_fd_pr__cap_mim_m3_1 w={wcap} l={wcap}

* charge phase
* 2 um holds the top plate at vdd while the gate net is first charged
xmc top gate vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 um keeps the bottom plate within 30 mV of ground while it supplies the gate charge
xmbot bot botoff vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* control pull-up, minimum size (little channel charge to kick ctl above vdd)
xmctlp ctl ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate pull-down. The gate reaches vin + vdd, so a cascode with its gate at
* vdd takes most of it. The off node is held at vdd while tracking and xmoff
* is kept weak against an 8 um cascode, so at ss (where the cascode source
* settles lowest) the cascode still sees below 1.9 V while the gate comes down.
xmcas gate vdd off vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2 um holds the off node near vdd while the boosted gate couples into it
xmhold off ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* set per instance: the gate falls in about 0.2 ns (input) or 0.7 ns (flip-around) at ff
xmoff off ckb vss vss sky130_fd_pr__nfet_01v8 w={woff} l={loff} ad={woff*0.29} as={woff*0.29} pd={2*(woff+0.29)} ps={2*(woff+0.29)}

* track phase
* 1 um pulls ctl down to the grounded bottom plate within 0.1 ns
xmctln ctl ck bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* About 15 fF from ctl to the bottom plate. It absorbs the charge that xmctlp
* injects into ctl when ck rises, and the charge circulates through xmctln
* instead of landing on the bottom plate, so ctl stays within vdd.
xcc bot ctl bot vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.5 um sets the peak gate-charging current that xmbot has to carry
xmp gate ctl top top sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 2 um lifts the bottom plate to vin within 0.2 ns of release
xma bot gate vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends switches_boot


.subckt switches vdd vss phi1 phi1e phi2 vinp vinn vcmi vrefp vrefn sel1 sel2 sel3 sel4 sel5 sel6
+ sump sumn bfp bfn bp1 bp2 bp3 bp4 bp5 bp6 bn1 bn2 bn3 bn4 bn5 bn6 aoutp aoutn vresp vresn
+ clkc ph1d ph2d

* Clock receivers, minimum size so the 200 ohm clock source sees only a few fF
xrx1 phi1 phi1b vdd vss switches_inv
xrx1e phi1e phi1eb vdd vss switches_inv
xrx2 phi2 phi2b vdd vss switches_inv
* About 8 fF on each small stage output that a fast input edge drives. At ff
* and 1.9 V the Miller kick plus the drawn wiring otherwise lifts these nodes
* 50 to 60 mV above vdd, past the 1.95 V the models are valid to.
xrx1c vss phi1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrx1ec vss phi1eb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrx2c vss phi2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Non-overlap: each phase-1 driver waits for ph2 to be low and ph2 waits
* for ph1, so a skewed or overlapping bench clock cannot short the phases.
xno1 phi1b ph2 ph1x vdd vss switches_nor2
xno1e phi1eb ph2 topx vdd vss switches_nor2
xno2 phi2b ph1 ph2x vdd vss switches_nor2

* phase 1 drivers, fan-out of about four into the bootstraps and the short
xd1a ph1x ph1b vdd vss switches_inv wn=1.5 wp=3
xd1b ph1b ph1 vdd vss switches_inv wn=2 wp=4

* top-plate gate driver, 3/6 um gives a 0.05 ns edge on the two 6 um switches
xdta topx topb vdd vss switches_inv wn=1 wp=2
* kick load, as on the receiver outputs
xdtc vss topb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtb topb topgate vdd vss switches_inv wn=3 wp=6

* phase 2 drivers, 3/6 um for the twelve DAC gates and both bootstraps
xd2a ph2x ph2b vdd vss switches_inv wn=1.5 wp=3
xd2b ph2b ph2 vdd vss switches_inv wn=3 wp=6

* Comparator clock, three stages off the top-plate gate itself, so the
* comparators fire only once the top plates are open. Sized for about
* 100 fF of comparator clock inputs, 0.17 to 0.3 ns after the gate falls.
xck1 topgate clka vdd vss switches_inv wn=0.42 wp=0.84
* about 8 fF on clka, so the fast top-plate edge cannot kick it above vdd
xcka vss clka vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2 clka clkb vdd vss switches_inv wn=1 wp=2
xck3 clkb clkc vdd vss switches_inv wn=3 wp=6

* CMFB clocks, small loads
xcm1a ph1 ph1db vdd vss switches_inv wn=0.42 wp=0.84
* kick load
xcm1c vss ph1db vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm1b ph1db ph1d vdd vss switches_inv wn=1 wp=2
xcm2a ph2 ph2db vdd vss switches_inv wn=0.42 wp=0.84
* kick load
xcm2c vss ph2db vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm2b ph2db ph2d vdd vss switches_inv wn=1 wp=2

* Bottom-plate release for the input bootstraps: ph1 through a skewed
* inverter into a MOS load, then two inverters. The weak NMOS releases the
* bottom plates 0.45 ns (ff) to 0.8 ns (ss) after ph1 rises, once the gates
* are up. The strong PMOS grounds them 0.25 ns (ff) to 0.4 ns (ss) after ph1
* falls, once the gates are below vdd. The inverter devices are minimum
* length because a long-channel stage driven by a clock edge kicks its output
* past the rails through its gate-drain capacitance.
* weak pull-down, sets the release delay
xbd1n ph1late1 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong pull-up, sets the grounding delay
xbd1p ph1late1 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* about 50 fF delay load
xdc1 vss ph1late1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbd1b ph1late1 ph1late vdd vss switches_inv
* kick load
xbd1l vss ph1late vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the two 10 um xmbot gates
xbd1 ph1late botoff1 vdd vss switches_inv wn=1.5 wp=3
* 290 fF against about 45 fF on the gate net keeps the boost near 0.9 vdd
xbootp vdd vss ph1 ph1b botoff1 vinp gatep switches_boot
xbootn vdd vss ph1 ph1b botoff1 vinn gaten switches_boot

* Input switches, 2 um for every 125 fF unit so each branch has the same RC
* (about 60 ohm for the side at ss, 12 ohm change over the input range).
* Cf has two units, so bfp and bfn have two switches each.
xsfp1 bfp gatep vinp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsfp2 bfp gatep vinp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1 bp1 gatep vinp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 bp2 gatep vinp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp3 bp3 gatep vinp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp4 bp4 gatep vinp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp5 bp5 gatep vinp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp6 bp6 gatep vinp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsfn1 bfn gaten vinn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsfn2 bfn gaten vinn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 bn1 gaten vinn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2 bn2 gaten vinn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn3 bn3 gaten vinn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn4 bn4 gaten vinn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn5 bn5 gaten vinn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn6 bn6 gaten vinn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Top-plate switches to vcmi, about 200 ohm at ss (settles far inside the
* phase); larger would only add injected charge and summing-node parasitic
xtp sump topgate vcmi vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtn sumn topgate vcmi vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Flip-around switches, bootstrapped from the residue side. A transmission
* gate has a dead band near 0.85 V at ss, 1.7 V and -20 C (both devices near
* threshold), so it cannot reach R Cf below 0.3 ns over the whole swing.
* Bottom-plate release as for the input bootstraps. The flip-around gates
* fall slower (weak xmoff), so the grounding delay is 0.45 ns at ff here.
xbd2n ph2late1 ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbd2p ph2late1 ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdc2 vss ph2late1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbd2b ph2late1 ph2late vdd vss switches_inv
* kick load
xbd2l vss ph2late vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd2 ph2late botoff2 vdd vss switches_inv wn=1.5 wp=3
* 100 fF bootstrap for a 2 um switch, about 0.6 kohm or R Cf = 0.17 ns at ss.
* A 0.42/0.5 um xmoff lets the small gate net fall over 0.7 ns, which leaves
* room between the gate passing vdd and reaching ground to ground the plate.
xbootfp vdd vss ph2 ph2b botoff2 vresp fgatep switches_boot wcap=7 woff=0.42 loff=0.5
xbootfn vdd vss ph2 ph2b botoff2 vresn fgaten switches_boot wcap=7 woff=0.42 loff=0.5
xffp bfp fgatep vresp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xffn bfn fgaten vresn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output short, about 17 kohm at ss near 0.85 V, which is enough to hold the
* outputs together against the op-amp output resistance during reset
xshort aoutp aoutn ph1 ph1b vdd vss switches_tgate wn=6 wp=4

* DAC bits, one for each Cs half-unit
xdac1 vdd vss ph2 ph2b sel1 vrefp vrefn bp1 bn1 switches_dac
xdac2 vdd vss ph2 ph2b sel2 vrefp vrefn bp2 bn2 switches_dac
xdac3 vdd vss ph2 ph2b sel3 vrefp vrefn bp3 bn3 switches_dac
xdac4 vdd vss ph2 ph2b sel4 vrefp vrefn bp4 bn4 switches_dac
xdac5 vdd vss ph2 ph2b sel5 vrefp vrefn bp5 bn5 switches_dac
xdac6 vdd vss ph2 ph2b sel6 vrefp vrefn bp6 bn6 switches_dac

.ends switches
