* Comparator phase generator, shared by the sub-ADC's six comparators
* One generator times all six comparators, so they sample, hold and fire together. Every stage that
* drives the comparators is six times the size that one comparator needs, and each of its nets
* carries six comparators' gates, so the edges keep the timing of a generator per comparator.
* The delay stages inside keep their sizes; where a six-times gate now loads a delay node, that
* node's MIM is smaller by the same capacitance.
.subckt comparator_phases vdd vss clk reset_on ref_on ref_onb sense senseb bottom_off hold track fire

* Clock phases
* While clk is low the bottom plates sit on the ladder taps and the top plates
* on the reset level. When clk rises the top plates are released first, then
* the taps, and then the bootstrapped switches put the inputs on the bottom
* plates. The top plates then carry the input minus the threshold, and both
* sides sit at the same level at the threshold whatever the common mode.
Mc1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
Mc1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
Mc2n clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
Mc2p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
Mc3n clkd2b clkd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad={2.5*0.29} as={2.5*0.29} pd={2*(2.5+0.29)} ps={2*(2.5+0.29)}
Mc3p clkd2b clkd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
Mc4n clkd3 clkd2b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
Mc4p clkd3 clkd2b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}

* Top-plate reset, off first when clk rises and on last after it falls
Mrsna reset_on clk vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad={2.5*0.29} as={2.5*0.29} pd={2*(2.5+0.29)} ps={2*(2.5+0.29)}
Mrsnb reset_on clkd3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad={2.5*0.29} as={2.5*0.29} pd={2*(2.5+0.29)} ps={2*(2.5+0.29)}
Mrspa reset_stack clk vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
Mrspb reset_on clkd3 reset_stack vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}

* Reference phase, off after the reset and on again only once sense is low
Mrfna ref_on clkd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
Mrfnb ref_on sense vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
Mrfpa ref_stack clkd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
Mrfpb ref_on sense ref_stack vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
Mrfbn ref_onb ref_on vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
Mrfbp ref_onb ref_on vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}

* Reference phase again, for the sense gate
* The wide sense gate hangs on its own driver. On ref_on its drain overlap
* pulled ref_on 0.22 V below ground when sense fell. Taking it from ref_onb
* also keeps the input switches open until the PMOS tap switches are off.
Mrln ref_late ref_onb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}
Mrlp ref_late ref_onb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)}

* Sense phase, 12/48 um (2/8 um for each comparator) so the bootstraps start within 0.1 ns of ref_late
Msnna sense clkb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}
Msnnb sense ref_late vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}
Msnpa sense_stack clkb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)}
Msnpb sense ref_late sense_stack vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)}
Msnbn senseb sense vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
Msnbp senseb sense vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}

* Bootstrap bottom plates, released with sense and grounded two delays after it falls
* Only the sense inputs of this gate are six times wider. Grounding the plates is not timed, so
* the late2 inputs keep one comparator's size: at six times their overlap kicked late2 0.1 V below
* ground at ff.
Ml1n late1 sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Ml1p late1 sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xcl1 late1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Ml2n late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Ml2p late2 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xcl2 late2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Mbona bottom_off sense vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
Mbonb bottom_off late2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
Mbopa bottom_stack sense vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
Mbopb bottom_off late2 bottom_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}

* Hold delay
* Two stages whose 2 um pull-downs discharge about 75 fF each, all MIM on
* hold1, and on hold2 53 fF of MIM beside the hold driver's 18 um of gate. Wide
* devices track the bootstrapped switches over the corners better than
* minimum ones, and the hold must come after the top plates have settled
* (0.65 ns after clk at ff, 0.9 ns at ss).
Mh1n hold1 sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Mh1p hold1 sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xch1 hold1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Mh2n hold1b hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
Mh2p hold1b hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
Mh3n hold2 hold1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Mh3p hold2 hold1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xch2 hold2 vss sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1
* hold drives the twelve 2 um dummies and the track driver
Mh4n hold hold2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)}
Mh4p hold hold2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}
* track drives the twelve 4 um hold switches and the fire driver
Mh5n track hold vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}
Mh5p track hold vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)}
* fire drives the six tails, reset devices and kick capacitor pairs
* Only the rising edge is timed. Fire falls slowly through 2.5 um (0.42 um for each comparator), so the tail
* and the reset devices hand over gently. A fast fall pushed the tail and the
* input pair drains 0.15 V below ground at ff.
Mf1n fire track vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad={2.5*0.29} as={2.5*0.29} pd={2*(2.5+0.29)} ps={2*(2.5+0.29)}
Mf1p fire track vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)}

* Estimated wire load: each shared line runs past six comparators
Cw1 reset_on vss 10f
Cw2 ref_on vss 12f
Cw3 ref_onb vss 10f
Cw4 sense vss 12f
Cw5 senseb vss 10f
Cw6 bottom_off vss 10f
Cw7 hold vss 10f
Cw8 track vss 10f
Cw9 fire vss 12f

.ends comparator_phases
