* Jarlin chopper clock: CLK divided by two into the chopper phases
* Every PMOS is the high-threshold flavour, since pfet_01v8 at 0.15 um leaks about 50 nA a micron
* at ff_hot, which over the block's devices broke the disabled current's 1 uA by itself. The hvt
* device leaks about 0.07 nA a micron there and has the same geometry.
.subckt jarlin_clk VDD VSS EN CHOP CLK PHASE1 PHASE2 FOLD1 FOLD2 LOAD1_N LOAD2_N

* Enable buffer
* The amplifier's Schmitt trigger again, since each block takes the pin once
xnschmitt0 schmitt_n EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnschmitt1 schmitt EN schmitt_n VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfeedback VDD schmitt schmitt_n VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpschmitt0 schmitt_p EN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpschmitt1 schmitt EN schmitt_p VDD sky130_fd_pr__pfet_01v8_hvt W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpfeedback VSS schmitt schmitt_p VDD sky130_fd_pr__pfet_01v8_hvt W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnenable enable schmitt VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpenable enable schmitt VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Run while enabled and chopping
* run_n is NAND(enable, CHOP), and it resets the divider while high
xnrun0 run_mid CHOP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrun1 run_n enable run_mid VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprun0 run_n CHOP VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprun1 run_n enable VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrun run run_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprun run run_n VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Clock gate
* clock_gate_n is NAND(CLK, run). The run device sits next to the output, so that a CLK that keeps
* running while disabled only swings the node below it to VSS and draws nothing from VDD.
xngate0 gate_mid CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngate1 clock_gate_n run gate_mid VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgate0 clock_gate_n CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgate1 clock_gate_n run VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Two inverters square the edge that CLK's 10 ns rise leaves on the gate's output, and the third
* makes the complement one sharp inverter's delay later. Both latches see through while clock and
* clock_n cross, so that delay must stay well under the divider loop's five gates.
xnclock_square clock_square clock_gate_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpclock_square clock_square clock_gate_n VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnclock_n clock_n clock_square VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpclock_n clock_n clock_square VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnclock clock clock_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpclock clock clock_n VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Divide by two
* Static master-slave flip-flop with the state's complement fed back to its input; the NORs hold
* state at 0, which is phase 1, while run_n is high. Static so that a stopped CLK keeps its phase.
* The feedback is state_late_n, three inverters after the slave, because both latches see through
* while clock and clock_n cross. Fed from state_n, the new state raced back through the master
* within that one inverter's delay on the netlist without wiring, and the divider stood still.
* master, transparent while clock is low
xnmaster_in master clock_n state_late_n VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmaster_in master clock state_late_n VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmaster_nor0 master_q master VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmaster_nor1 master_q run_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmaster_nor0 master_nor_mid run_n VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmaster_nor1 master_q master master_nor_mid VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak feedback inverter and gate, so that the input gate always wins
xnmaster_back master_back master_q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmaster_back master_back master_q VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnmaster_hold master clock master_back VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmaster_hold master clock_n master_back VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, transparent while clock is high
xnslave_in slave clock master_q VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpslave_in slave clock_n master_q VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnslave_nor0 state slave VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnslave_nor1 state run_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpslave_nor0 slave_nor_mid run_n VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpslave_nor1 state slave slave_nor_mid VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnslave_back state_n state VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpslave_back state_n state VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnslave_hold slave clock_n state_n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpslave_hold slave clock state_n VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Non-overlapping phases for CH1
* Each phase may rise only once the other, delayed, has fallen. The delay's two inverters of
* L = 2 um make the gap, at least 2 ns at ff_hot and no longer than it must be at ss_cold, since
* the amplifier's gates float through it.
xnphase1_nor0 phase1_set state VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnphase1_nor1 phase1_set phase2_late VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpphase1_nor0 phase1_mid phase2_late VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpphase1_nor1 phase1_set state phase1_mid VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnphase2_nor0 phase2_set state_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnphase2_nor1 phase2_set phase1_late VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpphase2_nor0 phase2_mid phase1_late VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpphase2_nor1 phase2_set state_n phase2_mid VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drivers, two inverters each
xnphase1_pre phase1_n phase1_set VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpphase1_pre phase1_n phase1_set VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnphase2_pre phase2_n phase2_set VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpphase2_pre phase2_n phase2_set VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W of 2 um and 4 um drive the switches' gates and the macro's wiring, up to 0.2 pF,
* with the PMOS twice the NMOS, whose mobility is about twice the PMOS's
xnphase1 PHASE1 phase1_n VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpphase1 PHASE1 phase1_n VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnphase2 PHASE2 phase2_n VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpphase2 PHASE2 phase2_n VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gap delay, taken from the outputs so that it covers the drivers too
xnphase1_delay0 phase1_delay PHASE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpphase1_delay0 phase1_delay PHASE1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnphase1_delay1 phase1_late phase1_delay VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpphase1_delay1 phase1_late phase1_delay VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnphase2_delay0 phase2_delay PHASE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpphase2_delay0 phase2_delay PHASE2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnphase2_delay1 phase2_late phase2_delay VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpphase2_delay1 phase2_late phase2_delay VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CH2 and CH3 switch late
* The divider's state delayed like the gap, so that CH2 and CH3 swap a few gates before CH1
* closes the other way. Through the gap the pair's gates hold the last input, and the correcting
* current must keep its sign until then.
xnstate_delay0 state_delay state VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpstate_delay0 state_delay state VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnstate_delay1 state_late state_delay VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpstate_delay1 state_late state_delay VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnstate_late_n state_late_n state_late VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpstate_late_n state_late_n state_late VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Phases for CH2 and CH3
* Cross-coupled NORs with no added delay, so that CH3's break is one gate's delay, the shortest
* that still never lets both load devices reach o1 at once. CH2's NMOS take the complements, so
* they overlap for that same delay and CH2 makes before it breaks.
xnload1_nor0 load1_set state_late VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnload1_nor1 load1_set load2_set VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload1_nor0 load1_mid load2_set VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload1_nor1 load1_set state_late load1_mid VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnload2_nor0 load2_set state_late_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnload2_nor1 load2_set load1_set VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload2_nor0 load2_mid load1_set VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload2_nor1 load2_set state_late_n load2_mid VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnload1 LOAD1_N load1_set VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload1 LOAD1_N load1_set VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnload2 LOAD2_N load2_set VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload2 LOAD2_N load2_set VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfold1 FOLD1 load2_set VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfold1 FOLD1 load2_set VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfold2 FOLD2 load1_set VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfold2 FOLD2 load1_set VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends jarlin_clk
