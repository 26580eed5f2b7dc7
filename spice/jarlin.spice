* Jarlin top level
.subckt jarlin VDD VSS EN VINP VINN VREF OUT
xref VDD VSS EN ibp ibn jarlin_ref
xamp VDD VSS EN p n OUT ibp ibn jarlin_amp
xrnet VINP VINN VREF p n OUT VSS jarlin_rnet
.ends jarlin
