* Jarlin idle bench: OUT, VREF and the supply current at zero shunt voltage after power-up
.include ../spice/jarlin.spice
.include harness.inc

vsupply vdd 0 pwl(0 0 10u {vdd})
vcm cm 0 42.5m
vdiff vd 0 0

* 60 us, since the supply current settles within 1 nA by 17 us at tt
.control
tran 0.1u 60u
meas tran iref_ua find v(iref_probe) at=60u
meas tran out_end find v(out) at=60u
meas tran vref_end find v(vref_src) at=60u
let out_error_mv = 1000*(out_end - vref_end)
echo "iref_ua out_error_mv" > alive.txt
echo "$&iref_ua $&out_error_mv" >> alive.txt

set wr_singlescale
set wr_vecnames
linearize i(vsupply)
let idd_ua = -1e6*i(vsupply)
wrdata supply.txt idd_ua
.endc
.end
