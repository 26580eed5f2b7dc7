* Jarlin model: operating point and noise of the whole circuit, each device's share
.include ../spice/jarlin.spice
.include ../benches/harness.inc

vsupply vdd 0 {vdd}
vcm cm 0 42.5m
vdiff vd 0 0 ac 1

.control
op
let iref_ua = v(iref_probe)
let out_error_mv = 1000*(v(out) - v(vref_src))
echo "iref_ua out_error_mv" > alive.txt
echo "$&iref_ua $&out_error_mv" >> alive.txt
let gate_v = v(xdut.xamp.o1)
let out_v = v(out)
echo "gate_v out_v" > bias.txt
echo "$&gate_v $&out_v" >> bias.txt

* each device's gm and drain current
* (the model bench types out one line a device here, from the netlist)

* One point with a summary, so the noise plot keeps every device's contribution.
* Keep the default solver here because KLU breaks .noise.
noise v(out) vdiff dec 1 10k 10k 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_devices.txt all
.endc
.end
