# Jarlin

Jarlin is a low-side battery-current sense amplifier for a SKY130 power-management chip. It amplifies the voltage across a ground-side shunt by a fixed 20 V/V and centres the output on a 0.9 V reference from the bench, so the fuel-gauge ADC sees 0.5 V to 1.3 V for a shunt voltage of -20 mV to +20 mV. It runs from 1.71 V to 1.98 V and from -40 C to 85 C, and is designed at transistor level in hand-written SPICE for ngspice.

The circuit is a four-resistor difference amplifier around a two-stage operational amplifier. The first stage is a PMOS-input folded cascode, because both inputs sit between 20 mV and 65 mV. The second stage is a PMOS common-source stage with an NMOS current sink, Miller-compensated with a MIM capacitor and a nulling resistor. Its bias point and drain headroom come from the moderate-inversion distortion analysis with modified Bessel functions. A self-biased beta-multiplier reference with start-up feeds every bias current. An enable pin, EN, switches the whole circuit off to leakage: each block takes it into a Schmitt trigger of its own, whose buffered pair clamps every bias line to its rail and re-arms the start-up, so the reference starts again on every rising edge. With CHOP high the input stage is chopped: CH1 swaps the inputs at the pair's gates, CH2 the folding nodes and CH3 the load mirror's devices, on phases that the clock block jarlin_clk divides from CLK, so the amplifier's own offset and flicker noise move to the chopping frequency of CLK/2. The load is a cascoded mirror, two lvt devices of 96/4 under two pfet_01v8 cascodes of 480/1 with CH3 between them, biased from a triode replica fed from the reference, so that the offset that belongs to the positions of o1 and dg, which chopping cannot reach, is divided by the cascodes' intrinsic gain. With CHOP low the choppers stand still in phase 1 and the amplifier is the unchopped one with its switches in the path. The ripple reduction loop that will clean the chopped offset's square wave off OUT is not built yet. The four blocks are drawn and placed into one macro, jarlin, with one GDS and one LEF abstract and every pin on its top edge.

```
               jarlin_rnet                          jarlin_amp
          +--------------------------+          +------------------+
VINN -----| R1a --+------------> N   |--------->| INN              |
          |       +-- R2a --<-- OUT  |<---+-----| OUT              |
VINP -----| R1b --+------------> P   |----|---->| INP           EN |<----+
VREF -----| R2b --+                  |    |     | IBP IBN   phases |     |
          +--------------------------+    |     +--^---^-------^---+     |
                                          |        |   |       |         |
                                          |   +----+---+---+ +-+-------+ |
                                          |   | jarlin_ref | |jarlin_clk|<+----- EN
                                          |   |         EN | |EN   CHOP|<------ CHOP
                                          |   +------------+ |      CLK|<------ CLK
                                          |                  +---------+
                                          +----> OUT: ADC, 10 kOhm || 10 pF to VSS
```

OUT = VREF + 20 (VINP - VINN) in the linear range.

| Pin | Range | Function |
|---|---|---|
| VDD | 1.71 V to 1.98 V | supply |
| VSS | 0 V | ground and substrate |
| EN | 0 V or VDD, 100 ns edges or slower | high amplifies, low disables |
| CHOP | 0 V or VDD | high chops the input stage from CLK, low holds the choppers still in phase 1 |
| CLK | 1 MHz to 4 MHz, 0 V to VDD, 10 ns edges or slower, 30% to 70% duty | chopper clock, divided by two, so the chopper runs at half of CLK. It may keep running while EN is low |
| VINP, VINN | 20 mV to 65 mV each | shunt inputs, VINP - VINN from -20 mV to +20 mV |
| VREF | 0.9 V | output reference, sourcing the network's current of about 16 uA in both modes |
| OUT | 0.5 V to 1.3 V | into the ADC, 10 kOhm in parallel with 10 pF |

## Results

The four blocks are drawn in Magic from the kit's device generators, and every row of the whole circuit simulates their extracted netlists: the amplifier, the clock and the reference with capacitance only, and the resistor network with its wire resistance too, since wire in series with R1 is gain error. The figures below come from the `signoff run signoff/jarlin.toml` inside one `.ci/run` on a clean clone of commit 4861835, with the layouts built from source, CHOP low unless a row says otherwise. The model rows come from the model bench of the same run, which fits its parameters from its own block simulations of the extracted blocks at each corner. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has the full table, the plots and what changed from the 65 nm design. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). Mismatch rows take 50 fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Transfer error, -20 mV to +20 mV at 30 mV and 55 mV common mode | at most 15 mV | 0.38 mV | 0.35 mV | 0.47 mV | extracted |
| Start-up settling, worst of three supply ramps | at most 50 us | 3.8 us | 4.3 us | 3.3 us | extracted |
| Start-up with mismatch, slowest of 50 samples | at most 50 us | 4.0 us | | | extracted |
| Closed-loop gain at 1 kHz | 19.8 to 20.2 V/V | 19.991 | 19.992 | 19.989 | extracted |
| Gain with mismatch, mean minus and plus three sigma of 50 samples | 19.8 to 20.2 V/V | 19.881 to 20.117 | | | extracted |
| Input noise at 10 kHz | at most 25 nV/rtHz | 18.6 | | | extracted |
| HD3 at 50 kHz, 0.8 Vpp out | at most -60 dBc | -87.2 dBc | -84.4 dBc | -93.3 dBc | extracted |
| HD3 stretch goal | at most -70 dBc | -87.2 dBc | | | extracted |
| Offset sigma, 50 mismatch samples, no trim | at most 1.5 mV | 0.40 mV | | | extracted |
| Phase margin with feedback network and full load | at least 55 deg | 66.3 deg | 71.6 deg | 59.4 deg | extracted |
| Supply current with reference, load connected | at most 550 uA | 408 uA | | | extracted |
| Model HD3 against transistors | within 3 dB | 0.40 dB | | | model |
| Model gain error at 1 kHz | within 1% | -0.006% | | | model |

Beyond the specification, the project holds rows of its own, each with its reason in signoff/jarlin.toml. They come from the same run.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Common-mode rejection, 20 mV to 65 mV at vd = 0, worst of 50 mismatch samples | within 1 mV/V | -0.35 mV/V | | | extracted |
| Supply rejection at DC, OUT at 1.71 V and 1.98 V | within 0.3 mV/V | 0.0010 mV/V | 0.0010 mV/V | 0.0009 mV/V | extracted |
| Supply rejection at 100 kHz | at least 40 dB | 53.2 dB | 51.3 dB | 55.6 dB | extracted |
| Phase margin with 22 pF on OUT | at least 45 deg | 60.4 deg | 67.1 deg | 52.0 deg | extracted |
| Supply current with EN low and CLK at 4 MHz, last 20 us of 50 us disabled | at most 1 uA | 0.008 uA | 0.004 uA | 0.33 uA | extracted |
| OUT with EN low | at most 0.1 V | 5.2 mV | 4.8 mV | 6.8 mV | extracted |
| Wake-up after 50 us disabled | at most 10 us | 4.05 us | 4.69 us | 3.65 us | extracted |
| Wake-up with mismatch, slowest of 50 samples, CLK at VSS | at most 10 us | 4.23 us | | | extracted |
| Slowest wake-up over six changes of EN | at most 10 us | 4.12 us | 4.92 us | 3.72 us | extracted |
| Model HD3 against transistors at every corner | within 3 dB | 0.40 dB | 0.75 dB | 0.40 dB | model |

The hd3 bench also prints HD2 and THD (second to ninth harmonic), which hold no row: HD2 is -78.9, -77.5 and -79.7 dBc and THD -78.2, -76.6 and -79.5 dBc at tt, ss_cold and ff_hot. The enable bench prints the VREF pin current, 16.1 uA, 14.7 uA and 18.1 uA at tt, ss_cold and ff_hot, the same enabled and disabled, and the toggle bench the supply current while EN dwells at VDD/2, 5.0 uA, 3.0 uA and 8.5 uA. The worst HD3 over the crossings of the specification's ranges is -75.8 dBc at fs, 1.71 V and 85 C (doc/crossings.rst, outside CI, before the chopped input stage and not run since). `make cload`, outside CI, gives the largest load on OUT at 45 degrees of phase margin as 79.7 pF, 128.3 pF and 48.4 pF at tt, ss_cold and ff_hot, also from before the chopped input stage.

### The chopped input stage

With CHOP high and CLK at 2 MHz the choppers run at 1 MHz. These rows are the project's own, from the architecture's section The chopped input stage, each with its reason in signoff/jarlin.toml, from the same CI run. All of them are met. The cascoded load holds the mirror drains that feed o1 and dg within 0.4 mV of each other by position, so the residual that chopping leaves stays under 5 uV at every corner. Under mismatch the unchopped cascodes and CH2's switches still spread it: the 20 offset samples, read over their 10 periods, put it between -2.9 uV and 10.3 uV, one of them past 10 uV, though no row reads those samples (Design notes, The cascoded load). The chop bench runs the residual's rows a second time at CLK = 4 MHz, where the edge terms double, and prints that figure beside the row's (Design review, finding 34). The cascoded load, with the nulling resistor raised to 1.9 kOhm, moves the phase margin at ff_hot from 58.7 to 59.4 degrees and leaves the noise at 10 kHz with CHOP low at 18.6 nV/rtHz, and its output resistance lifts the open-loop gain from 84.6 dB to 110.2 dB at tt, which takes the transfer error from 0.88 mV to 0.38 mV.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Residual offset, P - N over 20 chopper periods, CLK at 2 MHz | within 10 uV | 3.08 uV | 2.32 uV | 4.68 uV | extracted |
| Residual offset at CLK = 4 MHz, no row | | 4.24 uV | 2.97 uV | 6.04 uV | extracted |
| Residual offset with mismatch, 3 samples | within 10 uV | -1.14, 1.42 and -0.89 uV | | | extracted |
| Offset sigma with CHOP high, OUT against VREF over 10 periods, 20 samples | at most 0.2 mV | 0.12 mV | | | extracted |
| Offset with CHOP high, every one of 20 samples | within 0.5 mV | -0.17 to 0.30 mV | | | extracted |
| Transfer error with CHOP high | at most 15 mV | 0.48 mV | 0.36 mV | 0.49 mV | extracted |
| HD3 at 50 kHz with CHOP high | at most -60 dBc | -86.7 dBc | -83.9 dBc | -92.9 dBc | extracted |
| Supply current with CHOP high | at most 450 uA | 410 uA | | | extracted |

The chop bench also prints o1 - dg, -58.0 mV, -59.0 mV and -53.3 mV at tt, ss_cold and ff_hot, and the mirror drains' difference by position, -0.18 mV, -0.12 mV and -0.40 mV, and OUT's ripple, the chopped offset's square wave, over the last 10 periods: 0.86 mV, 1.80 mV and 0.90 mV peak-to-peak without mismatch, and 1.84 mV to 28.2 mV over the 20 samples, against the 2 mV that the ripple reduction loop, not built yet, is to reach. The plot doc/figures/chop.png shows P - N and OUT of one sample with CHOP low and high (`make plot-chop`, outside CI).

The specification asks for the offset on the schematic with mismatch. The row above ran on the extracted netlists, whose devices are the same kit devices with the same mismatch terms, so the sample draws differ from the schematic's (0.43 mV there, in the run of the first whole circuit, before the enable pin).

Each drawn block, and the macro, also has its own configuration of kind analog, in which DRC (KLayout's deck and Magic's full rules), LVS and extraction must pass and one row holds on that cell alone. The blocks' figures come from the `signoff run` of each in the same CI run, the wiring as each run's extraction sums it. The macro's come from `signoff run signoff/jarlin_macro.toml` in the same CI run. The macro is extracted whole with wire resistance, and its LVS reads the blocks' schematics. Each of the five ends SIGNOFF PASS. jarlin_rnet's planted layout fault (one unit strapped into the wrong string) and the macro's (P and N crossed in its wiring) are caught by LVS, and jarlin_clk's (its gap delay bypassed in both views) by its nonoverlap row.

| Block | Area | Wiring | Row on the block alone | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| jarlin_ref | 5,241 um2 | 501 fF | IBP and IBN into diode loads like the amplifier's | 5 uA to 20 uA | 10.08, 10.13 uA | 7.20, 7.12 uA | 13.86, 14.10 uA |
| jarlin_amp | 39,557 um2 | 2,936 fF | open-loop gain at 10 Hz, choppers held in phase 1 | at least 66.4 dB | 110.2 dB | 112.9 dB | 105.1 dB |
| jarlin_clk | 1,493 um2 | 340 fF | gap between PHASE1 and PHASE2, 0.1 pF on each phase | at least 2 ns | 5.87 ns | 7.90 ns | 4.41 ns |
| jarlin_rnet | 2,878 um2 | 88 fF | R2/R1 error of the worse side, extracted with wire resistance | at most 0.1% | 0.0005% | 0.0004% | 0.0005% |
| jarlin, the macro | 58,524 um2 | 4,051 fF | closed-loop gain at 1 kHz, extracted whole with wire resistance | 19.8 to 20.2 V/V | 19.990 | 19.991 | 19.988 |

The macro is 245.2 um by 238.7 um. The network sits above the amplifier's input pair, so that P and N reach it as a pair of equal short straps, the reference above the middle of the amplifier, and the clock block on the amplifier's top edge beside its phase inputs. Its ac bench also prints the closed-loop peaking, below 1e-6 dB at tt and ss_cold and 0.18 dB at ff_hot. The datasheet gives the pin positions from the LEF and the extracted capacitance of P and N.

![jarlin](doc/figures/jarlin_layout.png)

The whole circuit's rows also run on the macro extracted whole with resistance, from macro/jarlin.toml (`make macro-rows`, outside CI, since its benches take over an hour on 8 cores). The table below is from before the chopped input stage, macro and blocks alike, and has not been run since. The transfer, start-up, noise, HD3, loop, supply and supply-rejection figures come from that run on commit cfa9637, stopped before its enable benches. The gain, offset, common-mode, enable and toggle figures come from `signoff sim macro/jarlin.toml BENCH --corner C` with the decks of the commit after it, whose enable and toggle decks can run on the macro (Design notes, The enable decks stalled on the macro's tail net). Every row holds on the macro. The mismatch rows draw other samples on the macro, whose devices are numbered flat, so its offset sigma reads 0.30 mV against 0.39 mV.

| Row | Limit | tt blocks | tt macro | ss_cold blocks | ss_cold macro | ff_hot blocks | ff_hot macro | Source |
|---|---|---|---|---|---|---|---|---|
| Transfer error | at most 15 mV | 0.85 mV | 0.79 mV | 0.97 mV | 0.93 mV | 0.98 mV | 1.12 mV | extracted |
| Start-up settling | at most 50 us | 3.5 us | 3.5 us | 4.1 us | 4.1 us | 3.2 us | 3.2 us | extracted |
| Start-up with mismatch, slowest | at most 50 us | 3.8 us | 3.8 us | | | | | extracted |
| Closed-loop gain at 1 kHz | 19.8 to 20.2 V/V | 19.970 | 19.969 | 19.973 | 19.972 | 19.956 | 19.954 | extracted |
| Gain with mismatch, three sigma | 19.8 to 20.2 V/V | 19.841 to 20.084 | 19.858 to 20.084 | | | | | extracted |
| Input noise at 10 kHz | at most 25 nV/rtHz | 17.9 | 18.0 | | | | | extracted |
| HD3 at 50 kHz, 0.8 Vpp out | at most -60 dBc | -87.6 dBc | -86.5 dBc | -84.7 dBc | -83.7 dBc | -91.1 dBc | -90.5 dBc | extracted |
| Offset sigma | at most 1.5 mV | 0.39 mV | 0.30 mV | | | | | extracted |
| Phase margin | at least 55 deg | 69.1 deg | 69.1 deg | 73.7 deg | 73.7 deg | 63.6 deg | 63.6 deg | extracted |
| Supply current | at most 550 uA | 398 uA | 399 uA | | | | | extracted |
| Common-mode rejection, worst sample | within 1 mV/V | 0.34 mV/V | 0.30 mV/V | | | | | extracted |
| Supply rejection at DC | within 0.3 mV/V | -0.008 mV/V | -0.008 mV/V | -0.002 mV/V | -0.002 mV/V | -0.021 mV/V | -0.022 mV/V | extracted |
| Supply rejection at 100 kHz | at least 40 dB | 53.3 dB | 53.2 dB | 51.3 dB | 51.2 dB | 55.7 dB | 55.6 dB | extracted |
| Phase margin with 22 pF on OUT | at least 45 deg | 63.4 deg | 63.4 deg | 69.4 deg | 69.4 deg | 56.5 deg | 56.5 deg | extracted |
| Supply current with EN low | at most 1 uA | 0.002 uA | 0.002 uA | 0.0007 uA | 0.0007 uA | 0.33 uA | 0.33 uA | extracted |
| OUT with EN low | at most 0.1 V | 5.2 mV | 5.2 mV | 4.8 mV | 4.8 mV | 6.8 mV | 6.8 mV | extracted |
| Wake-up after 50 us disabled | at most 10 us | 4.04 us | 4.04 us | 4.64 us | 4.65 us | 3.61 us | 3.62 us | extracted |
| Wake-up with mismatch, slowest | at most 10 us | 4.34 us | 4.17 us | | | | | extracted |
| Slowest wake-up over six changes of EN | at most 10 us | 4.12 us | 4.12 us | 4.81 us | 4.82 us | 3.65 us | 3.66 us | extracted |

The pictures in doc/figures/ are drawn from the built GDS by scripts/plot_layout.py. The crossings of the specification's ranges (ten corners, outside CI) are in doc/crossings.rst, and every row held there before the chopped input stage. The whole circuit's configuration plants four circuit faults, each in both views of its block: R2a one unit short in the network's array table (caught by the gain row, and as a second entry by the model's gain-error row), the reference's start-up injection held off (caught by the startup row), the start-up's series switch driven from the disable line instead of the enable line, so that it stays open after enabling (caught by the wakeup row, which reads the run's 75 us at every corner), and CH3 left static, so that the mirror's mismatch is no longer chopped (caught by the residual row with mismatch, whose first sample reads -84.5 uV). `signoff/pending` holds no open item of the specification. It lists what the architecture plans and is not built yet, and CI prints it. CI on a clean clone of commit 4861835 took 21 min 7 s on 8 cores and printed 109.5 CPU-minutes, within the architecture's 120 CPU-minutes; the design notes (CI's CPU time) give each bench's share.

## Getting started

The project needs ngspice, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off tool of this design flow. The layout pictures need the klayout Python module, which `$PYTHON_EXE` has, and the datasheet plots need matplotlib (`python3 -m pip install matplotlib`), which CI does not install. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`.

On a fresh machine, these two commands do all the set-up and then run the main job (the transfer bench at tt, printing its error) and the tests:

```
python3 -m pip install numpy scipy pytest && make
python3 -m pip install numpy scipy pytest && make test
```

Other targets are `make layout` (draws the four blocks and then the macro in batch Magic into build/layout/, a GDS and a LEF abstract of each), `make macro-rows` (the whole circuit's rows on the macro extracted with resistance, outside CI), `make signoff` (the whole sign-off run), `make headroom` (VDS - VDsat of every saturated device at the three corners, on the schematic), `make rnet` (types out the resistor network from its table), `make plots` (the datasheet plots in doc/figures/ from the run folders of the last `make signoff`), `make plot-chop` (the chopper plot from one mismatch sample with CHOP low and high, outside CI), `make -j6 crossings` (the crossing corners, outside CI) and `make cload` (the loop bench over loads from 10 pF to 220 pF at the three corners and the largest load at 45 degrees, outside CI). CI runs `.ci/run`, which installs what it uses, builds the network and the layouts from source, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints the open items.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: jarlin_ref, jarlin_amp, jarlin_clk, jarlin_rnet (generated by scripts/make_rnet.py from layout/jarlin_rnet.table) and the top level jarlin |
| layout/ | one Magic script a drawn block, jarlin.tcl for the macro that places them, geometry.tcl with the drawing procedures that the amplifier's and the macro's scripts share, the batch driver build.tcl, and jarlin_rnet.table, the network's array order, which its netlist and its layout both read |
| benches/ | ngspice decks, one a bench except idle.sp, which serves both the offset and the supply bench, and startup.sp, enable.sp and chop.sp, which serve their benches and the mismatch forms, the rejection benches psrr.sp and cmrr.sp, toggle.sp for EN's mode changes, clk.sp for the clock block alone, harness.inc, the whole circuit with its sources and load, which holds CHOP and CLK low unless a row sets chop = 1, rig.inc, the copy of the IP with its probes that the startup, enable and toggle decks place, and measure.py, which turns each run's data into its figures, with the code of each bench family beside it: reading.py for the run folder's files and the alive checks, settling.py for the transfer, start-up, enable and toggle benches, response.py for ac, noise, hd3 and loop, quiescent.py for offset, supply and chop, and rejection.py for psrr, cmrr and headroom |
| signoff/ | the sign-off configuration of the whole circuit, one of each drawn block and one of the macro, the locked limits and the pending list |
| macro/ | the configuration that runs the whole circuit's rows on the macro, outside CI |
| crossings/ | the crossing corners and the configurations that run the benches there |
| scripts/ | the network generator, the layout pictures, the datasheet plots, the reader of the load sweep (largest_load.py), the sum of extracted capacitance between nets (net_capacitance.py) and each bench's share of a sign-off run's time from its run folders (bench_times.py) |
| model/ | the Python model (jarlin_model.py), its command bench (bench.py) and the decks of its block simulations |
| tests/ | pytest tests of the measurement code, the model, the generator, the headroom, the dead-reference case, the readers of the datasheet plots, the capacitance sum and the bench times; tests/cases holds their inputs and tests/faults the planted faults |
| doc/ | datasheet, design review, design notes, crossings, and the plots and layout pictures in doc/figures |
