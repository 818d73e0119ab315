* chronosettle bias generator
.subckt bias vdd vss vbp vbn vcp vboostp vboostn vref_cm

* constant-gm core, about 10 uA a branch at tt
* L = 4 in the core and its feeds keeps the lines steady while the supply finishes its ramp.
xcoren1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA/um
xcoren2 pg nb rtop vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=4 ad=14.5 as=14.5 pd=101.45 ps=101.45 $ four times coren1
xcorep1 nb pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 : 1 mirror
xcorep2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 : 1 mirror
xcorer rtop vss vss sky130_fd_pr__res_high_po_0p35 l=5.7 $ about 6.6 kOhm, sets 9.5 uA at tt

* start-up
* kick rises with the supply while the core is off and pulls pg down through start_pull.
* Without start_pull the core stays at zero current. start_sense is coren1 at half width, so
* the running core gives it 3 to 7 uA against start_load's 0.8 uA at most, and kick stays
* within 15 mV of vss at every corner. A weaker sense leaves start_pull partly on at 1.9 V and
* -20 C, and the loop that it closes through the core then cycles.
xstart_load kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, 0.4 to 0.8 uA
xstart_sense kick nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of coren1, tracks its threshold
xstart_pull pg kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enough to lift the core out of zero

* vbn and vboostn, the level of the op-amp folding nodes
xbnfeed vbn pg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=2 ad=17.4 as=17.4 pd=120.87 ps=120.87 $ 2 core units, 20 uA
xbncas vbn vcn vboostn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA/um
xbn vboostn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ 2 units, the vbn reference
xcnfeed vcn pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 core unit, 10 uA
xcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized for vboostn near 0.18 V at tt

* vbp and vboostp, the level of the op-amp PMOS source drains
xbpfeed vbp nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87 $ 2 core units, 20 uA
xbpcas vbp vcp vboostp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA/um
xbp vboostp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87 $ 2 units, the vbp reference
xcpfeed vcp nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 core unit, 10 uA
xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sized for vboostp near vdd - 0.25 V at tt

* vref_cm from a half-circuit replica of the op-amp at 1/4 scale
* repcm takes whatever the tail and source copies leave over the sink copy, so vref_cm is the
* cmc level at which the op-amp currents balance. The replica input sits at vboostn, not at
* 0.4 V, which leaves its tail copy 0.2 V more headroom than the op-amp tail.
xreptail reptail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ 4 units, half the tail at 1/4
xrepin vref_cm vboostn reptail reptail sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ input device at 1 uA/um
xrepsrc repsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ 4 units, one source at 1/4
xrepsrcc vref_cm vcp repsrc vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87 $ as bpcas, holds repsrc at vboostp
xrepcas vref_cm vcn repfold vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ as bncas, holds repfold at vboostn
xrepsink repfold vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=5.075 as=5.075 pd=37.03 ps=37.03 $ 6 units, one sink at 1/4
xrepcm repfold vref_cm vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=1.0875 as=1.0875 pd=8.37 ps=8.37 $ 2 units, one cmc device at 1/4

* estimated wire load
cwvbp vbp vss 5f
cwvbn vbn vss 5f
cwvcp vcp vss 5f
cwvcn vcn vss 5f
cwvboostp vboostp vss 5f
cwvboostn vboostn vss 5f
cwvref_cm vref_cm vss 5f
cwnb nb vss 5f
cwpg pg vss 5f
.ends bias
