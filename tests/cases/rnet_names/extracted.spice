* The same network as Magic extracts it with wire resistance: each net in pieces, named after the
* net before "__", joined by wire resistors. x0 to x8 are XDUMMY_1 to XR2B_2 of schematic.spice.
.subckt jarlin_rnet VINP VINN VREF P N OUT VSS
X0 VSS__label6xt1 VSS__label6xt2 VSS__label6xt0 sky130_fd_pr__res_high_po_1p41 l=42.2
X1 N__label0xt1 VINN__label4xt1 VSS__label6xt3 sky130_fd_pr__res_high_po_1p41 l=42.2
X2 N__label0xt2 net_1_89_0 VSS__label6xt4 sky130_fd_pr__res_high_po_1p41 l=42.2
X3 P__label1xt1 VINP__label5xt1 VSS__label6xt5 sky130_fd_pr__res_high_po_1p41 l=42.2
X4 P__label1xt2 net_3_78_0__a_756_0t0 VSS__label6xt6 sky130_fd_pr__res_high_po_1p41 l=42.2
X5 N__label0xt3 VINN__label4xt2 VSS__label6xt7 sky130_fd_pr__res_high_po_1p41 l=42.2
X6 net_1_89_0__a_378_0t0 OUT__label2xt0 VSS__label6xt8 sky130_fd_pr__res_high_po_1p41 l=42.2
X7 P__label1xt3 VINP__label5xt2 VSS__label6xt9 sky130_fd_pr__res_high_po_1p41 l=42.2
X8 net_3_78_0 VREF__label3xt0 VSS__label6xt10 sky130_fd_pr__res_high_po_1p41 l=42.2
Rw0 VREF VREF__label3xt0 16.8816
Rw1 OUT OUT__label2xt0 16.6816
Rw2 VINP VINP__label5xt1 16.0816
Rw3 VINP VINP__label5xt2 21.285
Rw4 VINN VINN__label4xt1 15.8816
Rw5 VINN VINN__label4xt2 21.035
Rw6 P P__label1xt1 15.6367
Rw7 P P__label1xt2 1.18175
Rw8 P__label1xt2 P__label1xt3 15.6367
Rw9 N N__label0xt1 15.4367
Rw10 N N__label0xt2 1.18175
Rw11 N__label0xt2 N__label0xt3 15.4367
Rw12 net_1_89_0 net_1_89_0__a_378_0t0 2.3
Rw13 net_3_78_0 net_3_78_0__a_756_0t0 2.3
Rw14 VSS VSS__label6xt0 380.972
.ends
