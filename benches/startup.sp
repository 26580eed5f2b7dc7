* Jarlin startup bench: three supply ramps from all nodes at zero, VREF present
.include ../spice/jarlin.spice

* one rig for each ramp, with EN rising with its supply
.include rig.inc

vrefsrc vref_src 0 {vref}

* ramp of 10 us, ramp of 1 ms, supply present at t = 0 (100 ns edge)
.param tfast=10u tslow=1m tstep=100n
vramp1 vdd1 0 pwl(0 0 {tfast} {vdd})
vramp2 vdd2 0 pwl(0 0 {tslow} {vdd})
vramp3 vdd3 0 pwl(0 0 {tstep} {vdd})
xrig1 vdd1 vdd1 0 out1 vref_src core1 startup1 rig
xrig2 vdd2 vdd2 0 out2 vref_src core2 startup2 rig
xrig3 vdd3 vdd3 0 out3 vref_src core3 startup3 rig

* Gear integration, because under the trapezoidal rule the start-up current read 35 nA to 55 nA
* of ringing until the next breakpoint, which held the 1% criterion long after the core had settled.
.options method=gear

* KLU, which gave the same waveforms as the default solver within 1 uV at less than half the CPU time
.options klu

.control
tran 0.1u 1.2m uic
set wr_singlescale
set wr_vecnames
linearize v(out1) v(out2) v(out3) v(vref_src) v(core1) v(core2) v(core3) v(startup1) v(startup2) v(startup3)
let vref = v(vref_src)
let vd = 0*vref + 20m

let out = v(out1)
let i_core_ua = v(core1)
let i_startup_ua = v(startup1)
let ramp_end = 0*vref + 10u
wrdata startup_1.txt out vref vd i_startup_ua i_core_ua ramp_end

let out = v(out2)
let i_core_ua = v(core2)
let i_startup_ua = v(startup2)
let ramp_end = 0*vref + 1m
wrdata startup_2.txt out vref vd i_startup_ua i_core_ua ramp_end

let out = v(out3)
let i_core_ua = v(core3)
let i_startup_ua = v(startup3)
let ramp_end = 0*vref + 100n
wrdata startup_3.txt out vref vd i_startup_ua i_core_ua ramp_end
.endc
.end
