* Jarlin bias reference: constant-gm beta multiplier with start-up

.subckt jarlin_ref VDD VSS EN IBP IBN

* Enable buffer
* One Schmitt trigger takes the pin, so an EN that dwells near VDD/2 switches nothing, and two
* inverters give the one buffered pair that drives every clamp and the start-up's switches.
* L of 8 um holds the trigger's crossing current near 2 uA while EN sits mid-rail.
XNSCHMITT0 schmitt_n EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSCHMITT1 schmitt EN schmitt_n VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feedback devices as large as the stack's, for thresholds near 0.27 VDD and 0.6 VDD
XNFEEDBACK VDD schmitt schmitt_n VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSCHMITT0 schmitt_p EN VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPSCHMITT1 schmitt EN schmitt_p VDD sky130_fd_pr__pfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPFEEDBACK VSS schmitt schmitt_p VDD sky130_fd_pr__pfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* enable is high when amplifying, disable high when off
XNENABLE enable schmitt VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPENABLE enable schmitt VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDISABLE disable enable VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDISABLE disable enable VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Clamps, off while enabled
* pbias to VDD and nbias to VSS, the beta multiplier's zero-current state, which every output copies
XPCLAMP pbias enable VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNCLAMP nbias disable VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start-up gate held high, so the injection fires on every rising edge of EN. The sense device is
* off while nbias is clamped, so neither this switch nor the pull-up carries current.
XPPRECHARGE startup_gate enable VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS mirror
* long L for matching, VSG - VTH of 0.1 V at 5 uA leaves the degeneration branch 0.34 V to spare at ss_cold
XPDIODE pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* same unit as the diode, its VSD (VDD - VGS of the NMOS diode) tracks the diode's VSG
XPMIRROR nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* NMOS beta multiplier
* moderate inversion (VGS - VTH about 80 mV at 5 uA), whose spread over corners is near the T/R floor, unlike strong inversion
XNDIODE nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* four diode units, K = 4 gives about 56 mV across the resistor at tt
XNDEGEN0 pbias nbias degen VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNDEGEN1 pbias nbias degen VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNDEGEN2 pbias nbias degen VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNDEGEN3 pbias nbias degen VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 11.12 kOhm nominal (325 Ohm/sq body plus 221 Ohm head) sets 5.0 uA per branch at tt.
* Benches read the core current as v(degen)/R, so keep the node name.
XRDEGEN degen VSS VSS sky130_fd_pr__res_high_po_1p41 l=47

* IBP source, 10 uA
* two PMOS units for a ratio of 2
XPOUT0 IBP pbias VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XPOUT1 IBP pbias VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* IBN sink, 10 uA
* two NMOS units for a ratio of 2, VDsat under 0.1 V keeps them saturated at 0.45 V
XNOUT0 IBN nbias VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNOUT1 IBN nbias VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Start-up
* The sense device copies the core current and overpowers the weak pull-up about eight times over,
* so startup_gate falls below 10 mV and the injection path is off once the core runs.
* minimum W and long L for a pull-up of 0.4 uA to 0.85 uA
XPPULLUP startup_gate VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one diode unit, sinks up to the 5 uA core current
XNSENSE startup_gate nbias VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* small switches, one on each side of the resistor so that both its ends are internal nodes
XNINJECT0 pbias startup_gate startup_a VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4.89 kOhm nominal, same width as the degeneration resistor so the ratio holds.
* Benches read the start-up current as (v(startup_a) - v(startup_b))/R.
XRSTARTUP startup_a startup_b VSS sky130_fd_pr__res_high_po_1p41 l=20
XNINJECT1 startup_b startup_gate startup_c VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series switch, open while disabled so the clamped pbias has no path through the injection to VSS.
* Wider than the injection switches so that it adds little to their resistance.
XNSTARTEN startup_c enable VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends jarlin_ref
