* Jarlin chopper bench: P - N and OUT at zero shunt voltage with CHOP high and CLK at 2 MHz
.include ../spice/jarlin.spice
.include harness.inc
.param chop=1

* 4 us to settle, then whole chopper periods of 1 us. The offset rows ask for 10 periods.
.param periods=20
.csparam periods={periods}

* A second run at another CLK over 10 of its own periods, where a row asks for one
.param second_fclk=0
.csparam second_hz={second_fclk}

vsupply vdd 0 {vdd}
vcm cm 0 42.5m
vdiff vd 0 0

.options klu

* A 1 ns step: P - N over whole periods moved by 0.2 uV at 2 ns and by 0.03 uV at 0.5 ns.
.control
let tstop = 4u + periods*1u
let tmeas = tstop - 0.5u
tran 1n $&tstop
meas tran iref_ua find v(iref_probe) at=$&tmeas
meas tran out_end find v(out) at=$&tmeas
meas tran vref_end find v(vref_src) at=$&tmeas
let out_error_mv = 1000*(out_end - vref_end)
echo "iref_ua out_error_mv" > alive.txt
echo "$&iref_ua $&out_error_mv" >> alive.txt

* the load's positions: o1 against dg, and the mirror drains with LOAD1_N to tell the phases
set wr_singlescale
set wr_vecnames
let input_uv = 1e6*(v(xdut.p) - v(xdut.n))
let out = v(out)
let vref = v(vref_src)
let idd_ua = -1e6*i(vsupply)
let o1_dg_mv = 1000*(v(xdut.xamp.o1) - v(xdut.xamp.dg))
let la_lb_mv = 1000*(v(xdut.xamp.la) - v(xdut.xamp.lb))
let load1_n = v(xdut.load1_n)/v(vdd)
let second_fclk = 0*input_uv + second_hz
wrdata chop.txt input_uv out vref idd_ua o1_dg_mv la_lb_mv load1_n second_fclk

* second CLK
if second_hz > 0
  alterparam fclk = $&second_hz
  reset
  let tstop = 4u + 10*2/second_hz
  let tmeas = tstop - 1/second_hz
  tran 1n $&tstop
  meas tran iref_ua find v(iref_probe) at=$&tmeas
  meas tran out_end find v(out) at=$&tmeas
  meas tran vref_end find v(vref_src) at=$&tmeas
  let out_error_mv = 1000*(out_end - vref_end)
  echo "$&iref_ua $&out_error_mv" >> alive.txt
  let input_uv = 1e6*(v(xdut.p) - v(xdut.n))
  let fclk = 0*input_uv + second_hz
  wrdata chop_second.txt input_uv fclk
end
.endc
.end
