* Jarlin loop bench: loop gain broken at the amplifier output, with the feedback network and full load
.include ../spice/jarlin.spice

.param cload=10p

* the top level, opened between the amplifier output amp_out and OUT
xref vdd 0 en ibp ibn jarlin_ref
xclk vdd 0 en chop clk phase1 phase2 fold1 fold2 load1_n load2_n jarlin_clk
xamp vdd 0 en p n amp_out ibp ibn phase1 phase2 fold1 fold2 load1_n load2_n jarlin_amp
xrnet vinp vinn vref p n out 0 jarlin_rnet
vprobe amp_out out dc 0 ac 1
iprobe 0 amp_out dc 0 ac 0

vsupply vdd 0 {vdd}
ren vdd en 1k

* choppers held in phase 1
rchop chop 0 1k
rclk clk 0 1k
vrefsrc vref_src 0 {vref}
rref vref_src vref 10
vinp inp_src 0 42.5m
vinn inn_src 0 42.5m
rinp inp_src vinp 1
rinn inn_src vinn 1

* ADC load
rload out 0 10k
cload out 0 {cload}

* core current of the reference, from a replica of its degeneration resistor at the same voltage
breplica replica 0 v = v(xref.degen)
xreplica replica 0 0 sky130_fd_pr__res_high_po_1p41 l=47
bprobe_core iref_probe 0 v = -1e6*i(breplica)

.control
op
let iref_ua = v(iref_probe)
let out_error_mv = 1000*(v(out) - v(vref_src))
echo "iref_ua out_error_mv" > alive.txt
echo "$&iref_ua $&out_error_mv" >> alive.txt

* voltage injection, then current injection
ac dec 50 1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1 1g
let v_amp_vi = ac1.v(amp_out)
let v_out_vi = ac1.v(out)
let i_probe_vi = ac1.i(vprobe)
let v_amp_ii = v(amp_out)
let v_out_ii = v(out)
let i_probe_ii = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata loop.txt v_amp_vi v_out_vi i_probe_vi v_amp_ii v_out_ii i_probe_ii
.endc
.end
