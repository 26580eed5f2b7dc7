* Jarlin hd3 bench: 40 mVpp differential at 50 kHz into 10 kOhm || 10 pF
.include ../spice/jarlin.spice
.include harness.inc

vsupply vdd 0 {vdd}
vcm cm 0 42.5m
vdiff vd 0 sin(0 20m 50k)

* A fixed 10 ns step and reltol 1e-4. With CHOP high the clock's edges set the steps, and 1e-4
* halves their count against 1e-5 for a change in HD3 of 0.05 dB at tt.
.options reltol=1e-4

* KLU, which took a quarter less time than the default solver for the same steps
.options klu

* 10 us to settle, then the 4 periods that the measurement reads
.control
tran 10n 90u 0 10n
meas tran iref_ua find v(iref_probe) at=0
meas tran out_start find v(out) at=0
meas tran vref_start find v(vref_src) at=0
let out_error_mv = 1000*(out_start - vref_start)
echo "iref_ua out_error_mv" > alive.txt
echo "$&iref_ua $&out_error_mv" >> alive.txt

set wr_singlescale
set wr_vecnames
linearize v(out)
let out = v(out)
wrdata hd3.txt out
.endc
.end
