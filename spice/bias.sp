* Constant-gm bias with wide-swing cascode lines
.subckt bias vdd vss vbp vbn vcp vcn vboostp vboostn vref_cm

* constant-gm core
xcoren1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcoren2 pg nb rtop vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=4 ad=14.5 as=14.5 pd=101.45 ps=101.45 $ K = 4
xcorep1 nb pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcorep2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcorer rtop vss vss sky130_fd_pr__res_high_po_0p35 l=5.7

* start-up
xstart1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart2 kick nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart3 pg kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbn and the NMOS booster level
xbnfeed vbn pg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=2 ad=17.4 as=17.4 pd=120.87 ps=120.87
xbncas vbn vcn vboostn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbn vboostn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ 2 units
xcnfeed vcn pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* vref_cm from a half-circuit replica of the op-amp at 1/8 scale
xreptail reptail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87 $ 2 units
xrepin vref_cm vboostn reptail reptail sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
xrepsrc repsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87 $ 2 units
xrepsrcc vref_cm vcp repsrc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrepcas vref_cm vcn repfold vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
xrepsink repfold vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 3 units
xrepcm repfold vref_cm vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1 unit

* vbp and the PMOS booster level
xbpfeed vbp nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87
xbpcas vbp vcp vboostp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbp vboostp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87 $ 2 units
xcpfeed vcp nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire load
cwvbp vbp vss 5f
cwvbn vbn vss 5f
cwvcp vcp vss 5f
cwvcn vcn vss 5f
cwvboostp vboostp vss 5f
cwvboostn vboostn vss 5f
cwvref_cm vref_cm vss 5f
.ends bias
