* Switched-capacitor StrongARM comparator with bootstrapped input switches and a NAND latch
* Its phases come from comparator_phases, which the sub-ADC's six comparators share.

* Bootstrapped gate for one input switch
* The gate rises to vin plus about 0.85 vdd, so the switch keeps the same
* on-resistance over the whole input range, and its turn-on charge is nearly
* the same on both sides. The bottom plate is grounded only after the gate has
* come down, so the top plate never sits above vdd with the gate low.
.subckt comparator_boot vdd vss on onb bottom_off vin gate
Xcb captop capbot sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
* estimated bottom-plate parasitic, 0.06 fF/um^2 of plate
Cbot capbot vss 1.8f
Cwg gate vss 2f

* Charge phase, near minimum because the cap has the whole reference phase
Mchg captop gate vdd captop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
Mbot capbot bottom_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Mctlp pullup on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
* The bottom plate, and control with it, dips up to 0.16 V below ground while
* the top plate charges the gate. The cascode keeps that off the pull-up.
Mctlc control vss pullup vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

* Turn-on
* control follows the bottom plate through both devices, so the top-plate
* switch sees about 0.85 vdd whatever the input. The 1 x 1 um gate couples
* control to the bottom plate while it rises.
Mctln control on capbot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
Mctlq control onb capbot vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
Mcc capbot control capbot vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
* 2 um brings the gate up within about 0.2 ns at ss
Mtg gate control captop captop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Mbv capbot gate vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* Gate pull-down
* The gate reaches vin + 0.85 vdd, so a cascode with its gate at vdd takes most
* of it. The 0.5 um pull-down stays weak against the 2 um cascode, which keeps
* the cascode below 1.95 V while the gate comes down. The 4 um holder keeps the
* pull-down node near vdd against the kick of onb's rising edge (2.02 V at ff
* with 1 um).
Mgc gate vdd pulldown vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Mgo pulldown onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
Mgh pulldown onb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
.ends comparator_boot


.subckt comparator vdd vss inp inn refp refn q reset_on ref_on ref_onb sense senseb bottom_off hold track fire

* Input switches
* 2 um bootstrapped, about 0.3 kOhm, so the bottom plates settle in tens of ps
Msip bottomp boostp inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Msin bottomn boostn inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xbootp vdd vss sense senseb bottom_off inp boostp comparator_boot
Xbootn vdd vss sense senseb bottom_off inn boostn comparator_boot

* Reference switches
* 1/4 um keeps the worst tap (0.9 V at ss, where both devices are weak) within
* 0.1 mV after the 93 ns reference phase. Larger ones inject more charge that
* the input switches then have to remove.
Msrp bottomp ref_on refp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Mprp bottomp ref_onb refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Msrn bottomn ref_on refn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Mprn bottomn ref_onb refn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* Sampling capacitors, 62.8 fF, bottom plate on the switches
Xcp topp bottomp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
Xcn topn bottomn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
Cbp bottomp vss 1.8f
Cbn bottomn vss 1.8f

* Top-plate reset
Mzp topp reset_on level vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Mzn topn reset_on level vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* Reset level
* About 1 uA into a diode, one NMOS threshold and a little (0.65 to 0.72 V
* over the corners), which keeps the hold switches well on. Its exact value does
* not matter because both top plates share it.
Mlp level vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
Mln level level vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xcl level vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* Gate hold
* The latch gates are cut from the top plates before the latch fires, so its
* kickback lands on two floating nodes of the same impedance instead of
* returning through the input switches, whose on-resistance differs with the
* input level. The half-size dummies on the top plates take back most of the
* switches' channel charge.
Mgp gatep track topp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Mgn gaten track topn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Mdp topp hold topp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Mdn topn hold topn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* Gate boost
* 13 fF from fire lifts both floating gates by about 0.4 V when the latch
* fires. Without it the falling tail pulls them below threshold.
Xkp gatep fire sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xkn gaten fire sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* Tail
Mtail tail fire vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* Input pair
* 6 x 0.3 um, about 3.5 mV Vth sigma each (Pelgrom), and the gates match the
* kick capacitors
M1 left gatep tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)}
M2 right gaten tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)}

* Cross-coupled latch
* Minimum length for regeneration speed; the input pair's gain divides their offset
M5 outl outr left vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
M6 outr outl right vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
M7 outl outr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
M8 outr outl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* Reset to vdd while fire is low
* Small, they have the whole reference phase to restore the nodes. left and
* right come up through 0.42 um, behind outl and outr: rising first, they
* kicked the outputs 0.1 V above vdd through the latch devices at ff.
M9 outl fire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M10 outr fire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M11 left fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
M12 right fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* Output buffers
* Two inverters on each side give outl and outr the same load whatever the
* latch holds. Driving the NAND gates directly left about 1.4 mV of hysteresis.
M13 outlb outl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
M14 outlb outl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
M15 outrb outr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
M16 outrb outr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
M17 setb outlb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M18 setb outlb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
M19 resetb outrb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M20 resetb outrb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}

* NAND latch
* setb low sets q, resetb low clears it, both high during reset holds it.
* 1 um devices drive the encoder input and its wire.
* With q high and setb falling, the node inside the stack floats at ground, and
* the gate edge pushed it to -0.25 V, 2.15 V below q at ff. 18 fF of MIM on
* each stack node holds it above -0.05 V.
M21 q setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M22 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M23 q qb setn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M24 setn setb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M25 qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M26 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M27 qb q resetn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M28 resetn resetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xcs setn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcr resetn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Estimated wire load
Cw1 tail vss 1f
Cw2 left vss 1f
Cw3 right vss 1f
Cw4 outl vss 2f
Cw5 outr vss 2f
Cw6 q vss 3f
Cw7 qb vss 2f
Cw8 outlb vss 1f
Cw9 outrb vss 1f
Cw10 setb vss 1f
Cw11 resetb vss 1f
Cw12 topp vss 1f
Cw13 topn vss 1f
Cw14 gatep vss 1f
Cw15 gaten vss 1f
Cw16 bottomp vss 3f
Cw17 bottomn vss 3f

.ends comparator
