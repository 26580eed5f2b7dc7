* Jarlin supply rejection bench: ac from VDD and from the shunt voltage, and OUT at the ends of the supply range
.include ../spice/jarlin.spice
.include harness.inc

vsupply vdd 0 {vdd} ac 1
vcm cm 0 42.5m
vdiff vd 0 0 ac 0

.control
* Tighten the operating point, since OUT moves by only tens of uV over the supply range.
option reltol=1e-6 vntol=1e-9 abstol=1e-14

op
let iref_ua = v(iref_probe)
let out_error_mv = 1000*(v(out) - v(vref_src))
echo "iref_ua out_error_mv" > alive.txt
echo "$&iref_ua $&out_error_mv" >> alive.txt

* 1 V on VDD, then 1 V differential
ac dec 20 10 10meg
alter vsupply acmag = 0
alter vdiff acmag = 1
ac dec 20 10 10meg
let out_source = ac1.v(out)
let out_diff = v(out)
set wr_singlescale
set wr_vecnames
wrdata psrr.txt out_source out_diff

* ends of the specification's supply range at the corner's process and temperature
echo "vdd out_error_mv" > supply_ends.txt
foreach supply 1.71 1.98
  alter vsupply dc = $supply
  op
  let iref_ua = v(iref_probe)
  let out_error_mv = 1000*(v(out) - v(vref_src))
  let vdd_v = v(vdd)
  echo "$&iref_ua $&out_error_mv" >> alive.txt
  echo "$&vdd_v $&out_error_mv" >> supply_ends.txt
end
.endc
.end
