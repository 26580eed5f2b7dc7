* Jarlin bench harness
* The including deck drives vdd, the common mode cm and the shunt voltage vd.
xdut vdd 0 en chop clk vinp vinn vref out jarlin

* enable held high from the supply
ren vdd en 1k

* CHOP and CLK at VSS through 1 kOhm. A row with chop = 1 raises CHOP at 100 ns and runs CLK at
* fclk, starting low, with 10 ns edges. CHOP starts low so that the operating point finds the
* divider held in phase 1 rather than balanced between its two states. With chop = 0 the clock's
* first edge comes after 1 s, beyond every run, since its edges would still cut the time steps.
.param chop=0 fclk=2meg
vchop_shape chop_shape 0 pwl(0 0 100n 0 110n 1)
bchop chop_src 0 v = {chop}*v(vdd)*v(chop_shape)
rchop chop_src chop 1k
vclock clock 0 pulse(0 1 {0.5/fclk+(1-chop)} 10n 10n {0.5/fclk-10n} {1/fclk})
bclk clk_src 0 v = {chop}*v(vdd)*v(clock)
rclk clk_src clk 1k

* reference from the bench through 10 Ohm
vrefsrc vref_src 0 {vref}
rref vref_src vref 10

* shunt inputs through 1 Ohm each
binp inp_src 0 v = v(cm) + v(vd)/2
binn inn_src 0 v = v(cm) - v(vd)/2
rinp inp_src vinp 1
rinn inn_src vinn 1

* ADC load
rload out 0 10k
cload out 0 10p

* core current of the reference, read across its degeneration resistor so that no source sits inside the IP.
* A replica of that resistor at the same voltage gives its value at the corner and temperature.
breplica replica 0 v = v(xdut.xref.degen)
xreplica replica 0 0 sky130_fd_pr__res_high_po_1p41 l=47
bprobe_core iref_probe 0 v = -1e6*i(breplica)
