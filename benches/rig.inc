* Jarlin rig: one copy of the IP with its own reference, inputs, ADC load and enable resistor
* EN and CLK come through 1 kOhm from en_src and clk_src, and CHOP is held low through 1 kOhm. The core and start-up currents are read from replicas of the
* reference's two resistors at the same voltages, so that no source sits inside the IP.
.subckt rig vdd en_src clk_src out vref_src core_ua startup_ua
xdut vdd 0 en chop clk vinp vinn vref out jarlin
ren en_src en 1k
rchop chop 0 1k
rclk clk_src clk 1k
rref vref_src vref 10
vinp inp_src 0 52.5m
vinn inn_src 0 32.5m
rinp inp_src vinp 1
rinn inn_src vinn 1
rload out 0 10k
cload out 0 10p

breplica_core replica_core 0 v = v(xdut.xref.degen)
xreplica_core replica_core 0 0 sky130_fd_pr__res_high_po_1p41 l=47
breplica_startup replica_startup 0 v = v(xdut.xref.startup_a) - v(xdut.xref.startup_b)
xreplica_startup replica_startup 0 0 sky130_fd_pr__res_high_po_1p41 l=20
bcore core_ua 0 v = -1e6*i(breplica_core)
bstartup startup_ua 0 v = -1e6*i(breplica_startup)
.ends rig
