* Fully differential folded cascode with gain-boosted cascodes
.subckt opamp vdd vss inp inn outp outn cmc vbp vbn vcp vcn vboostp vboostn

* input pair and tail
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32 ad=47.85 as=47.85 pd=339.57 ps=339.57 $ 32 units
xinp foldp inp tail tail sky130_fd_pr__pfet_01v8 w=200 l=0.18 nf=20 ad=30.45 as=30.45 pd=216.09 ps=216.09 $ input
xinn foldn inn tail tail sky130_fd_pr__pfet_01v8 w=200 l=0.18 nf=20 ad=30.45 as=30.45 pd=216.09 ps=216.09 $ input

* folding sinks
xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=18.125 as=18.125 pd=132.25 ps=132.25 $ 24 units
xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=18.125 as=18.125 pd=132.25 ps=132.25 $ 24 units
xcmp foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=8 ad=3.2625 as=3.2625 pd=25.11 ps=25.11 $ 8 units
xcmn foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=8 ad=3.2625 as=3.2625 pd=25.11 ps=25.11 $ 8 units

* output branches
xncasp outp gncp foldp vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
xncasn outn gncn foldn vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
xpcasp outp gpcp srcp vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61
xpcasn outn gpcn srcn vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61
xsrcp srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93 $ 16 units
xsrcn srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93 $ 16 units

* boosters
xboostnp vdd vss foldp vboostn gncp vbp vbn vcn boostn
xboostnn vdd vss foldn vboostn gncn vbp vbn vcn boostn
xboostpp vdd vss srcp vboostp gpcp vbp vbn vcp boostp
xboostpn vdd vss srcn vboostp gpcn vbp vbn vcp boostp

* output band limit
xbandp outp outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbandn outn outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cbandp outn vss 8f
cbandn outp vss 8f

* estimated wire load
cwinp inp vss 2f
cwinn inn vss 2f
cwoutp outp vss 2f
cwoutn outn vss 2f
cwfoldp foldp vss 2f
cwfoldn foldn vss 2f
cwsrcp srcp vss 2f
cwsrcn srcn vss 2f
cwtail tail vss 2f
cwcmc cmc vss 2f
.ends opamp

* NMOS cascode booster
.subckt boostn vdd vss sense ref out vbp vbn vcn
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 unit
xins out sense tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinr mirror ref tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xloads out mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadr mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends boostn

* PMOS cascode booster
.subckt boostp vdd vss sense ref out vbp vbn vcp
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit
xins folds sense tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinr foldr ref tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcs folds vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 unit
xsrcr foldr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 unit
xcass out vcp folds vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcasr mirror vcp foldr vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloads out mirror vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xloadr mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends boostp
