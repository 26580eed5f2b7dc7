* Jarlin transfer bench: shunt-voltage staircase after power-up at two common modes
.include ../spice/jarlin.spice

.include harness.inc

* supply ramp from zero
vsupply vdd 0 pwl(0 0 10u {vdd})

* staircase of -20, -10, 0, +10, +20 mV at 30 mV and then 55 mV common mode
.param t0=40u step=25u edge=1u
vcm cm 0 pwl(0 30m {t0+4*step} 30m {t0+4*step+edge} 55m)
vdiff vd 0 pwl(0 -20m
+ {t0} -20m {t0+edge} -10m
+ {t0+step} -10m {t0+step+edge} 0
+ {t0+2*step} 0 {t0+2*step+edge} 10m
+ {t0+3*step} 10m {t0+3*step+edge} 20m
+ {t0+4*step} 20m {t0+4*step+edge} -20m
+ {t0+5*step} -20m {t0+5*step+edge} -10m
+ {t0+6*step} -10m {t0+6*step+edge} 0
+ {t0+7*step} 0 {t0+7*step+edge} 10m
+ {t0+8*step} 10m {t0+8*step+edge} 20m)

* KLU, which took a fifth less time than the default solver with CHOP high
.options klu

.control
tran 0.1u 290u
meas tran iref_ua find v(iref_probe) at=89u
meas tran out_alive find v(out) at=89u
meas tran vref_alive find v(vref_src) at=89u
let out_error_mv = 1000*(out_alive - vref_alive)
echo "iref_ua out_error_mv" > alive.txt
echo "$&iref_ua $&out_error_mv" >> alive.txt

set wr_singlescale
set wr_vecnames
linearize v(out) v(vref_src) v(vd)
let vref = v(vref_src)
let vd = v(vd)
let out = v(out)
wrdata transfer.txt out vref vd
.endc
.end
