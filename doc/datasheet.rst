Jarlin datasheet
================

Jarlin is a low-side battery-current sense amplifier for a SKY130 power-management chip. It
amplifies the voltage across a ground-side shunt by a fixed 20 V/V and centres the output on a
0.9 V reference, so the fuel-gauge ADC sees 0.5 V to 1.3 V for a shunt voltage of -20 mV to
+20 mV. In the linear range OUT = VREF + 20 (VINP - VINN).

The circuit is a four-resistor difference network around a two-stage operational amplifier. The
first stage is a PMOS-input folded cascode, because both inputs sit only 20 mV to 65 mV above
ground. The second stage is a PMOS common-source stage with an NMOS current sink, compensated by
a Miller capacitor with a nulling resistor. We set the second stage's bias and drain headroom by
the moderate-inversion analysis of Filanovsky, Oliveira and Tchamov, "Using Modified Bessel
Functions For Analysis of Nonlinear Effects In a MOS Transistor Operating in Moderate Inversion"
(Sections V and VI), which this datasheet calls the Bessel paper. A self-biased beta-multiplier
reference with start-up feeds every bias current. An enable pin, EN, switches the whole circuit
off to leakage. Each block buffers it once. With CHOP high the input stage is chopped from CLK by
a clock block of a few gates, jarlin_clk (The chopped input stage); apart from that block and the
enable buffers there is no logic.

::

                  jarlin_rnet                          jarlin_amp
             +--------------------------+          +------------------+
   VINN -----| R1a --+------------> N   |--------->| INN              |
             |       +-- R2a --<-- OUT  |<---+-----| OUT              |
   VINP -----| R1b --+------------> P   |----|---->| INP              |
   VREF -----| R2b --+                  |    |     | IBP IBN   phases |
             +--------------------------+    |     +--^---^-------^---+
                                             |        |   |       |
                                             |   +----+---+---+ +-+---------+
                                             |   | jarlin_ref | | jarlin_clk|<--- EN, CHOP, CLK
                                             |   +------------+ +-----------+
                                             +----> OUT: ADC, 10 kOhm || 10 pF to VSS

The four blocks are drawn in Magic from the kit's device generators. Every electrical figure
marked extracted below comes from their extracted netlists, the amplifier, the clock and the
reference with capacitance only and the resistor network with its wire resistance as well, with the top level's
nets between blocks as ideal wires. The macro that places and wires them is drawn too, and The
drawn macro gives its own figures, on its extraction with resistance.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 20 58

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.71 V to 1.98 V
     - Single supply.
   * - VSS
     - ground
     - 0 V
     - Ground and substrate of every block.
   * - EN
     - input
     - 0 V or VDD
     - High amplifies, low disables (Disabled state and wake-up). CMOS logic of the same supply,
       with edges of 100 ns or slower.
   * - CHOP
     - input
     - 0 V or VDD
     - High chops the input stage from CLK. Low holds the choppers still in phase 1, which is the
       unchopped amplifier with its switches in the path.
   * - CLK
     - input
     - 1 MHz to 4 MHz, 0 V to VDD
     - Chopper clock. The clock block divides it by two on its rising edges, so the choppers run
       at half of CLK with 50% duty whatever CLK's duty (the benches run CLK at 50%). Edges of
       10 ns or slower. It may keep running while EN is low, when its gate is closed. The benches
       with CHOP high run it at 2 MHz, and the chop bench a second time at 4 MHz. With CHOP low
       they hold it at VSS, apart from the enable bench's disabled spell at 4 MHz.
   * - VINP
     - input
     - 20 mV to 65 mV
     - Non-inverting shunt input, through R1b (2.5 kOhm) and R2b (50 kOhm) to VREF.
   * - VINN
     - input
     - 20 mV to 65 mV
     - Inverting shunt input, through R1a (2.5 kOhm) to the amplifier input N, which the loop
       holds at P.
   * - VREF
     - input
     - 0.9 V
     - Output reference from the bench. It sources the current of R1b and R2b, about 16 uA
       ((VREF - VINP)/52.5 kOhm at VINP = 42.5 mV), the same whether EN is high or low.
   * - OUT
     - output
     - 0.5 V to 1.3 V
     - Drives the ADC and the feedback network.

The resistor values come from the network's netlist (spice/jarlin_rnet.spice), where each R1 is
four 10 kOhm res_high_po units in parallel and each R2 five in series.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Range
     - Source
   * - Supply VDD
     - 1.71 V to 1.98 V
     - specification
   * - Temperature
     - -40 C to 85 C
     - specification
   * - Reference VREF
     - 0.9 V from the bench, through 10 Ohm in every testbench
     - specification and benches/harness.inc
   * - Inputs VINP and VINN
     - 20 mV to 65 mV each, each driven through 1 Ohm in every testbench
     - specification and benches/harness.inc
   * - Shunt voltage VINP - VINN
     - -20 mV to +20 mV
     - specification (20 V/V into 0.5 V to 1.3 V)
   * - Load on OUT
     - 10 kOhm in parallel with 10 pF, to VSS
     - specification
   * - Enable EN
     - 0 V or VDD through 1 kOhm in every testbench, 100 ns edges or slower, held high from the
       supply where a bench has no enable case
     - architecture, section Beyond the specification

The sign-off corners come from the specification's limits (signoff/jarlin.limits.toml). Slow
and cold at the lowest supply is the headroom corner, and fast and hot at the highest supply is
the current and leakage corner. The crossings of the ranges the other way round are in
Crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Electrical characteristics
--------------------------

The figures come from the ``signoff run signoff/jarlin.toml`` inside one ``.ci/run`` on a clean
clone of commit 4861835, with the layouts built from source and CHOP low. The view says which netlist made
each figure: extracted (the drawn blocks' extraction) or model (the Python model, fitted from
its own block simulations of the extracted blocks at the same corner). The limits are the
specification's. Rows that the specification sets at the typical corner alone were run there
only, and mismatch rows take 50 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 24 12 9 9 9 10

   * - Parameter
     - Conditions
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - View
   * - Closed-loop gain
     - 1 kHz, ac bench
     - 19.8 V/V to 20.2 V/V
     - 19.991
     - 19.992
     - 19.989
     - extracted
   * - Closed-loop gain with mismatch
     - 1 kHz, mean minus and plus three sigma
     - 19.8 V/V to 20.2 V/V
     - 19.881 to 20.117
     -
     -
     - extracted
   * - Transfer error
     - worst abs(OUT - VREF - 20 vd), shunt -20 mV to +20 mV at common modes 30 mV and 55 mV
     - at most 15 mV
     - 0.38 mV
     - 0.35 mV
     - 0.47 mV
     - extracted
   * - Input noise density
     - 10 kHz, feedback network included, .noise
     - at most 25 nV/rtHz
     - 18.6 nV/rtHz
     -
     -
     - extracted
   * - HD3
     - 50 kHz, 40 mVpp differential in, 0.8 Vpp out
     - at most -60 dBc
     - -87.2 dBc
     - -84.4 dBc
     - -93.3 dBc
     - extracted
   * - HD3, stretch goal
     - as above
     - at most -70 dBc
     - -87.2 dBc
     -
     -
     - extracted
   * - HD2
     - as above
     -
     - -78.9 dBc
     - -77.5 dBc
     - -79.7 dBc
     - extracted
   * - THD
     - as above, second to ninth harmonic
     -
     - -78.2 dBc
     - -76.6 dBc
     - -79.5 dBc
     - extracted
   * - Input offset sigma
     - no trim, vd = 0
     - at most 1.5 mV
     - 0.40 mV
     -
     -
     - extracted
   * - Phase margin
     - loop broken at OUT, feedback network and full load
     - at least 55 deg
     - 66.3 deg
     - 71.6 deg
     - 59.4 deg
     - extracted
   * - Loop crossover frequency
     - as above
     -
     - 1.98 MHz
     - 1.63 MHz
     - 2.50 MHz
     - extracted
   * - Phase margin with 22 pF
     - as above, 22 pF in place of the ADC's 10 pF
     - at least 45 deg
     - 60.4 deg
     - 67.1 deg
     - 52.0 deg
     - extracted
   * - Supply rejection at DC
     - input-referred change of OUT from VDD = 1.71 V to 1.98 V, vd = 0
     - within 0.3 mV/V
     - 0.001 mV/V
     - 0.001 mV/V
     - 0.001 mV/V
     - extracted
   * - Supply rejection at 10 Hz
     - .ac from VDD, referred to the input by the closed-loop gain
     -
     - 119 dB
     - 117 dB
     - 126 dB
     - extracted
   * - Supply rejection at 100 kHz
     - as above
     - at least 40 dB
     - 53.2 dB
     - 51.3 dB
     - 55.6 dB
     - extracted
   * - Common-mode rejection at DC
     - input-referred change of OUT from 20 mV to 65 mV of common mode, vd = 0, worst of 50
       mismatch samples (the samples spread from -0.35 mV/V to 0.21 mV/V)
     - within 1 mV/V
     - -0.35 mV/V
     -
     -
     - extracted
   * - Common-mode rejection at 10 Hz and 100 kHz
     - .ac from the common mode, worst of the same 50 samples
     -
     - 69.0 dB, 68.8 dB
     -
     -
     - extracted
   * - Supply current
     - vd = 0, reference and load included
     - at most 550 uA
     - 408 uA
     -
     -
     - extracted
   * - Start-up settling
     - worst of a 10 us ramp, a 1 ms ramp and a step, from all nodes at zero
     - at most 50 us
     - 3.8 us
     - 4.3 us
     - 3.3 us
     - extracted
   * - Start-up settling with mismatch
     - slowest sample
     - at most 50 us
     - 4.0 us
     -
     -
     - extracted
   * - HD3 of the model
     - 50 kHz, 0.8 Vpp out
     -
     - -87.6 dBc
     - -85.1 dBc
     - -92.9 dBc
     - model
   * - Model HD3 against transistors
     - abs(model HD3 - transistor HD3); the specification's row at tt, the project's at every
       corner
     - at most 3 dB
     - 0.40 dB
     - 0.75 dB
     - 0.40 dB
     - model
   * - Gain error of the model
     - 1 kHz, from the network's ratio and the loop gain; row at tt
     - within 1%
     - -0.006%
     - -0.005%
     - -0.010%
     - model
   * - Offset sigma of the model
     - kit mismatch terms of the pair, sinks, load mirror and network
     -
     - 0.39 mV
     - 0.40 mV
     - 0.39 mV
     - model
   * - Input noise of the model
     - 10 kHz, root sum of the device shares
     -
     - 18.6 nV/rtHz
     - 17.2 nV/rtHz
     - 19.0 nV/rtHz
     - model

Two figures come from runs outside CI, on the extracted netlists as they were before the enable
pin was added, and so before the choppers and the cascoded load. Over the crossings of
the specification's ranges (Crossings, from ``make -j6 crossings``) the worst HD3 is -75.8 dBc,
with HD2 of -74.1 dBc and THD of -71.3 dBc, at fs, 1.71 V and 85 C, where the output PMOS has
the least headroom. The largest load on OUT that keeps 45 degrees of phase margin, from
``make cload`` (the loop bench at 10 pF to 220 pF, interpolated on log load), is 79.7 pF at tt,
128.3 pF at ss_cold and 48.4 pF at ff_hot.

The model's noise is the block noise run split by device and referred to the input by that
run's own gain, so its root sum equals the .noise figure by construction. Its use is the table
of shares in the noise plot. The model's offset sigma is its own sum of the kit's threshold terms
over each device's area, referred by gm, with the network's ratio mismatch, and lands within 2%
of the 50 samples.

Disabled state and wake-up
--------------------------

EN low switches every block off. Each block takes EN into a Schmitt trigger of its own, followed
by two inverters, and that one buffered pair drives all of the block's clamps, so that they
switch together at one threshold whatever EN's edge. A DC sweep of one trigger alone on the
schematic puts its thresholds near 0.6 VDD rising and 0.27 VDD falling. With EN low:

- the reference's PMOS gate line sits at VDD and its NMOS gate line at VSS, which is the beta
  multiplier's zero-current state, and every output copy is off;
- the start-up's gate is held high and its injection path is opened by a series switch, so the
  always-on pull-up draws nothing and no path runs from VDD through a clamp to VSS;
- the amplifier's IBP line sits at VSS, its IBN line at VDD and its cascode bias at VSS, and the
  first-stage output o1 at VDD, so the output PMOS is off;
- OUT is held only by the network and the ADC load, near 0.16 VINN.

VREF still sources the network's current through R2b and R1b into VINP, as in the enabled state.
When EN rises, every clamp lets go at once from the zero-current state, and the start-up, whose
gate was held high, injects until the core runs. This happens on every rising edge of EN, not only
on the supply ramp.

The figures come from the enable and toggle benches in the same sign-off run as the table above, on
the extracted blocks. The enable bench starts settled and enabled, holds EN low for 50 us with CLK
running at 4 MHz and CHOP low, and raises EN again with a 100 ns edge. Its mismatch samples hold
CLK at VSS, as every other bench does with CHOP low. It reads the supply current over the last 20
us with EN low, under Gear integration. The toggle bench runs one copy of the IP once for each
change of EN and prints the slowest. The six changes are EN low for 100 ns, EN down to VDD/2 for 200
ns, and EN low for 2 us and for 20 us, each in the middle of a start-up. The last two are EN rising
over 100 us with a 10 us dwell at VDD/2, and EN held low through a 10 us supply ramp and raised at
30 us. A wake-up ends when OUT stays within 5 mV of VREF + 20 vd and the start-up current below 1%
of the core's, and it is counted from the end of EN's last rising edge.

.. list-table::
   :header-rows: 1
   :widths: 22 24 12 9 9 9 10

   * - Parameter
     - Conditions
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - View
   * - Supply current, disabled
     - EN low, last 20 us of 50 us, load connected
     - at most 1 uA
     - 7.8 nA
     - 4.1 nA
     - 0.33 uA
     - extracted
   * - Supply current, disabled, operating point
     - .op with EN low, the same deck
     -
     - 1.6 nA
     - 0.23 nA
     - 0.33 uA
     - extracted
   * - OUT, disabled
     - the largest over the same 20 us
     - at most 0.1 V
     - 5.2 mV
     - 4.8 mV
     - 6.8 mV
     - extracted
   * - VREF pin current
     - enabled and disabled, vd = 20 mV
     -
     - 16.1 uA
     - 14.7 uA
     - 18.1 uA
     - extracted
   * - Wake-up time
     - after 50 us disabled
     - at most 10 us
     - 4.05 us
     - 4.69 us
     - 3.65 us
     - extracted
   * - Wake-up time with mismatch
     - slowest of 50 samples, each on its own final value, CLK at VSS
     - at most 10 us
     - 4.23 us
     -
     -
     - extracted
   * - Wake-up after a change of EN
     - slowest of the six changes
     - at most 10 us
     - 4.12 us
     - 4.92 us
     - 3.72 us
     - extracted
   * - Supply current with EN at VDD/2
     - second half of the 10 us dwell, both triggers still off
     -
     - 5.0 uA
     - 3.0 uA
     - 8.5 uA
     - extracted

The disabled current at ff_hot is the leakage of the off devices. The transient and the operating
point agree there within 3%, and the running CLK adds nothing that shows. At tt and ss_cold both
are nanoamps and the transient still falls slowly after the 50 us. At tt the 50 mismatch samples,
with CLK at VSS, read 3.0 nA to 3.7 nA disabled. The slow edge's own wake-up reads zero, since the
circuit wakes as EN crosses the trigger's upper threshold, before the edge ends. The dwell shows
what that edge costs, which is the triggers' crossing current.

The drawn macro
---------------

Jarlin comes as one macro, cell jarlin, drawn by layout/jarlin.tcl from the four built blocks
(``make layout`` writes build/layout/jarlin.gds and its LEF abstract). The network sits upside
down above the amplifier's input pair, so that P and N reach the pair's tracks in 16 um. The
reference sits above the middle of the amplifier, and the clock block on the amplifier's top
edge at its east end, beside the amplifier's six phase inputs, which it reaches with straight
metal3 columns 2 um to 6 um long, each pair of phases wired alike and clear of P, N and OUT.
P and N run as a pair of equal metal3 straps with no other wire beside them. VINP, VINN, VREF
and OUT leave the network's tracks at their middles on short metal3 wires 1.2 um and 1.3 um
wide, since they carry the network's current. VSS comes down a metal3 trunk on the left edge to
the amplifier's ground buses, and VDD down the right to its supply trunk and the clock's rail,
with metal4 straps over the amplifier's long metal2 buses (Design notes, Drawn macro).

.. figure:: figures/jarlin_layout.png

   The macro, drawn by scripts/plot_layout.py from build/layout/jarlin.gds: the network at the
   top left, the reference in the middle and the clock block at the right above the amplifier,
   every pin on the top edge.

In the CI run on commit 4861835 the macro is 245.235 um wide and 238.655 um tall, 58,524 um2.
Every pin is on metal3 at the top edge, from the LEF's origin at the lower left corner. VSS also
runs the whole left edge.

.. list-table::
   :header-rows: 1
   :widths: 12 30 14 44

   * - Pin
     - x along the top edge
     - Width
     - Notes
   * - VSS
     - 0.000 um to 3.000 um
     - 3.000 um
     - the trunk down the left edge, to the bottom
   * - VINN
     - 28.115 um to 29.315 um
     - 1.200 um
     -
   * - VINP
     - 30.005 um to 31.205 um
     - 1.200 um
     -
   * - OUT
     - 43.180 um to 44.490 um
     - 1.310 um
     - at the network's feedback tap, so the load current's wire drop stays inside the loop
   * - VREF
     - 45.070 um to 46.380 um
     - 1.310 um
     -
   * - EN
     - 199.450 um to 199.850 um
     - 0.400 um
     -
   * - CHOP
     - 201.450 um to 201.850 um
     - 0.400 um
     -
   * - CLK
     - 203.450 um to 203.850 um
     - 0.400 um
     -
   * - VDD
     - 242.300 um to 244.800 um
     - 2.500 um
     -

The amplifier's inputs P and N are its high-impedance nodes, so their coupling is offset and
common-mode error, and behind CH1 the pair's gates gp and gn float through each gap, so any
charge that reaches one gate alone is offset too. The table sums the capacitors of the macro's
extraction with resistance (the netlist that ``signoff run signoff/jarlin_macro.toml`` extracts
in the CI run on commit 4861835, read by ``scripts/net_capacitance.py``) over the pieces of each
net. It leaves out the devices' own gate capacitance.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 12 14

   * - Net
     - to OUT
     - to VSS
     - to PHASE1
     - to PHASE2
     - to gp
     - to gn
     - all wiring
   * - P
     - 0.01 fF
     - 7.57 fF
     - 0.03 fF
     - 0.03 fF
     - 1.66 fF
     - 1.95 fF
     - 31.70 fF
   * - N
     - 0.01 fF
     - 6.44 fF
     - 0.03 fF
     - 0.03 fF
     - 5.20 fF
     - 1.35 fF
     - 31.14 fF
   * - gp
     - 0.05 fF
     - 9.74 fF
     - 0.04 fF
     - 0.05 fF
     -
     - 10.31 fF
     - 85.55 fF
   * - gn
     - 0.07 fF
     - 16.47 fF
     - 0.06 fF
     - 0.06 fF
     - 10.31 fF
     -
     - 88.21 fF

P and N couple to each other by 13.87 fF along their straps. Each phase line reaches gp and gn
within 0.02 fF of each other (Design notes, PHASE2 ran beside one input gate). N couples to gp
3.5 fF more than P does, and we have not traced what that does to the residual offset.

The macro's configuration, signoff/jarlin_macro.toml, runs DRC, LVS (against the leaves'
schematics), extraction with resistance and the LEF check on the whole, and holds one row. Its
planted layout fault, P and N crossed in the macro's wiring, is caught by LVS. The figures come
from ``signoff run signoff/jarlin_macro.toml`` inside the CI run on commit 4861835, which
ends SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 26 22 16 9 9 9 9

   * - Parameter
     - Conditions
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - View
   * - Closed-loop gain
     - 1 kHz, ac bench, CHOP low
     - 19.8 V/V to 20.2 V/V
     - 19.990
     - 19.991
     - 19.988
     - macro
   * - Closed-loop peaking
     - largest gain over 10 Hz to 100 MHz against 1 kHz
     -
     - below 1e-6 dB
     - below 1e-6 dB
     - 0.18 dB
     - macro
   * - Wiring
     - sum of the extracted capacitors
     -
     - 4,051 fF
     -
     -
     - macro

The macro's wires take about 0.005% of gain against the blocks with ideal wires between them
(19.991, 19.992 and 19.989 in Electrical characteristics). At tt and ss_cold the response has no
peak. At ff_hot it peaks by 0.18 dB on the macro and by 0.14 dB on the extracted blocks, which it
did not before the choppers: the choppers and the cascoded load cost phase margin there
(59.4 degrees on the extracted blocks, against 63.6 before the choppers).

The whole circuit's rows also run on the macro extracted whole with resistance, from
macro/jarlin.toml (``make macro-rows``, outside CI for its run time, Design notes, Drawn macro).
Everything in this paragraph and the table below comes from before the chopped input stage and
the cascoded load, and has not been run since.
The transfer, start-up, noise, HD3, loop, supply and supply-rejection figures come from that run
on commit cfa9637, which we stopped before its enable benches. The gain, offset, common-mode,
enable and toggle figures come from ``signoff sim macro/jarlin.toml BENCH --corner C`` with the
decks of the commit after it. The model bench keeps the blocks, and the headroom bench does not
run on the macro. Every row holds. The figures on the blocks are in the tables above, within
0.2 mV of transfer error, 1.1 dB of HD3 and 0.002 V/V of gain of these at that time. The mismatch rows draw
other samples on the macro, whose devices are numbered flat.

.. list-table::
   :header-rows: 1
   :widths: 34 22 16 14 14

   * - Row, on the macro
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Transfer error
     - at most 15 mV
     - 0.79 mV
     - 0.93 mV
     - 1.12 mV
   * - Start-up settling
     - at most 50 us
     - 3.5 us
     - 4.1 us
     - 3.2 us
   * - Start-up with mismatch, slowest of 50
     - at most 50 us
     - 3.8 us
     -
     -
   * - Closed-loop gain at 1 kHz
     - 19.8 V/V to 20.2 V/V
     - 19.969
     - 19.972
     - 19.954
   * - Gain with mismatch, three sigma of 50
     - 19.8 V/V to 20.2 V/V
     - 19.858 to 20.084
     -
     -
   * - Input noise at 10 kHz
     - at most 25 nV/rtHz
     - 18.0
     -
     -
   * - HD3 at 50 kHz, 0.8 Vpp out
     - at most -60 dBc
     - -86.5 dBc
     - -83.7 dBc
     - -90.5 dBc
   * - Offset sigma of 50
     - at most 1.5 mV
     - 0.30 mV
     -
     -
   * - Phase margin
     - at least 55 deg
     - 69.1 deg
     - 73.7 deg
     - 63.6 deg
   * - Supply current
     - at most 550 uA
     - 399 uA
     -
     -
   * - Common-mode rejection, worst of 50
     - within 1 mV/V
     - 0.30 mV/V
     -
     -
   * - Supply rejection at DC
     - within 0.3 mV/V
     - -0.008 mV/V
     - -0.002 mV/V
     - -0.022 mV/V
   * - Supply rejection at 100 kHz
     - at least 40 dB
     - 53.2 dB
     - 51.2 dB
     - 55.6 dB
   * - Phase margin with 22 pF on OUT
     - at least 45 deg
     - 63.4 deg
     - 69.4 deg
     - 56.5 deg
   * - Supply current with EN low
     - at most 1 uA
     - 0.002 uA
     - 0.0007 uA
     - 0.33 uA
   * - OUT with EN low
     - at most 0.1 V
     - 5.2 mV
     - 4.8 mV
     - 6.8 mV
   * - Wake-up after 50 us disabled
     - at most 10 us
     - 4.04 us
     - 4.65 us
     - 3.62 us
   * - Wake-up with mismatch, slowest of 50
     - at most 10 us
     - 4.17 us
     -
     -
   * - Slowest wake-up over six changes of EN
     - at most 10 us
     - 4.12 us
     - 4.82 us
     - 3.66 us

The chopped input stage
-----------------------

With CHOP high the first stage is chopped at half of CLK, 1 MHz in every bench. CH1 swaps P and N
at the input pair's gates, CH2 swaps the pair's side of the folding nodes at the cascodes'
sources, and CH3 swaps which load mirror device feeds which load cascode, so that the mismatch of
the pair, the folding sinks and the load mirror moves to 1 MHz. The load is a cascoded mirror: two
lvt devices of 96/4 on the diode node dg, CH3 between their drains and the sources of two
pfet_01v8 cascodes of 480/1, whose drains are dg and o1, so that the cascodes hold the mirror's
drains still whatever o1 does and the positional offset of the two drains is divided by their
intrinsic gain. The cascodes' gate line comes from a replica over a device in triode fed from the
reference, so the mirror sits near 0.09 V over its VDsat at every corner. The folding cascodes, the
load cascodes and the second stage stay unchopped. The clock block jarlin_clk gates CLK with EN
and CHOP, divides it by two in a static flip-flop held in phase 1 while either is low, and makes
three phase pairs. With CHOP low the choppers stand still in phase 1 and every row above holds
with them in the path. The ripple reduction loop that is to remove the chopped offset's square
wave from OUT is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 44

   * - Switches
     - Devices
     - Phases
     - Why
   * - CH1
     - four nfet_01v8, 1/0.15 um
     - PHASE1, PHASE2, with a gap of at least 2 ns
     - P and N are never shorted. The inputs sit near 0.1 V under a 1.8 V gate.
   * - CH2
     - four nfet_01v8, 4/0.15 um
     - FOLD1, FOLD2, overlapping for one gate's delay
     - makes before it breaks, since the folding nodes carry 20 uA each. 4 um halves the
       spread of the on-resistance, which the folding nodes turn into residual.
   * - CH3
     - four pfet_01v8_lvt, 12/0.35 um
     - LOAD1_N, LOAD2_N, low when on, breaking for one gate's delay
     - the mirror's drains sit 0.2 V to 0.33 V below VDD. Between the mirror and the cascodes
       the switches are out of o1's swing, and 12 um leaves the cascodes their headroom.

CH2 and CH3 switch together a few gates before CH1 closes the other way, so that through CH1's
gap the pair's correcting current keeps its sign (Design notes, The mirror's positional offset
held the residual near 12 uV). The clock block's own figures come from ``signoff run
signoff/jarlin_clk.toml`` in the CI run on commit 4861835, on its extracted layout with 0.1 pF on
each phase. Its bench prints the overlap, the break and the swap beside the row, and its planted
fault (the gap delay bypassed) is caught by the row.

.. list-table::
   :header-rows: 1
   :widths: 40 16 11 11 11 11

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - View
   * - Gap between PHASE1 and PHASE2
     - at least 2 ns
     - 5.87 ns
     - 7.90 ns
     - 4.41 ns
     - extracted
   * - Overlap of FOLD1 and FOLD2, break of LOAD1_N and LOAD2_N
     -
     - 0.39 ns
     - 0.55 ns
     - 0.25 ns
     - extracted
   * - CH2 and CH3 swap before CH1 closes, by
     -
     - 0.66 ns
     - 0.97 ns
     - 0.52 ns
     - extracted

The whole circuit's chopped rows are the project's own (Jarlin architecture, section The chopped
input stage), each with its reason in signoff/jarlin.toml, from the CI run on commit 4861835 on
the extracted blocks. The residual offset is P - N averaged over 20 whole chopper periods at zero
shunt voltage, the offset OUT against VREF at the pin over 10, referred to the input. The chop
bench runs the residual a second time at CLK = 4 MHz, where the edge terms double, and prints it
beside the row, which holds no limit. It also prints o1 - dg and the difference of the mirror
drains, the one that feeds o1's cascode less the one that feeds dg's, over the same periods.

.. list-table::
   :header-rows: 1
   :widths: 30 16 13 13 13 15

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - View
   * - Residual offset
     - within 10 uV
     - 3.1 uV
     - 2.3 uV
     - 4.7 uV
     - extracted
   * - Residual offset at CLK = 4 MHz
     -
     - 4.2 uV
     - 3.0 uV
     - 6.0 uV
     - extracted
   * - Residual offset with mismatch, 3 samples
     - within 10 uV
     - -1.1, 1.4 and -0.9 uV
     -
     -
     - extracted
   * - o1 - dg
     -
     - -58.0 mV
     - -59.0 mV
     - -53.3 mV
     - extracted
   * - Mirror drains, o1's side less dg's
     -
     - -0.18 mV
     - -0.12 mV
     - -0.40 mV
     - extracted
   * - Offset sigma, 20 samples
     - at most 0.2 mV
     - 0.12 mV
     -
     -
     - extracted
   * - Offset, every sample
     - within 0.5 mV
     - -0.17 mV to 0.30 mV
     -
     -
     - extracted
   * - Transfer error
     - at most 15 mV
     - 0.48 mV
     - 0.36 mV
     - 0.49 mV
     - extracted
   * - HD3 at 50 kHz, 0.8 Vpp out
     - at most -60 dBc
     - -86.7 dBc
     - -83.9 dBc
     - -92.9 dBc
     - extracted
   * - Supply current
     - at most 450 uA
     - 410 uA
     -
     -
     - extracted
   * - Ripple on OUT, peak-to-peak over 10 periods
     - 2 mV with the ripple loop, not built
     - 0.86 mV
     - 1.80 mV
     - 0.90 mV
     - extracted
   * - Ripple on OUT, 20 samples
     -
     - 1.84 mV to 28.2 mV
     -
     -
     - extracted

The residual holds at every corner. What chopping cannot reach is the load's offset by
position, since each mirror device's current follows its drain voltage. o1 sits 53 mV to 59 mV
below dg, but the cascodes hold the mirror drains within 0.4 mV of each other (Design notes, The
cascoded load). At CLK = 4 MHz the residual reads 1.3 to 1.4 times its 2 MHz figure, still within
10 uV. The 20 offset samples read the residual over their 10 periods as well, from -2.9 uV to
10.3 uV with one sample past 10 uV, and their mirror drains from -0.78 mV to 0.58 mV. No row holds
these. Without the ripple loop OUT carries the chopped offset as a square wave of 21 times its
size, so an ADC reading OUT must average whole chopper periods, as the rows do.

.. figure:: figures/chop.png

   P - N and OUT against VREF of one mismatch sample at tt on the extracted blocks, with CHOP low
   and high, drawn by scripts/plot_datasheet.py from ``make plot-chop`` on commit 56c96d8.
   Unchopped, the sample's offset holds P - N at -371 uV and OUT 9.4 mV above VREF. Chopped,
   P - N and OUT swing about their means of -1.1 uV and 1.6 mV, which the network's ratio
   mismatch and the residual set. OUT swings 16.3 mV peak to peak, and the spikes mark CH1's
   gaps.

Where the HD3 comes from
------------------------

The model (model/jarlin_model.py) treats every nonlinearity of the second stage as a current
injected at OUT, which then meets the closed-loop impedance there: the Miller loop's output
impedance over one plus the global loop gain at the harmonic. The loop holds OUT nearly
sinusoidal, so the output PMOS's inversion term must carry the loads' current divided by its own
drain modulation, and the Bessel terms of the paper (equations (18) and (21) to (24), carried to
order 5) give what a sine at the gate delivers instead. The 2f part goes back to the gate through
the loop and mixes into 3f. At tt the shares, from the model bench in the CI run on commit 4861835,
are:

.. list-table::
   :header-rows: 1

   * - Source
     - HD3 alone
   * - drain modulation of the output PMOS and the sink's drain conductance
     - -90.2 dBc
   * - second-order interaction through the gate
     - -99.1 dBc
   * - Bessel gate terms at X = 2.78, x = 0.44 (37 mV at the gate)
     - -155 dBc
   * - the paper's saturation term, y = 15.5
     - -178 dBc
   * - all together, with their phases
     - -87.6 dBc

The Miller loop lowers OUT's impedance by 19.3 dB at 150 kHz and the global loop gain there is
22.6 dB. The transistors give -87.2 dBc in the same run. The drain
side sets the figure and the gate side, at X near the second null, lies far below it.

The specification asks for the offset sigma on the schematic with mismatch. The sign-off row
runs on the extracted netlists, whose devices carry the same kit mismatch terms, so we mark it
extracted. A schematic figure comes from ``signoff sim signoff/jarlin.toml offset --schematic``.

Plots
-----

The plots are drawn by scripts/plot_datasheet.py (``make plots``) from the run folders that
``signoff run signoff/jarlin.toml`` leaves in build/signoff/jarlin/spec/BENCH/CORNER/, here
from the run of the table above. The script stops with a message when an input is missing or
garbled.

.. figure:: figures/closed_loop_gain.png

   Closed-loop gain abs(OUT / (VINP - VINN)) at tt, ss_cold and ff_hot, from the ac bench's
   ac.txt (.ac from 10 Hz to 100 MHz on the extracted netlists). The dotted line marks 1 kHz,
   where the gain row is read.

.. figure:: figures/input_noise.png

   Input-referred noise density at tt, from the noise bench's noise.txt (.noise on the
   extracted netlists, referred to the differential source), and each device's share at
   10 kHz from the model bench's model_noise.txt.

.. figure:: figures/loop_gain.png

   Loop gain and phase at tt, ss_cold and ff_hot, from the loop bench's loop.txt. The loop is
   broken at OUT with voltage and current injection, and benches/measure.py combines the two
   runs into the loop gain (Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal
   stability"). The dots mark the crossover, and the legend gives the phase margin there.

.. figure:: figures/startup.png

   OUT after each of the startup bench's three supply ramps at tt (startup_1.txt to
   startup_3.txt, extracted), each a transient of its own on one rig, from all nodes at zero
   with VREF present and vd = 20 mV. The dashed line is the target VREF + 20 vd = 1.3 V.

.. figure:: figures/hd3.png

   HD3 of the model against output swing at 50 kHz and against frequency at 0.8 Vpp, at tt,
   from the model bench's hd3_swing.txt and hd3_frequency.txt. The red dot is the transistor
   HD3 at 50 kHz and 0.8 Vpp that the model bench prints (hd3_transistor_dbc).

.. figure:: figures/rejection.png

   Supply rejection at tt, ss_cold and ff_hot, from the psrr bench's rejection.txt, and
   common-mode rejection of the cmrr bench's 50 mismatch samples at tt, each referred to the
   input by the closed-loop gain of the same run (.ac from 10 Hz to 10 MHz, extracted). The
   worst and the median sample at 10 Hz are drawn in colour.

.. figure:: figures/enable.png

   OUT and the core current through a wake-up after 50 us disabled (the enable bench's
   wakeup.txt) and through the toggle bench's six changes of EN (toggle_1.txt to toggle_6.txt),
   at tt, extracted. Each trace is drawn against the time from the end of its EN's last rising
   edge. The dashed line is the target VREF + 20 vd = 1.3 V.

.. figure:: figures/jarlin_amp_layout.png

   Layout of jarlin_amp, drawn by scripts/plot_layout.py from the GDS that ``make layout``
   builds. The pictures of jarlin_ref and jarlin_rnet beside it in doc/figures/ are made the
   same way.

What changed from the 65 nm design and why
------------------------------------------

The Bessel paper works its example on a 65 nm device with VTH = 0.24 V, n = 1.3,
uCox = 983 uA/V^2, phit = 25.9 mV and W/L = 50 um/0.36 um (IZ = 238 uA), at VDS = 1 V
(Section V). It treats that one transistor, so it gives no folding node, feedback network or
compensation, and those rows compare with nothing in it. The SKY130 figures come from the
comments of the committed netlists (spice/jarlin_amp.spice and spice/jarlin_rnet.spice, called
the amplifier and network netlists below), Design notes and Design review. X is (VSG - abs(VTH))/(2 n phit), and F3(X) is the
third-harmonic factor of equation (33), which is zero at X = 0.451 and 2.742 and peaks at
0.0162 near X = 0.97.

.. list-table::
   :header-rows: 1
   :widths: 14 26 32 28

   * - Item
     - 65 nm (Bessel paper)
     - Jarlin in SKY130
     - Why
   * - Thresholds
     - VTH = 0.24 V, n = 1.3 (Section V).
     - pfet_01v8 near 1.0 V, 1.18 V at ss and -40 C (Design review, First review, case 1).
       The output device, pfet_01v8_lvt W/L = 112/1, fits abs(VTH) = 0.48 V, n = 1.83 and
       IZ = 31.5 uA at tt (0.69 V, 1.90 and 29.8 uA at ss_cold) to ID = IZ ln^2(1 + e^X)
       over 20 uA to 400 uA at VSD = 0.9 V (amplifier netlist).
     - The kit's PMOS thresholds are two to four times the paper's, so the paper's VGS
       figures do not carry over. We refit VTH, n and IZ per corner and work in X.
   * - PMOS flavours
     - One device type.
     - Input pair and tail in pfet_01v8 (pair W/L = 400/1.5, 600 um2 a side, n-well on the
       common source). Load mirror in pfet_01v8_lvt, 96/4, under pfet_01v8 cascodes of 480/1.
       Second stage in pfet_01v8_lvt (amplifier netlist).
     - The high pfet_01v8 threshold lets the folding nodes sit near 0.5 V under inputs of
       20 mV to 65 mV. A pfet_01v8 second stage left the first-stage output on the cascode
       floor at ss_cold with OUT at 1.3 V, so it went to lvt (Design review, First review,
       case 2). A first cascoded lvt load had no room for its cascode bias at ff_hot, so the
       first load was a plain long mirror (Design notes, Amplifier). The chopper needs the
       cascode, now biased from a triode replica that follows the reference, and its cascodes
       are pfet_01v8 for their matching (Design notes, The cascoded load).
   * - Second-stage operating point
     - Voltage bias. The paper first places it near X = 0.971, where abs(F3) is at its
       maximum of 0.0162 (VGS near 0.31 V), and for a 50% VTH tolerance picks
       VGS0 = 0.385 V so that abs(F3) stays under 0.0162 over the whole VTH range
       (Section V).
     - Current bias. The sink sets 197 uA at tt (91 uA sink, 90 uA load, 16 uA feedback),
       170 uA at ss_cold and 234 uA at ff_hot, which puts the quiescent X at 2.42, 2.29 and
       2.75. A full output swing moves X over 1.89 to 3.05, where abs(F3) stays below 0.0065
       (amplifier netlist).
     - The loop sets VSG, so threshold spread does not move X directly. We sit around the
       second null at 2.74 on the flat side of the curve, away from the first null at 0.45
       that moves with every mV of threshold, and pay for it in current. The model fits the
       simplified form of equation (7), whose Bessel terms it uses, and gets X = 2.78 at tt
       and 2.83 at ff_hot in the CI run on commit 4861835.
   * - Equation (38) headroom
     - VGS0 = 0.385 V, VTH,min = 0.120 V, S3dg = 0.01 gives VDS0 = 0.257 V at a nominal
       VDS of 1 V (Section V).
     - With F3,max = 0.0162 and S3dg = 0.1, VSD,min = 2 phit X + phit abs(ln(3 F3,max S3dg))
       at the top of the swing is 0.28 V at tt (X = 2.73), 0.21 V at ss_cold (2.63) and
       0.35 V at ff_hot (3.05), under the 0.41 V that 1.71 V leaves at OUT = 1.3 V (0.68 V
       at 1.98 V) (amplifier netlist).
     - 1.71 V and a 1.3 V output leave 0.41 V, against the paper's 1 V. With S3dg = 0.01 the
       same three cases would ask 0.34 V, 0.26 V and 0.42 V (our evaluation of equation
       (38)), so we take 0.1. The paper's model has no channel-length modulation, so our
       model adds the drain conductance of the output device and the sink.
   * - Folding-node bias
     - Not in the paper.
     - NMOS cascodes biased from a replica stacked on a triode device, so the folding nodes
       sit at 0.36 V, 0.51 V and 0.68 V at ss_cold, tt and ff_hot, with at least 0.21 V of
       margin on the sinks and cascodes (Design notes, Amplifier, and the amplifier
       netlist).
     - A plain diode bias left the folding nodes at 0.41 V at tt and moved the cascode gate
       by 0.27 V between ss_cold and ff_hot. The replica cancels the cascode's VGS, and the
       triode drop follows the reference current (Design notes, Amplifier).
   * - Resistor network
     - Not in the paper.
     - Four-resistor difference network of identical 10 kOhm res_high_po_1p41 units
       (w = 1.41 um, l = 42.2 um). Each R1 is four units in parallel (2.5 kOhm), each R2
       five in series (50 kOhm), so R2/R1 = 20 exactly at every corner, with about 0.19%
       sigma on each side's ratio and 0.11 mV of input offset (network netlist).
     - Whole units keep the ratio through process and temperature. At 1.41 um wide the
       head's mismatch is a small part of each unit. With 0.7% sigma on each ratio about one
       part in six would have missed the 1% gain limit (Design review, Second review,
       case 1).
   * - Compensation
     - Not in the paper.
     - Miller capacitor of four 19 um x 19 um MIM units, about 2.9 pF, with a nulling
       res_high_po of about 1.9 kOhm. GBW near gm1/Cc = 50 MHz and a loop crossover near
       2.5 MHz by design (amplifier netlist).
     - The kit's MIM generator draws at most 30 um x 30 um, so the capacitor is four units.
       The nulling resistor sits above 1/gm of the output device to keep the zero in the
       left half-plane. The extraction adds about 5% to the capacitor from its metal4
       straps, which cost about 0.8 degrees of phase margin before the cascoded load (Design notes,
       Layout).

A note on the paper's equation (38) example. With its own numbers, equation (38) as printed
gives VDS0 = (VGS0 - VTH,min)/n + phit abs(ln(3 F3,max S3dg)) = 0.204 V + 0.198 V = 0.40 V,
while the 0.257 V of the example equals n phit abs(ln(3 F3,max S3dg)) alone. We size the second
stage from the equation, not from the example.
