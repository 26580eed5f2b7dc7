* Jarlin clock block alone: non-overlap, make-before-break, break and swap of the chopper phases
xdut vdd 0 en chop clk phase1 phase2 fold1 fold2 load1_n load2_n jarlin_clk

vsupply vdd 0 {vdd}
ren vdd en 1k

* CHOP rises after the operating point, which therefore finds the divider reset in phase 1
vchop chop_src 0 pwl(0 0 100n 0 110n {vdd})
rchop chop_src chop 1k

* CLK at 2 MHz with 10 ns edges, rising first at 250 ns
vclk clk_src 0 pulse(0 {vdd} 250n 10n 10n 240n 500n)
rclk clk_src clk 1k

* 0.1 pF on each phase stands for the amplifier's switch gates and the macro's wiring
.param cphase=0.1p
cphase1 phase1 0 {cphase}
cphase2 phase2 0 {cphase}
cfold1 fold1 0 {cphase}
cfold2 fold2 0 {cphase}
cload1 load1_n 0 {cphase}
cload2 load2_n 0 {cphase}

.save v(vdd) v(phase1) v(phase2) v(fold1) v(fold2) v(load1_n) v(load2_n)

.control
* three chopper periods at a 0.1 ns step throughout
tran 0.1n 3.1u 0 0.1n
let half = v(vdd)[0]/2

* Edges are counted from the reset state, PHASE1, FOLD1 and LOAD2_N high, so that each edge k
* pairs with the opposite edge k of the other output. CH2 and CH3 swap near the end of CH1's gap,
* so LOAD1_N rising pairs with PHASE2 rising, and LOAD2_N rising with PHASE1 rising.
let nonoverlap = 1
let fold_overlap = 1
let load_break = 1
let swap_before_close = 1
let edge = 1
while edge <= 3
    meas tran p1_fall when v(phase1)=$&half fall=$&edge
    meas tran p2_rise when v(phase2)=$&half rise=$&edge
    meas tran p2_fall when v(phase2)=$&half fall=$&edge
    meas tran p1_rise when v(phase1)=$&half rise=$&edge
    meas tran f2_rise when v(fold2)=$&half rise=$&edge
    meas tran f1_fall when v(fold1)=$&half fall=$&edge
    meas tran f1_rise when v(fold1)=$&half rise=$&edge
    meas tran f2_fall when v(fold2)=$&half fall=$&edge
    meas tran l1_rise when v(load1_n)=$&half rise=$&edge
    meas tran l2_fall when v(load2_n)=$&half fall=$&edge
    meas tran l2_rise when v(load2_n)=$&half rise=$&edge
    meas tran l1_fall when v(load1_n)=$&half fall=$&edge
    let gaps = vector(8)
    let gaps[0] = p2_rise - p1_fall
    let gaps[1] = p1_rise - p2_fall
    let gaps[2] = f1_fall - f2_rise
    let gaps[3] = f2_fall - f1_rise
    let gaps[4] = l2_fall - l1_rise
    let gaps[5] = l1_fall - l2_rise
    let gaps[6] = p2_rise - l1_rise
    let gaps[7] = p1_rise - l2_rise
    if gaps[0] < nonoverlap
        let nonoverlap = gaps[0]
    end
    if gaps[1] < nonoverlap
        let nonoverlap = gaps[1]
    end
    if gaps[2] < fold_overlap
        let fold_overlap = gaps[2]
    end
    if gaps[3] < fold_overlap
        let fold_overlap = gaps[3]
    end
    if gaps[4] < load_break
        let load_break = gaps[4]
    end
    if gaps[5] < load_break
        let load_break = gaps[5]
    end
    if gaps[6] < swap_before_close
        let swap_before_close = gaps[6]
    end
    if gaps[7] < swap_before_close
        let swap_before_close = gaps[7]
    end
    let edge = edge + 1
end
let nonoverlap_ns = 1e9*nonoverlap
let fold_overlap_ns = 1e9*fold_overlap
let load_break_ns = 1e9*load_break
let swap_before_close_ns = 1e9*swap_before_close
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "fold_overlap_ns = $&fold_overlap_ns"
echo "load_break_ns = $&load_break_ns"
echo "swap_before_close_ns = $&swap_before_close_ns"

* The divider toggles on each CLK rising edge, so PHASE1 repeats every two CLK periods.
meas tran p1_first when v(phase1)=$&half rise=1
meas tran p1_third when v(phase1)=$&half rise=3
let phase_period_ns = 1e9*(p1_third - p1_first)/2
echo "phase_period_ns = $&phase_period_ns"
.endc
.end
