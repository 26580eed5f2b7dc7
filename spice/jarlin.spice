* Jarlin top level
.subckt jarlin VDD VSS EN CHOP CLK VINP VINN VREF OUT
xref VDD VSS EN ibp ibn jarlin_ref
xclk VDD VSS EN CHOP CLK phase1 phase2 fold1 fold2 load1_n load2_n jarlin_clk
xamp VDD VSS EN p n OUT ibp ibn phase1 phase2 fold1 fold2 load1_n load2_n jarlin_amp
xrnet VINP VINN VREF p n OUT VSS jarlin_rnet
.ends jarlin
