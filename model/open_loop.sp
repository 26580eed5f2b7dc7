* Jarlin model: output impedance with the global loop open and the Miller loop closed
* A huge inductor closes the feedback network at DC only and a huge capacitor grounds INN
* above a few hertz, so the first stage sees no signal and the current injected at OUT meets
* only the second stage, its Miller capacitor, the network and the load.
xref vdd 0 en ibp ibn jarlin_ref
xclk vdd 0 en chop clk phase1 phase2 fold1 fold2 load1_n load2_n jarlin_clk
xamp vdd 0 en p inn out ibp ibn phase1 phase2 fold1 fold2 load1_n load2_n jarlin_amp
xrnet vinp vinn vref p n out 0 jarlin_rnet
lfeedback n inn 1g
cground inn 0 1

vsupply vdd 0 {vdd}
ren vdd en 1k

* choppers held in phase 1
rchop chop 0 1k
rclk clk 0 1k
vref vref 0 {vref}
vinp vinp 0 42.5m
vinn vinn 0 42.5m

* ADC load
rload out 0 10k
cload out 0 10p

iinject 0 out dc 0 ac 1

.control
op
let out_error_mv = 1000*(v(out) - v(vref))
echo "out_error_mv" > open_loop_bias.txt
echo "$&out_error_mv" >> open_loop_bias.txt
ac dec 50 100 10meg
set wr_singlescale
set wr_vecnames
let z_out = v(out)
wrdata open_loop.txt z_out
.endc
.end
