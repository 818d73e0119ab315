* Threshold ladder, 16 x 1 kOhm high-resistance poly

.subckt ladder top bot vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15

* Segments from bot to top
* 2.85 um wide for matching (about 0.6% sigma a segment, head included), l=7.52 gives 1 kOhm at tt
Xr1 bot t1 vss sky130_fd_pr__res_high_po_2p85 l=7.52
Xr2 t1 t2 vss sky130_fd_pr__res_high_po_2p85 l=7.52
Xr3 t2 t3 vss sky130_fd_pr__res_high_po_2p85 l=7.52
Xr4 t3 t4 vss sky130_fd_pr__res_high_po_2p85 l=7.52
Xr5 t4 t5 vss sky130_fd_pr__res_high_po_2p85 l=7.52
Xr6 t5 t6 vss sky130_fd_pr__res_high_po_2p85 l=7.52
Xr7 t6 t7 vss sky130_fd_pr__res_high_po_2p85 l=7.52
Xr8 t7 t8 vss sky130_fd_pr__res_high_po_2p85 l=7.52
Xr9 t8 t9 vss sky130_fd_pr__res_high_po_2p85 l=7.52
Xr10 t9 t10 vss sky130_fd_pr__res_high_po_2p85 l=7.52
Xr11 t10 t11 vss sky130_fd_pr__res_high_po_2p85 l=7.52
Xr12 t11 t12 vss sky130_fd_pr__res_high_po_2p85 l=7.52
Xr13 t12 t13 vss sky130_fd_pr__res_high_po_2p85 l=7.52
Xr14 t13 t14 vss sky130_fd_pr__res_high_po_2p85 l=7.52
Xr15 t14 t15 vss sky130_fd_pr__res_high_po_2p85 l=7.52
Xr16 t15 top vss sky130_fd_pr__res_high_po_2p85 l=7.52

* Tap decoupling
* An input device at 1.1 V draws about 10 fC of gate charge when its comparator
* fires. The bare taps (up to 3.9 kOhm) moved by tens of mV and pulled every
* threshold towards zero. 2 pF holds a tap to about 5 mV, and the pair of taps
* seen by one comparator to about 4 mV apart, at the decision.
* The bottom plate (c1) sits on vss, which shorts its own parasitic.
Xc3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xc5 t5 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xc7 t7 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xc9 t9 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xc11 t11 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xc13 t13 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Estimated wire load on the taps routed to the comparators
Cw3 t3 vss 3f
Cw5 t5 vss 3f
Cw7 t7 vss 3f
Cw9 t9 vss 3f
Cw11 t11 vss 3f
Cw13 t13 vss 3f

.ends ladder
