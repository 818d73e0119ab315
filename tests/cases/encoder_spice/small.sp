* small: sky130_fd_sc_hd cells, written from the synthesised netlist
.subckt small vdd vss clk a y1 y2
X1 vss vss vdd vdd net6 unused_1_LO sky130_fd_sc_hd__conb_1
X2 a net6 vss vss vdd vdd inverted sky130_fd_sc_hd__nand2_1
X3 inverted vss vss vdd vdd y1 sky130_fd_sc_hd__inv_1
X4 clk inverted vdd vss vss vdd vdd y2 sky130_fd_sc_hd__dfrtp_1
.ends small
