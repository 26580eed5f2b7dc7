* Jarlin headroom bench: VDS - VDsat of every saturated device at three output levels
.include ../spice/jarlin.spice
.include harness.inc

vsupply vdd 0 {vdd}
vcm cm 0 42.5m
vdiff vd 0 0

.control
echo "case device margin_v" > headroom.txt
echo "iref_ua out_error_mv" > alive.txt

* Devices left out on purpose: the two cascode-bias triode devices, the chopper switches and the
* reference's start-up pull-up, sense device and switches, which sit in triode or off by design.

* OUT at VREF (common mode 42.5 mV), at the top of the swing (inputs 65 and 45 mV)
* and at the bottom (inputs 20 and 40 mV), with vd = 1.6 (cm - 42.5 mV)
foreach case 42.5m 55m 30m
  let vd_case = 1.6*($case - 42.5m)
  alter vcm dc = $case
  alter vdiff dc = $&vd_case
  op
  let iref_ua = v(iref_probe)
  let out_error_mv = 1000*(v(out) - v(vref_src) - 20*v(vd))
  echo "$&iref_ua $&out_error_mv" >> alive.txt

  foreach dev xamp.xnbias xamp.xnbiasvbp xamp.xncasc xamp.xsinka xamp.xsinkb xamp.xcasca xamp.xcascb xamp.xsinkout xref.xndiode xref.xndegen0 xref.xndegen1 xref.xndegen2 xref.xndegen3 xref.xnout0 xref.xnout1
    let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    echo "$case $dev $&margin" >> headroom.txt
  end
  foreach dev xamp.xcasco1 xamp.xcascdg xamp.xpreplica xamp.xpbias xamp.xpcasc xamp.xtail xamp.xinp xamp.xinn xref.xpdiode xref.xpmirror xref.xpout0 xref.xpout1
    let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    echo "$case $dev $&margin" >> headroom.txt
  end
  foreach dev xamp.xloada xamp.xloadb xamp.xout
    let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo "$case $dev $&margin" >> headroom.txt
  end
end
.endc
.end
