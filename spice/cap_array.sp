* MDAC capacitor array, both sides

.subckt cap_array vss sump sumn bfp bp1 bp2 bp3 bp4 bp5 bp6 bfn bn1 bn2 bn3 bn4 bn5 bn6

* Every capacitor is built from the same 125 fF unit (7.76 um square, 2 fF/um^2
* on the drawn size plus 0.15 um) so that Cf and Cs track in area and perimeter.
* Cf is two units in parallel and each Cs half-unit is one unit.

* positive side
xcfp1 sump bfp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp2 sump bfp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcp1 sump bp1 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcp2 sump bp2 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcp3 sump bp3 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcp4 sump bp4 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcp5 sump bp5 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcp6 sump bp6 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* negative side
xcfn1 sumn bfn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn2 sumn bfn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcn1 sumn bn1 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcn2 sumn bn2 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcn3 sumn bn3 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcn4 sumn bn4 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcn5 sumn bn5 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcn6 sumn bn6 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* Estimated bottom-plate parasitics, 4 fF a unit (metal3 plate and its strap
* to substrate). They hang on driven nodes in both phases, so they load the
* drivers but leave the Cf to Cs ratio alone.
cbfp bfp vss 8f
cbp1 bp1 vss 4f
cbp2 bp2 vss 4f
cbp3 bp3 vss 4f
cbp4 bp4 vss 4f
cbp5 bp5 vss 4f
cbp6 bp6 vss 4f
cbfn bfn vss 8f
cbn1 bn1 vss 4f
cbn2 bn2 vss 4f
cbn3 bn3 vss 4f
cbn4 bn4 vss 4f
cbn5 bn5 vss 4f
cbn6 bn6 vss 4f

* Estimated wire load on the summing nodes (top-plate strap over eight units)
cwsp sump vss 10f
cwsn sumn vss 10f

.ends cap_array
