* Jarlin model: the second stage's devices swept with the amplifier's gate line and OUT forced
* The reference biases the amplifier as in the product. Forcing the inner net xamp.o1 from the top
* level holds the output PMOS gate, and the first stage's current goes into that source.
xref vdd 0 en ibp ibn jarlin_ref
xamp vdd 0 en p n out ibp ibn phase1 phase2 fold1 fold2 load1_n load2_n jarlin_amp

vsupply vdd 0 {vdd}
ren vdd en 1k

* Choppers held in phase 1 by sources rather than by the clock block, whose devices made each of the
* sweeps' DC points about twice as slow and hold the same levels with CHOP low.
vphase1 phase1 0 {vdd}
vphase2 phase2 0 0
vfold1 fold1 0 {vdd}
vfold2 fold2 0 0
vload1 load1_n 0 0
vload2 load2_n 0 {vdd}
vp p 0 {(20*0.0425 + vref)/21}
vn n 0 {(20*0.0425 + vref)/21}
vgate xamp.o1 0 {gate_v}
vout out 0 {out_v}

.control
set wr_singlescale
set wr_vecnames

* drain current against VSG at the quiescent OUT
dc vgate 0.4 1.6 2m
let vsg = v(vdd) - v(xamp.o1)
let i_out = i(vout)
wrdata gate_sweep.txt vsg i_out

* drain current against OUT at the quiescent gate, then with the PMOS off for the sink alone
dc vout 0.2 1.6 5m
let i_both = i(vout)
wrdata drain_sweep.txt i_both
alter vgate dc = 2.0
dc vout 0.2 1.6 5m
let i_sink = -i(vout)
wrdata sink_sweep.txt i_sink
.endc
.end
