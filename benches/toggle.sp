* Jarlin toggle bench: EN's mode changes, one rig a case
.include ../spice/jarlin.spice
.include rig.inc

vrefsrc vref_src 0 {vref}

* supply present at t = 0 (100 ns edge), the same for the slow-edge rig on its own source so that
* its current can be read, and a 10 us ramp
vstep vdd_step 0 pwl(0 0 100n {vdd})
vslow vdd_slow 0 pwl(0 0 100n {vdd})
vramp vdd_ramp 0 pwl(0 0 10u {vdd})

* EN as a fraction of its supply, with 100 ns edges. The short pulses fall while the reference
* injects, the long ones while the amplifier's bias lines still charge.
* 1: low for 100 ns
* 2: down to VDD/2 for 200 ns
* 3: low for 2 us
* 4: low for 20 us
* 5: rising over 100 us from 10 us with a 10 us dwell at VDD/2
* 6: low through the supply ramp, raised at 30 us
ven1 en_shape1 0 pwl(0 1 200n 1 300n 0 400n 0 500n 1)
ven2 en_shape2 0 pwl(0 1 200n 1 300n 0.5 500n 0.5 600n 1)
ven3 en_shape3 0 pwl(0 1 1.5u 1 1.6u 0 3.6u 0 3.7u 1)
ven4 en_shape4 0 pwl(0 1 1.5u 1 1.6u 0 21.6u 0 21.7u 1)
ven5 en_shape5 0 pwl(0 0 10u 0 55u 0.5 65u 0.5 110u 1)
ven6 en_shape6 0 pwl(0 0 30u 0 30.1u 1)
ben1 en_src1 0 v = v(vdd_step)*v(en_shape1)
ben2 en_src2 0 v = v(vdd_step)*v(en_shape2)
ben3 en_src3 0 v = v(vdd_step)*v(en_shape3)
ben4 en_src4 0 v = v(vdd_step)*v(en_shape4)
ben5 en_src5 0 v = v(vdd_slow)*v(en_shape5)
ben6 en_src6 0 v = v(vdd_ramp)*v(en_shape6)

xrig1 vdd_step en_src1 0 out1 vref_src core1 startup1 rig
xrig2 vdd_step en_src2 0 out2 vref_src core2 startup2 rig
xrig3 vdd_step en_src3 0 out3 vref_src core3 startup3 rig
xrig4 vdd_step en_src4 0 out4 vref_src core4 startup4 rig
xrig5 vdd_slow en_src5 0 out5 vref_src core5 startup5 rig
xrig6 vdd_ramp en_src6 0 out6 vref_src core6 startup6 rig

* Gear integration, as in the startup bench, so that the start-up current settles without ringing
.options method=gear

* KLU, which gave the same waveforms as the default solver within 1 uV at less than half the CPU time
.options klu

* 1e15 Ohm from every node to ground, so that the amplifier's tail, undriven while EN is low, stays
* solvable when the macro's extraction splits it into pieces joined by wire resistance. Over each
* rig's thousand or so nodes it adds a few pA to the supply current.
.options rshunt=1e15

.control
tran 10n 130u 0 50n uic
set wr_singlescale
set wr_vecnames
linearize v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(vref_src) v(core1) v(core2) v(core3) v(core4) v(core5) v(core6) v(startup1) v(startup2) v(startup3) v(startup4) v(startup5) v(startup6) i(vslow)
let vref = v(vref_src)
let vd = 0*vref + 20m

* each case from the end of EN's last rising edge
compose rising_ends values 500n 600n 3.7u 21.7u 110u 30.1u
let index = 0
foreach case 1 2 3 4 5 6
  let out = v(out{$case})
  let i_core_ua = v(core{$case})
  let i_startup_ua = v(startup{$case})
  let ramp_end = 0*vref + rising_ends[index]
  wrdata toggle_{$case}.txt out vref vd i_startup_ua i_core_ua ramp_end
  let index = index + 1
end

* supply current of rig 5 while EN dwells at VDD/2
let idd_ua = -1e6*i(vslow)
let dwell_start = 0*vref + 55u
let dwell_end = 0*vref + 65u
wrdata dwell.txt idd_ua dwell_start dwell_end
.endc
.end
