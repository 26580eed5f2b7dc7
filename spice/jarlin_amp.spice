* Jarlin two-stage amplifier: PMOS-input folded cascode and Miller-compensated PMOS second stage
.subckt jarlin_amp VDD VSS EN INP INN OUT IBP IBN PHASE1 PHASE2 FOLD1 FOLD2 LOAD1_N LOAD2_N

* Enable buffer
* The reference's buffer again, since each block takes the pin once: a Schmitt trigger, so an EN
* that dwells near VDD/2 switches nothing, and two inverters for the one buffered pair.
* L of 8 um holds the trigger's crossing current near 2 uA while EN sits mid-rail.
xnschmitt0 schmitt_n EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnschmitt1 schmitt EN schmitt_n VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feedback devices as large as the stack's, for thresholds near 0.27 VDD and 0.6 VDD
xnfeedback VDD schmitt schmitt_n VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpschmitt0 schmitt_p EN VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpschmitt1 schmitt EN schmitt_p VDD sky130_fd_pr__pfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpfeedback VSS schmitt schmitt_p VDD sky130_fd_pr__pfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* enable is high when amplifying, disable high when off
xnenable enable schmitt VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpenable enable schmitt VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndisable disable enable VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdisable disable enable VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Clamps, off while enabled
* The IBP line holds the gates of every NMOS sink, about 60 pF, so its clamp is the widest:
* it empties the line in tens of ns and its off-state leakage is still far below the 10 uA bias.
xnclampibp IBP disable VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpclampibn IBN enable VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode bias off, which also opens the folded branches
xnclampvbn vbn disable VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* load cascode bias off, and dg at VDD, since the cascodes then leave it between two off devices.
* The dg clamp is the o1 clamp's twin, so that their off-state leakage (0.9 nA each at ff_hot)
* enters both sides of the load alike.
xpclampvbp vbp enable VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpclampdg dg enable VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* o1 to VDD turns the output PMOS off. Minimum size, since o1 is the high-impedance node and every
* fF of junction here adds to the Miller loop's C1.
xpclampo1 o1 enable VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS bias line from IBP
* same L and current density as the folding sinks and the second-stage sink, 10 uA
xnbias IBP IBP VSS VSS sky130_fd_pr__nfet_01v8 W=25 L=15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* PMOS bias line from IBN
* tail mirror reference, 10 uA at 0.5 uA per square keeps the tail VDsat near 0.1 V
xpbias IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* cascode gate bias
* 10 uA copy of the PMOS bias line
xpcasc vbn IBN VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* replica of one folding cascode at its current density, so VGS cancels and the folding nodes sit at v(ncasc)
xncasc vbn vbn ncasc VSS sky130_fd_pr__nfet_01v8 W=20 L=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* deliberately in triode: W/L of 1/5 drops about 0.5 V at 10 uA, which sets the folding nodes near 0.5 V
* at tt (0.36 V at ss_cold, 0.68 V at ff_hot as the reference current moves). The threshold cancels
* because its gate rides one cascode VGS above its drain.
xntriode ncasc vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load cascode gate bias
* 10 uA copy of the NMOS bias line
xnbiasvbp vbp IBP VSS VSS sky130_fd_pr__nfet_01v8 W=25 L=15 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
* replica of one load cascode at half its width for the same current density, so their VSG cancel
* and the cascodes' sources sit at the triode drop below VDD
xpreplica vbp vbp pcasc VDD sky130_fd_pr__pfet_01v8 W=240 L=1 nf=20 ad=34.8 as=38.28 pd=245.8 ps=270.4
* Deliberately in triode, and of the replica's flavour so that the drop follows the reference
* current as the mirror's VDsat does. W/L of 3.75 puts the mirror 84 mV, 93 mV and 95 mV over its
* VDsat at ss_cold, tt and ff_hot and leaves the cascodes at least 68 mV at every crossing.
xptriode pcasc vbp VDD VDD sky130_fd_pr__pfet_01v8 W=7.5 L=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* tail
* 12 x the PMOS bias line for 120 uA, VDsat about 0.08 V against at least 0.43 V of VSD at ss_cold
xtail tail IBN VDD VDD sky130_fd_pr__pfet_01v8 W=240 L=1 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

* input pair, n-well on the common source
* 600 um2 a side for flicker and 0.24 mV offset sigma; W/L of 267 puts 60 uA in moderate inversion for gm near 0.9 mS
xinp fa gp tail tail sky130_fd_pr__pfet_01v8 W=400 L=1.5 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4
xinn fb gn tail tail sky130_fd_pr__pfet_01v8 W=400 L=1.5 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4

* CH1, input chopper on non-overlapping phases, so that P and N are never shorted
* The inputs sit near 0.1 V under a 1.8 V gate, so minimum NMOS switches give about 300 Ohm against
* the network's 2.4 kOhm, with 2 fC of channel charge, most of it cancelled by the matched partner.
xch1p1 INP PHASE1 gp VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch1n1 INN PHASE1 gn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch1p2 INP PHASE2 gn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch1n2 INN PHASE2 gp VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folding sinks
* 80 uA each, 3,000 um2 and L of 15 um for flicker, VDsat about 0.2 V under 0.36 V to 0.68 V of VDS
xsinka fa IBP VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=15 nf=8 ad=29 as=36.25 pd=202.3 ps=252.9
xsinkb fb IBP VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=15 nf=8 ad=29 as=36.25 pd=202.3 ps=252.9

* folding cascodes
* 20 uA each in weak inversion, VDsat below 0.1 V. They stay unchopped, and a mV between their
* thresholds moves the folding nodes apart by the positions, 5 uV at the input through the nodes'
* conductance. 200 um2 each holds that near 2 uV sigma, and their 1.1 pF at the folding nodes
* leaves the pole near 70 MHz.
xcasca o1 vbn ca VSS sky130_fd_pr__nfet_01v8 W=40 L=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcascb dg vbn cb VSS sky130_fd_pr__nfet_01v8 W=40 L=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* CH2, folding-node chopper on overlapping phases, so that it makes before it breaks
* Each switch carries a cascode's 20 uA, and the difference of its on-resistance from its partner's
* moves the folding nodes by the positions, which the nodes' conductance turns into residual. W of
* 4 um halves the resistance of 2 um and its threshold spread, and took 2 uV off the worst of the
* three mismatch samples at tt; 8 um gained 0.1 uV more. The channel charge stays near 6 fC.
xch2a1 fa FOLD1 ca VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xch2b1 fb FOLD1 cb VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xch2a2 fa FOLD2 cb VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xch2b2 fb FOLD2 ca VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* load mirror
* lvt, gates on dg, drains chopped by CH3. W/L of 24 keeps its VDsat low enough that the triode bias
* can hold it 84 mV to 95 mV deep in saturation at the corners, since its drain conductance sets how
* much the cascodes' threshold difference moves the residual. L = 4 um keeps the gate area
* at 384 um2, as the flicker budget asks, and the pole at dg where the phase margin at ff_hot wants
* it: at 120/5 the margin fell by 3.7 degrees on the schematic.
xloada la dg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=96 L=4 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xloadb lb dg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=96 L=4 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* CH3, load chopper on its own phase pair with a one-gate break, low when on
* Between the mirror drains and the cascodes' sources, out of o1's swing, so its resistance no
* longer costs HD3 and its charge lands on nodes of 1/gm. 12 um halves the drop of 6 um, which the
* cascode needs at the crossing fs, 1.71 V and 85 C.
xch3a1 la LOAD1_N co1 VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xch3b1 lb LOAD1_N cdg VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xch3a2 la LOAD2_N cdg VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xch3b2 lb LOAD2_N co1 VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* load cascodes
* Unchopped, so their threshold difference moves la and lb apart by the positions, about 6.7 uV of
* residual for each mV. pfet_01v8 has half the lvt's mismatch term (5.9 mV um against 10.9 mV um a
* device), and 480 um2 each holds the difference at 0.38 mV sigma, 2.5 uV. Its higher threshold
* only lowers vbp. W/L of 480 keeps 20 uA in weak inversion, VDsat under 0.1 V.
xcasco1 o1 vbp co1 VDD sky130_fd_pr__pfet_01v8 W=480 L=1 nf=40 ad=69.6 as=73.08 pd=491.6 ps=516.2
xcascdg dg vbp cdg VDD sky130_fd_pr__pfet_01v8 W=480 L=1 nf=40 ad=69.6 as=73.08 pd=491.6 ps=516.2

* second stage, sized by the moderate-inversion Bessel analysis
* (Filanovsky, Oliveira and Tchamov, "Using Modified Bessel Functions For Analysis of Nonlinear
* Effects In a MOS Transistor Operating in Moderate Inversion", Sections V and VI)
* X = (VSG - abs(VTH))/(2 n phit). Fitting ID = IZ ln^2(1 + e^X) to this device at VSD = 0.9 V over
* 20 uA to 400 uA gives IZ = 31.5 uA, abs(VTH) = 0.48 V, n = 1.83 at tt (29.8 uA, 0.69 V, 1.90 at ss_cold).
* The sink follows the reference, so the quiescent current is 197 uA at tt (91 uA sink, 90 uA load,
* 16 uA feedback), 170 uA at ss_cold and 234 uA at ff_hot, which puts X at 2.42, 2.29 and 2.75.
* A full output swing moves X over 1.89 to 3.05, where abs(F3) stays below 0.0065, around the
* second null at 2.74 and far from the first null at 0.45 that moves with every mV of VTH.
* Equation (38) with F3max = 0.0162 and S3dg = 0.1 asks VSD,min = 2 phit X + phit abs(ln(3 F3max S3dg))
* at the top of the swing 0.28 V at tt (X = 2.73), 0.21 V at ss_cold (2.63) and 0.35 V at ff_hot (3.05),
* under the 0.41 V that 1.71 V leaves at OUT = 1.3 V (0.68 V at 1.98 V).
xout OUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=112 L=1 nf=8 ad=16.24 as=20.3 pd=114.3 ps=142.9
* 9 x the NMOS bias line for 90 uA, long L against channel-length modulation under the 0.8 Vpp swing
xsinkout OUT IBP VSS VSS sky130_fd_pr__nfet_01v8 W=225 L=15 nf=9 ad=36.25 as=36.25 pd=252.9 ps=252.9

* Miller compensation
* about 1.9 kOhm, above 1/gm of the output device so the zero sits in the left half-plane. It was
* 1.2 kOhm before the cascoded load; the lower zero gave back 1.4 degrees of the phase margin at ff_hot on the schematic.
xnull o1 cz VSS sky130_fd_pr__res_high_po_1p41 l=7
* about 2.9 pF, GBW near gm1/Cc = 50 MHz and a loop crossover near 2.5 MHz
* four 19 x 19 um units of about 0.74 pF, since the kit's generator draws at most 30 x 30 um
xmiller1 cz OUT sky130_fd_pr__cap_mim_m3_1 W=19 L=19
xmiller2 cz OUT sky130_fd_pr__cap_mim_m3_1 W=19 L=19
xmiller3 cz OUT sky130_fd_pr__cap_mim_m3_1 W=19 L=19
xmiller4 cz OUT sky130_fd_pr__cap_mim_m3_1 W=19 L=19
.ends jarlin_amp
