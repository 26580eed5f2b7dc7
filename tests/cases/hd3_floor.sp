HD3 measurement floor on a linear divider of kit resistors
* The hd3 bench's settings on a circuit with no distortion: a 50 kHz tone through two equal
* res_high_po resistors into 10 pF. The out vector is scaled back to 0.4 V peak.
* KIT_MODELS

vin in 0 dc 0.9 sin(0.9 0.4 50k)
xtop in out 0 sky130_fd_pr__res_high_po_1p41 l=40
xbottom out 0 0 sky130_fd_pr__res_high_po_1p41 l=40
cload out 0 10p

.options reltol=1e-4
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 90u 0 10n
linearize v(out)
let out = 2 * v(out)
wrdata hd3.txt out
.endc
.end
