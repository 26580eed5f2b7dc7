* Jarlin enable bench: disabled after a settled enabled run, then woken
.include ../spice/jarlin.spice
.include rig.inc

vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}

* EN falls by 5 us and rises from 55 us, each over 100 ns, as a fraction of the supply.
* en_op scales it for the operating point with EN low that closes the run.
.param toff=4.9u ton=55u edge=100n
ven_shape en_shape 0 pwl(0 1 {toff} 1 {toff+edge} 0 {ton} 0 {ton+edge} 1)
ven_op en_op 0 dc 1
ben en_src 0 v = v(vdd)*v(en_shape)*v(en_op)

* CLK runs at 4 MHz through the disabled spell, the fastest that the pin takes, with CHOP low.
* With disabled_clock = 0 it stays at VSS as in every other bench, and its first edge comes after
* 1 s, beyond the run, since its edges would still cut the time steps.
.param disabled_clock=1
vclock clock 0 pulse(0 1 {5u+(1-disabled_clock)} 10n 10n 115n 250n)
vclock_window clock_window 0 pwl(0 0 4.999u 0 5u 1 55u 1 55.001u 0)
bclk clk_src 0 v = {disabled_clock}*v(vdd)*v(clock)*v(clock_window)

xrig vdd en_src clk_src out vref_src core_ua startup_ua rig

* Gear integration, because trapezoidal ammeters ring by several uA for tens of us after the
* 400 uA step at EN's falling edge, against a disabled current under 1 uA.
.options method=gear

* KLU, which gave the same waveforms as the default solver within 1 uV at less than half the CPU time
.options klu

* 1e15 Ohm from every node to ground, so that the amplifier's tail, undriven while EN is low, stays
* solvable when the macro's extraction splits it into pieces joined by wire resistance. Over about a
* thousand nodes it adds a few pA to the disabled current.
.options rshunt=1e15

.control
* settled and enabled from the operating point
tran 10n 75u 0 50n
meas tran iref_ua find v(core_ua) at=4.8u
meas tran out_alive find v(out) at=4.8u
meas tran vref_alive find v(vref_src) at=4.8u
let out_error_mv = 1000*(out_alive - vref_alive - 20*20m)
echo "iref_ua out_error_mv" > alive.txt
echo "$&iref_ua $&out_error_mv" >> alive.txt

set wr_singlescale
set wr_vecnames
linearize v(out) v(vref_src) v(core_ua) v(startup_ua) i(vsupply) i(vrefsrc)
let out = v(out)
let vref = v(vref_src)
let vd = 0*vref + 20m
let i_core_ua = v(core_ua)
let i_startup_ua = v(startup_ua)
let idd_ua = -1e6*i(vsupply)
let iref_pin_ua = -1e6*i(vrefsrc)
let disable_start = 0*vref + 5u
let disable_end = 0*vref + 55u
let ramp_end = 0*vref + 55.1u
wrdata disabled.txt out idd_ua iref_pin_ua disable_start disable_end
wrdata wakeup.txt out vref vd i_startup_ua i_core_ua ramp_end

* operating point with EN low, every line clamped
alter ven_op dc = 0
op
let idd_op_ua = -1e6*i(vsupply)
let out_op = v(out)
echo "idd_ua out" > disabled_op.txt
echo "$&idd_op_ua $&out_op" >> disabled_op.txt
.endc
.end
