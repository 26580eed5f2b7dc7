* Jarlin resistor network bench: R2/R1 of each side from its divider, network alone
* The network has no supply, so both dividers hang from vref like the closed loop's OUT and VREF,
* with both inputs at the 42.5 mV mid common mode. P and N float, and each ratio is read from its divider.
xdut vinp vinn vref p n out 0 jarlin_rnet

vinp vinp 0 42.5m
vinn vinn 0 42.5m
vref vref 0 {vref}
vout out 0 {vref}

.control
op
let ratio_a = (v(out) - v(n)) / (v(n) - v(vinn))
let ratio_b = (v(vref) - v(p)) / (v(p) - v(vinp))
let error_a = abs(ratio_a / 20 - 1)
let error_b = abs(ratio_b / 20 - 1)
let ratio_error_pct = 100 * ((error_a gt error_b) * error_a + (error_a le error_b) * error_b)
let current_a_ua = -1e6 * i(vout)
let current_b_ua = -1e6 * i(vref)
echo "current_a_ua = $&current_a_ua"
echo "current_b_ua = $&current_b_ua"

* An open or shorted string gives a ratio from a dead divider, so we print it only when both
* strings carry the 10 uA to 25 uA that 52.5 kOhm and 0.86 V give across the resistor corners.
if current_a_ua gt 10 and current_a_ua lt 25 and current_b_ua gt 10 and current_b_ua lt 25
  echo "ratio_a = $&ratio_a"
  echo "ratio_b = $&ratio_b"
  echo "ratio_error_pct = $&ratio_error_pct"
else
  echo "network dead or shorted: no ratio printed"
end
.endc
.end
