* Jarlin startup bench: three supply ramps from all nodes at zero, VREF present
.include ../spice/jarlin.spice

* one rig, with EN rising with its supply, run once for each ramp, so that a mismatch sample is one
* part that sees all three
.include rig.inc

vrefsrc vref_src 0 {vref}

* ramp of 10 us, then of 1 ms, then supply present at t = 0 (100 ns edge)
.param tramp=10u
vramp vdd 0 pwl(0 0 {tramp} {vdd})
xrig vdd vdd 0 out vref_src core startup rig

* Gear integration, because under the trapezoidal rule the start-up current read 35 nA to 55 nA
* of ringing until the next breakpoint, which held the 1% criterion long after the core had settled.
.options method=gear

* KLU, which gave the same waveforms as the default solver within 1 uV at less than half the CPU time
.options klu

* The fast ramps run 60 us past their end on a 0.1 us grid, more than the row's 50 us, so that a
* sample that never settles still reads beyond it. The 1 ms ramp takes steps of up to 0.5 us, so
* that its figure, counted from the ramp's end, stays within 0.5 us at a fifth of the time.
.control
set ramps = ( 10u 1m 100n )
set lengths = ( 70u 1.1m 60.1u )
set steps = ( 0.1u 0.5u 0.1u )
set wr_singlescale
set wr_vecnames
foreach case 1 2 3
  alterparam tramp = $ramps[$case]
  reset
  tran 0.1u $lengths[$case] 0 $steps[$case] uic
  linearize v(out) v(vref_src) v(core) v(startup)
  let vref = v(vref_src)
  let vd = 0*vref + 20m
  let out = v(out)
  let i_core_ua = v(core)
  let i_startup_ua = v(startup)
  let ramp_end = 0*vref + $ramps[$case]
  wrdata startup_{$case}.txt out vref vd i_startup_ua i_core_ua ramp_end
end
.endc
.end
