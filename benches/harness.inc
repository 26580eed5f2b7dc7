* Jarlin bench harness
* The including deck drives vdd, the common mode cm and the shunt voltage vd.
xdut vdd 0 en vinp vinn vref out jarlin

* enable held high from the supply
ren vdd en 1k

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
