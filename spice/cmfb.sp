* chronosettle switched-capacitor CMFB
.subckt cmfb vdd vss senp senn vcm vref_cm cmc ph1 ph2

* Whenever ph2 is low the outputs are clamped to vcm and cmc to vref_cm, so the sense caps hold
* vcm - vref_cm when amplify starts. This also fixes the dc operating point of decks that
* start with ph2 low. ph1 is not needed and is left unconnected inside.

* clamp drive, the output clamps open two gate delays after the cmc clamp
xinv1n ph2b ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinv1p ph2b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xinv2n ph2d ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinv2p ph2d ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xinv3n ph2db ph2d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 40 um clamps
xinv3p ph2db ph2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 40 um clamps

* sense caps, bottom plate on the outputs
xsensep cmc senp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF, the largest allowed
xsensen cmc senn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF, the largest allowed

* reset clamps
* The charge left on cmc when its clamp opens sets the output common mode, so the output clamps
* must open later. Their own charge then lands on the outputs, which the op-amp drives.
xclampcn cmc ph2b vref_cm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles cmc within 0.1 mV in 95 ns at ss
xclampcp cmc ph2 vref_cm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cancels part of the NMOS charge
xclampp senp ph2db vcm vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ about 1.3 kOhm at 0.85 V at ss, where a PMOS would be off
xclampn senn ph2db vcm vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ about 1.3 kOhm at 0.85 V at ss, where a PMOS would be off
.ends cmfb
