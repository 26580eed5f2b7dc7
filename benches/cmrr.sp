* Jarlin common-mode rejection bench: OUT at the ends of the common-mode range, and ac from the common mode and from the shunt voltage
.include ../spice/jarlin.spice
.include harness.inc

vsupply vdd 0 {vdd}
vcm cm 0 42.5m ac 1
vdiff vd 0 0 ac 0

.control
* Tighten the operating point, since OUT moves by only tens of uV over the common-mode range.
option reltol=1e-6 vntol=1e-9 abstol=1e-14

op
let iref_ua = v(iref_probe)
let out_error_mv = 1000*(v(out) - v(vref_src))
echo "iref_ua out_error_mv" > alive.txt
echo "$&iref_ua $&out_error_mv" >> alive.txt

* 1 V of common mode, then 1 V differential
ac dec 20 10 10meg
alter vcm acmag = 0
alter vdiff acmag = 1
ac dec 20 10 10meg
let out_source = ac1.v(out)
let out_diff = v(out)
set wr_singlescale
set wr_vecnames
wrdata cmrr.txt out_source out_diff

* ends of the specification's input range at vd = 0
echo "cm out_error_mv" > cm_ends.txt
foreach common 20m 65m
  alter vcm dc = $common
  op
  let iref_ua = v(iref_probe)
  let out_error_mv = 1000*(v(out) - v(vref_src))
  let cm_v = v(cm)
  echo "$&iref_ua $&out_error_mv" >> alive.txt
  echo "$&cm_v $&out_error_mv" >> cm_ends.txt
end
.endc
.end
