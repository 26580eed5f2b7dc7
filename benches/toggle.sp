* Jarlin toggle bench: EN's mode changes, one rig run once for each case
.include ../spice/jarlin.spice

* one rig, run once for each case on its own supply and EN, so that a mismatch sample is one part
* that sees all six
.include rig.inc
.param case=1

vrefsrc vref_src 0 {vref}

* supply present at t = 0 (100 ns edge) for cases 1 to 5, and a 10 us ramp for case 6
vstep vdd_step 0 pwl(0 0 100n {vdd})
vramp vdd_ramp 0 pwl(0 0 10u {vdd})
bvdd vdd 0 v = ({case} < 5.5)*v(vdd_step) + ({case} > 5.5)*v(vdd_ramp)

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

* Pick the case with a tolerance, since == on the number that numparam puts in place of {case}
* missed cases 3 and 6.
ben en 0 v = v(vdd)*((abs({case} - 1) < 0.5)*v(en_shape1) + (abs({case} - 2) < 0.5)*v(en_shape2) +
+ (abs({case} - 3) < 0.5)*v(en_shape3) + (abs({case} - 4) < 0.5)*v(en_shape4) +
+ (abs({case} - 5) < 0.5)*v(en_shape5) + (abs({case} - 6) < 0.5)*v(en_shape6))

xrig vdd en 0 out vref_src core startup rig

* Gear integration, as in the startup bench, so that the start-up current settles without ringing
.options method=gear

* KLU, which gave the same waveforms as the default solver within 1 uV at less than half the CPU time
.options klu

* 1e15 Ohm from every node to ground, so that the amplifier's tail, undriven while EN is low, stays
* solvable when the macro's extraction splits it into pieces joined by wire resistance. Over the
* rig's thousand or so nodes it adds a few pA to the supply current.
.options rshunt=1e15

* Each case runs 60 us past the end of EN's last rising edge, six times the row's limit. Case 5
* keeps its 130 us, 20 us past its edge, which is already twice the limit.
.control
set rising_ends = ( 500n 600n 3.7u 21.7u 110u 30.1u )
set lengths = ( 60.5u 60.6u 63.7u 81.7u 130u 90.1u )
set wr_singlescale
set wr_vecnames
foreach case 1 2 3 4 5 6
  alterparam case = $case
  reset
  tran 10n $lengths[$case] 0 50n uic
  linearize v(out) v(vref_src) v(core) v(startup) i(bvdd)
  let vref = v(vref_src)
  let vd = 0*vref + 20m
  let out = v(out)
  let i_core_ua = v(core)
  let i_startup_ua = v(startup)
  let ramp_end = 0*vref + $rising_ends[$case]
  wrdata toggle_{$case}.txt out vref vd i_startup_ua i_core_ua ramp_end

  * supply current while EN dwells at VDD/2
  if $case = 5
    let idd_ua = -1e6*i(bvdd)
    let dwell_start = 0*vref + 55u
    let dwell_end = 0*vref + 65u
    wrdata dwell.txt idd_ua dwell_start dwell_end
  end
end
.endc
.end
