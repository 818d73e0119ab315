* chronosettle MDAC op-amp
.subckt opamp vdd vss inp inn outp outn cmc vbp vbn vcp vboostp vboostn

* One current unit is 10 uA at tt: a 10/1 PMOS finger on vbp or a 5/1 NMOS finger on vbn.
* Keep those finger sizes when resizing, because the bias block mirrors them finger for finger.

* input pair and tail
* Overdrive and current follow the budget model (model/budget.py) at ss: V'eff 0.15 V and 139 uA per
* input device within 1.0 mA at ff. The pair is drawn at 119 uA (ss) and V'eff 0.11 to 0.13 V.
* outp falls when inp rises, so the feedback capacitor of each side runs from outp to inp.
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32 ad=47.85 as=47.85 pd=339.57 ps=339.57 $ 32 units, the budget model's tail within 1.0 mA at ff
xinp foldp inp tail tail sky130_fd_pr__pfet_01v8 w=200 l=0.18 nf=20 ad=30.45 as=30.45 pd=216.09 ps=216.09 $ V'eff 0.13 V at 16 units, short L for a low Vsg at 0.4 V common mode
xinn foldn inn tail tail sky130_fd_pr__pfet_01v8 w=200 l=0.18 nf=20 ad=30.45 as=30.45 pd=216.09 ps=216.09 $ V'eff 0.13 V at 16 units, short L for a low Vsg at 0.4 V common mode

* folding sinks, a quarter of them on cmc
xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=18.125 as=18.125 pd=132.25 ps=132.25 $ 24 units
xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=18.125 as=18.125 pd=132.25 ps=132.25 $ 24 units
xcmp foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=8 ad=3.2625 as=3.2625 pd=25.11 ps=25.11 $ 8 units at cmc = vref_cm, short for a light load on cmc
xcmn foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=8 ad=3.2625 as=3.2625 pd=25.11 ps=25.11 $ 8 units at cmc = vref_cm, short for a light load on cmc

* output branches
xncasp outp gncp foldp vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ 4 uA/um, small gate for a fast booster
xncasn outn gncn foldn vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ 4 uA/um, small gate for a fast booster
xpcasp outp gpcp srcp vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61 $ 2 uA/um, Vdsat under 0.2 V at ss
xpcasn outn gpcn srcn vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61 $ 2 uA/um, Vdsat under 0.2 V at ss
xsrcp srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93 $ 16 units, equal to half the tail
xsrcn srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93 $ 16 units, equal to half the tail

* NMOS cascode booster, side p: holds foldp at vboostn
xbnp_tail bnp_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 unit
xbnp_sense gncp foldp bnp_tail bnp_tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ L = 0.5 keeps |Vth| high enough to stay saturated below the cascode gate
xbnp_ref bnp_mirror vboostn bnp_tail bnp_tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the sense device
xbnp_load gncp bnp_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and narrow, low gm for low noise
xbnp_diode bnp_mirror bnp_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the load

* NMOS cascode booster, side n: holds foldn at vboostn
xbnn_tail bnn_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 unit
xbnn_sense gncn foldn bnn_tail bnn_tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ L = 0.5 keeps |Vth| high enough to stay saturated below the cascode gate
xbnn_ref bnn_mirror vboostn bnn_tail bnn_tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the sense device
xbnn_load gncn bnn_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and narrow, low gm for low noise
xbnn_diode bnn_mirror bnn_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the load

* PMOS cascode booster, side p: holds srcp at vboostp, folded to reach the low cascode gate
xbpp_tail bpp_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit
xbpp_sense bpp_folds srcp bpp_tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA/um
xbpp_ref bpp_foldr vboostp bpp_tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the sense device
xbpp_srcs bpp_folds vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 unit
xbpp_srcr bpp_foldr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 unit
xbpp_cass gpcp vcp bpp_folds vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA/um
xbpp_casr bpp_mirror vcp bpp_foldr vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the other cascode
xbpp_load gpcp bpp_mirror vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2 uA/um
xbpp_diode bpp_mirror bpp_mirror vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches the load

* PMOS cascode booster, side n: holds srcn at vboostp, folded to reach the low cascode gate
xbpn_tail bpn_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit
xbpn_sense bpn_folds srcn bpn_tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA/um
xbpn_ref bpn_foldr vboostp bpn_tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the sense device
xbpn_srcs bpn_folds vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 unit
xbpn_srcr bpn_foldr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 unit
xbpn_cass gpcn vcp bpn_folds vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA/um
xbpn_casr bpn_mirror vcp bpn_foldr vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the other cascode
xbpn_load gpcn bpn_mirror vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2 uA/um
xbpn_diode bpn_mirror bpn_mirror vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches the load

* output band limit
* 0.41 pF across the outputs halves the closed-loop bandwidth, which keeps the amplify-phase
* noise near 140 uV at 85 C while settling still takes about 25 ns at ss.
xbandp outp outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, paired with xbandn the other way round so each output carries one bottom plate
xbandn outn outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
.ends opamp
