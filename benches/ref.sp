* Jarlin reference alone: output currents into the amplifier's bias diodes after a 10 us supply ramp
xdut vdd 0 en ibp ibn jarlin_ref

* supply ramp from all nodes at zero
vsupply vdd 0 pwl(0 0 10u {vdd})

* enable rising with the supply
ren vdd en 1k

* loads like the amplifier's bias diodes, each behind an ammeter
vprobe_ibp ibp nbias_load 0
xnbias nbias_load nbias_load 0 0 sky130_fd_pr__nfet_01v8 W=25 L=15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
vprobe_ibn pbias_load ibn 0
xpbias pbias_load pbias_load vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

.save v(xdut.degen) i(vprobe_ibp) i(vprobe_ibn)

.control
tran 0.1u 200u uic

* Ammeters read wrong for up to 100 us after the supply edge under trapezoidal integration, so we read at 200 us.
meas tran ibp find i(vprobe_ibp) at=200u
meas tran ibn find i(vprobe_ibn) at=200u
meas tran vdegen find v(xdut.degen) at=200u
let ibp_ua = 1e6*ibp
let ibn_ua = 1e6*ibn
* core current across the 11.12 kOhm degeneration resistor, for the record
let core_ua = 1e6*vdegen/11.12e3
echo "ibp_ua = $&ibp_ua"
echo "ibn_ua = $&ibn_ua"

* both outputs under one name, so that one row judges each
echo "bias_ua = $&ibp_ua"
echo "bias_ua = $&ibn_ua"
echo "core_ua = $&core_ua"
.endc
.end
