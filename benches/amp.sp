* Jarlin amplifier alone: open-loop gain with the loop closed for DC only
xdut vdd 0 en inp inn out ibp ibn phase1 phase2 fold1 fold2 load1_n load2_n jarlin_amp

vsupply vdd 0 {vdd}
ren vdd en 1k
vrefsrc vref 0 {vref}

* choppers held still in phase 1
rphase1 vdd phase1 1k
rphase2 phase2 0 1k
rfold1 vdd fold1 1k
rfold2 fold2 0 1k
rload1 load1_n 0 1k
rload2 vdd load2_n 1k

* bench bias currents in place of the reference
iibp vdd ibp dc 10u
iibn ibn 0 dc 10u

* inputs where the product holds them, (20 VIN + VREF)/21 with both shunt inputs at 42.5 mV
vinp inp 0 {(20*0.0425 + vref)/21}
vinn vinn 0 42.5m

* The feedback network of the product closes the loop through a huge inductor, so it holds
* the operating point at DC and is open at the test frequency, where the huge capacitor
* couples the test signal into INN.
rfb1 vinn tap 2.5k
rfb2 out tap 50k
lfb tap inn 1g
ctest test inn 1
vtest test 0 dc 0 ac 1

* ADC load
rload out 0 10k
cload out 0 10p

.control
op
let out_error_mv = 1000*(v(out) - v(vref))

ac lin 1 10 10
let gain_db = db(v(out)/v(inn))

* print the figure only when the amplifier holds OUT at VREF, so a dead or mis-wired block prints nothing
if abs(op1.out_error_mv) < 15
  echo "gain_db = $&gain_db"
else
  echo "amplifier not biased: OUT is $&op1.out_error_mv mV from VREF"
end
.endc
.end
