* Switched-capacitor CMFB: sense caps reset to vcm - vref_cm whenever ph2 is low
.subckt cmfb vdd vss senp senn vcm vref_cm cmc ph1 ph2

* clamp drive, output clamps released after the cmc clamp
xinv1n ph2b ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p ph2b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n ph2d ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p ph2d ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3n ph2db ph2d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3p ph2db ph2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense caps, bottom plate on the outputs
xsensep cmc senp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xsensen cmc senn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
cbsensep senp vss 6f
cbsensen senn vss 6f

* reset clamps
xclampcn cmc ph2b vref_cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclampcp cmc ph2 vref_cm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclampp senp ph2db vcm vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
xclampn senn ph2db vcm vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61

* estimated wire load
cwcmc cmc vss 2f
cwph2b ph2b vss 2f
cwph2d ph2d vss 2f
cwph2db ph2db vss 2f
.ends cmfb
