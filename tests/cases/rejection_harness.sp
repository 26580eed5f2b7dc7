* Ideal stand-in for the Jarlin core and the bench harness, for the rejection benches' own decks
* OUT = VREF + 20 vd - 0.4 mV/V of supply + 2 mV/V of common mode, with 4 mV/V more of supply
* through a high-pass at 10 kHz, so every rejection is known exactly.
.param vdd=1.8 vref=0.9

* reference current stand-in, 5 uA
viref iref_probe 0 5

vrefsrc vref_src 0 {vref}
chp vdd hp 1n
rhp hp 0 15.9155k
bout out 0 v = v(vref_src) + 20*v(vd) - 0.4m*(v(vdd) - 1.8) + 2m*(v(cm) - 42.5m) + 4m*v(hp)
rload out 0 10k
