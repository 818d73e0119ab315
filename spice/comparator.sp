* StrongARM comparator with a threshold pair and a NAND set-reset latch

.subckt comparator vdd vss clk inp inn refp refn q

* Tail
* Kept weak on purpose. A slower collapse spreads the input pairs' gate charge
* over a longer time, which cuts the kick through the input source resistance
* of the bench. That kick alone moved the outer thresholds by about 20 mV with
* a 4 um tail and by 10 mV with this one, which still decides a 1 mV overdrive
* within 1.6 ns at ss.
Mtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* Input pairs
* The left side sums inp and refn and the right side inn and refp, so the two
* sides carry equal current exactly when inp - inn equals refp - refn.
* 4 x 0.5 um keeps each Vth sigma near 2.8 mV (Pelgrom), 6 to 8 mV at the input.
M1 left inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
M2 left refn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
M3 right inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
M4 right refp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* Cross-coupled latch
* l=0.3 for matching, the input pairs' gain divides what is left
M5 outl outr left vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
M6 outr outl right vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
M7 outl outr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
M8 outr outl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* Reset to vdd while clk is low
* Small, they have the whole of phi1 to restore the nodes
M9 outl clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M10 outr clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M11 left clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M12 right clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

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
M21 q setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M22 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M23 q qb setn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M24 setn setb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M25 qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M26 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M27 qb q resetn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
M28 resetn resetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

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

.ends comparator
