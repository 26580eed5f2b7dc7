# Jarlin

Jarlin is a low-side battery-current sense amplifier for a SKY130 power-management chip. It amplifies the voltage across a ground-side shunt by a fixed 20 V/V and centres the output on a 0.9 V reference from the bench, so the fuel-gauge ADC sees 0.5 V to 1.3 V for a shunt voltage of -20 mV to +20 mV. It runs from 1.71 V to 1.98 V and from -40 C to 85 C, and is designed at transistor level in hand-written SPICE for ngspice.

The circuit is a four-resistor difference amplifier around a two-stage operational amplifier. The first stage is a PMOS-input folded cascode, because both inputs sit between 20 mV and 65 mV. The second stage is a PMOS common-source stage with an NMOS current sink, Miller-compensated with a MIM capacitor and a nulling resistor. Its bias point and drain headroom come from the moderate-inversion distortion analysis with modified Bessel functions. A self-biased beta-multiplier reference with start-up feeds every bias current.

```
               jarlin_rnet                          jarlin_amp
          +--------------------------+          +------------------+
VINN -----| R1a --+------------> N   |--------->| INN              |
          |       +-- R2a --<-- OUT  |<---+-----| OUT              |
VINP -----| R1b --+------------> P   |----|---->| INP              |
VREF -----| R2b --+                  |    |     |    IBP    IBN    |
          +--------------------------+    |     +-----^------^-----+
                                          |           |      |
                                          |     +-----+------+-----+
                                          |     |    jarlin_ref    |
                                          |     +------------------+
                                          +----> OUT: ADC, 10 kOhm || 10 pF to VSS
```

OUT = VREF + 20 (VINP - VINN) in the linear range.

## Results

The three blocks are drawn in Magic from the kit's device generators, and every row of the whole circuit simulates their extracted netlists (capacitance only). The figures below come from one `signoff run signoff/jarlin.toml` on the extracted netlists, made in this checkout on the committed sources with the layouts built by `make layout`. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). Mismatch rows take 50 fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Transfer error, -20 mV to +20 mV at 30 mV and 55 mV common mode | at most 15 mV | 0.86 mV | 0.98 mV | 0.99 mV | extracted |
| Start-up settling, worst of three supply ramps | at most 50 us | 3.6 us | 4.3 us | 3.2 us | extracted |
| Start-up with mismatch, slowest of 50 samples | at most 50 us | 4.0 us | | | extracted |
| Closed-loop gain at 1 kHz | 19.8 to 20.2 V/V | 19.970 | 19.973 | 19.956 | extracted |
| Gain with mismatch, mean minus and plus three sigma of 50 samples | 19.8 to 20.2 V/V | 19.871 to 20.068 | | | extracted |
| Input noise at 10 kHz | at most 25 nV/rtHz | 17.9 | | | extracted |
| HD3 at 50 kHz, 0.8 Vpp out | at most -60 dBc | -87.6 dBc | -84.7 dBc | -91.1 dBc | extracted |
| HD3 stretch goal | at most -70 dBc | -87.6 dBc | | | extracted |
| Offset sigma, 50 mismatch samples, no trim | at most 1.5 mV | 0.37 mV | | | extracted |
| Phase margin with feedback network and full load | at least 55 deg | 69.4 deg | 73.9 deg | 63.8 deg | extracted |
| Supply current with reference, load connected | at most 550 uA | 398 uA | | | extracted |
| Model HD3 against transistors | within 3 dB | not built yet | | | model |

The specification asks for the offset on the schematic with mismatch. The row above ran on the extracted netlists, whose devices are the same kit devices with the same mismatch terms, so the sample draws differ from the schematic's (0.43 mV there, in the run of the first whole circuit).

Each drawn block also has its own configuration of kind analog, in which DRC (KLayout's deck and Magic's full rules), LVS and extraction must pass and one row holds on that block alone. These figures come from one `signoff run` of each, in the same checkout, on the extracted netlists. Each of the three ends SIGNOFF PASS, and jarlin_rnet's planted layout fault (one unit strapped into the wrong string) is caught by LVS.

| Block | Area | Wiring | Row on the block alone | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| jarlin_ref | 3,749 um2 | 358 fF | IBP and IBN into diode loads like the amplifier's | 5 uA to 20 uA | 10.08, 10.13 uA | 7.20, 7.12 uA | 13.92, 14.16 uA |
| jarlin_amp | 33,704 um2 | 1,971 fF | open-loop gain at 10 Hz | at least 66.4 dB | 85.5 dB | 87.6 dB | 80.8 dB |
| jarlin_rnet | 2,548 um2 | 52 fF | R2/R1 error of the worse side | at most 0.1% | 3e-12 % | 3e-12 % | 5e-12 % |

![jarlin_amp](doc/figures/jarlin_amp_layout.png)

The pictures in doc/figures/ are drawn from the built GDS by scripts/plot_layout.py. The crossings of the specification's ranges (ten corners, outside CI) are in doc/crossings.rst, and every row holds there. What is still open (the model and its row and the datasheet) stands in `signoff/pending`, which CI prints.

## Getting started

The project needs ngspice, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off tool of this design flow. The layout pictures need the klayout Python module, which `$PYTHON_EXE` has. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`.

On a fresh machine, these two commands do all the set-up and then run the main job (the transfer bench at tt, printing its error) and the tests:

```
python3 -m pip install numpy scipy pytest && make
python3 -m pip install numpy scipy pytest && make test
```

Other targets are `make layout` (draws the three blocks in batch Magic into build/layout/, a GDS and a LEF abstract of each), `make signoff` (the whole sign-off run), `make headroom` (VDS - VDsat of every saturated device at the three corners, on the schematic), `make rnet` (types out the resistor network from its table) and `make -j6 crossings` (the crossing corners, outside CI). CI runs `.ci/run`, which installs what it uses, builds the network and the layouts from source, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints the open items.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: jarlin_ref, jarlin_amp, jarlin_rnet (generated by scripts/make_rnet.py from layout/jarlin_rnet.table) and the top level jarlin |
| layout/ | one Magic script a drawn block, the batch driver build.tcl, and jarlin_rnet.table, the network's array order, which its netlist and its layout both read |
| benches/ | ngspice decks, one a bench except idle.sp, which serves both the offset and the supply bench, and startup.sp, which serves the startup bench and its mismatch form, and measure.py, which turns each run's data into its figures |
| signoff/ | the sign-off configuration of the whole circuit and one of each drawn block, the locked limits and the pending list |
| crossings/ | the crossing corners and the configurations that run the benches there |
| scripts/ | the network generator and the layout pictures |
| tests/ | pytest tests of the measurement code, the generator, the headroom and the dead-reference case; tests/cases holds their inputs and tests/faults the planted faults |
| doc/ | design review, design notes, crossings and the layout pictures |
