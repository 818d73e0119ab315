* MDAC capacitor array, both sides

.subckt cap_array vss sump sumn bfp bp1 bp2 bp3 bp4 bp5 bp6 bfn bn1 bn2 bn3 bn4 bn5 bn6

* Every capacitor is built from one 62.8 fF half unit (5.44 um square), so Cf and
* Cs track in area and perimeter. Two half units make one 125 fF Cs unit and four
* make Cf. The halves of each capacitor sit at point-symmetric places in the
* drawn array, which needs the split: a single unit cannot share its centroid
* with Cf. The dummies in the layout have both plates on vss and are not listed.

* positive side
xcfp1 sump bfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcfp2 sump bfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcfp3 sump bfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcfp4 sump bfp sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcp1a sump bp1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcp1b sump bp1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcp2a sump bp2 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcp2b sump bp2 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcp3a sump bp3 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcp3b sump bp3 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcp4a sump bp4 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcp4b sump bp4 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcp5a sump bp5 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcp5b sump bp5 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcp6a sump bp6 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcp6b sump bp6 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit

* negative side
xcfn1 sumn bfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcfn2 sumn bfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcfn3 sumn bfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcfn4 sumn bfn sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcn1a sumn bn1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcn1b sumn bn1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcn2a sumn bn2 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcn2b sumn bn2 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcn3a sumn bn3 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcn3b sumn bn3 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcn4a sumn bn4 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcn4b sumn bn4 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcn5a sumn bn5 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcn5b sumn bn5 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcn6a sumn bn6 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit
xcn6b sumn bn6 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ half unit

.ends cap_array
