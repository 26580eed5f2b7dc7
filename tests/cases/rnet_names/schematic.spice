* Network names as typed in the schematic: R1 two units in parallel, R2 two in series
.subckt jarlin_rnet VINP VINN VREF P N OUT VSS
XDUMMY_1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=42.2
XR1A_1 VINN N VSS sky130_fd_pr__res_high_po_1p41 l=42.2
XR2A_1 N r2a_1 VSS sky130_fd_pr__res_high_po_1p41 l=42.2
XR1B_1 VINP P VSS sky130_fd_pr__res_high_po_1p41 l=42.2
XR2B_1 P r2b_1 VSS sky130_fd_pr__res_high_po_1p41 l=42.2
XR1A_2 VINN N VSS sky130_fd_pr__res_high_po_1p41 l=42.2
XR2A_2 r2a_1 OUT VSS sky130_fd_pr__res_high_po_1p41 l=42.2
XR1B_2 VINP P VSS sky130_fd_pr__res_high_po_1p41 l=42.2
XR2B_2 r2b_1 VREF VSS sky130_fd_pr__res_high_po_1p41 l=42.2
.ends
