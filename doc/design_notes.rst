Design notes
============

These are the failures we met on the way, each with its cause and fix. Figures from before the
layouts are from the schematic, either from hand runs of scratch decks while we sized a block or
from the project's benches through signoff, at the corner named. The layout section says where a
figure comes from the extracted netlist.

Amplifier
---------

Input pair gm short of the plan
   The first pair, W/L = 300/2, gave gm1 = 0.83 mS at 60 uA against the planned 1 mS, because
   W/L of 150 leaves pfet_01v8 too far into moderate inversion. We kept the 600 um2 per side that
   the flicker budget needs and went to W/L = 400/1.5, which gives 0.92 mS at tt.

Diode-referenced cascode bias moved with the corners
   Biasing the NMOS folding cascodes from a plain diode-connected nfet left the folding nodes at
   0.41 V at tt and the PMOS cascode gate (then still used) moved by 0.27 V between ss_cold and
   ff_hot. The diode's VGS carries its own overdrive, which follows mobility and temperature
   differently from the cascode's. We now stack a replica of the cascode on a device held in
   triode by the same gate, so the cascode's VGS cancels and the folding nodes sit at the triode
   drop. That drop still follows the reference current, so the folding nodes sit at 0.36 V,
   0.51 V and 0.68 V at ss_cold, tt and ff_hot, outside the plan's 0.45 V to 0.55 V target but
   with at least 0.21 V of margin on the sinks and cascodes at every corner.

Cascoded load mirror had no room at ff_hot
   With a low-voltage cascode PMOS mirror in pfet_01v8_lvt, the diode-side cascode keeps only
   VSG(load) - VSD(load) of drain-source voltage. At ff_hot the lvt threshold falls to about
   0.25 V and VSG(load) to 0.41 V, which must hold the load's VDsat, the cascode's VDsat and
   50 mV of margin on each. That leaves about 80 mV for the cascode bias to move over the
   corners, and it moved more than that. The cascodes went to triode at ff_hot (margins of -0.08 V and -0.25 V). We replaced it with a simple lvt
   mirror of L = 5 um. The second stage's gain is only about 8 into 10 kOhm, so the DC loop gain
   drops to a few hundred, and the gain error at 1 kHz is 0.15% at tt and 0.22% at ff_hot,
   inside the 1% limit.

Layout
------

Magic exits 0 after a script error
   A Tcl error in a layout script left Magic at its prompt, and in batch it then exited 0 with no
   GDS or an old one. The driver layout/build.tcl sources the block's script inside a catch and
   exits 1, and the make rule deletes the GDS first and checks that a new one exists.

A procedure name hid a Magic command
   The amplifier's script first defined procedures named snap and drop. The kit's generators
   call Magic's own snap command, so gencell failed with "wrong # args: should be snap value".
   We renamed them on_grid and stub, and checked every procedure name against Magic's
   ``info commands``.

The generators want the device's full name
   ``magic::gencell sky130::pfet_01v8`` stops with "No import routine". The reference's
   placement procedure adds the ``sky130_fd_pr__`` prefix.

Ports labelled beside their tracks
   The reference's IBP and IBN labels were placed at the start of the row, next to their metal2
   tracks rather than on them, so both ports floated and netgen reported unmatched nets. Each
   port is now labelled on its own track.

Tap distance in long rows
   Magic's full rules found 117 LU.3 and 56 LU.2 errors in the amplifier: rows 100 um to 220 um
   long had taps only at their ends and in the ring, and every diffusion needs a tap of its well
   within 15 um. Tap strips now sit inside every row, at most 26 um apart, each on its row's VSS,
   VDD or tail bus.

A square Miller capacitor wasted area
   Four 19 x 19 um MIM units in a 2 x 2 square made a band 41 um tall and a block of
   38,605 um2. One row of four units brought the amplifier to 33,704 um2. Each unit's generator
   draws a metal4 strip on its right edge that joins the bottom plate, so the top plates are
   strapped on metal4 above the row.

Probe labels became LEF pins
   Magic writes a LEF pin for every port, and ``port makeall`` makes a port of every label. The
   reference's first abstract therefore had pins degen, startup_a and startup_b, which are inner
   nets labelled only so that benches can probe them under a layout fault. The batch driver now
   keeps only the labels named on the netlist's ``.subckt`` line as ports before ``lef write``,
   so the reference has four pins, the amplifier and the network seven each.

Metal1 spacing at minimum-length gates
   The amplifier's new logic devices first failed metal1 spacing (m1.2 in KLayout, met1.2 in
   Magic) where a gate stub started 0.3 um below the top of its gate pad. On a 0.15 um gate the
   source and drain strips end 0.16 um under the pad, so the stub came within 0.09 um of them.
   The stubs now start at the pad's lower edge. In the reference, a via1 placed right on the
   series switch's gate contact came within spacing of its strips, and it now sits 0.37 um
   higher on a short stub.

The lone bottom gate contact of a short device is too small
   At minimum L the generator's bottom gate contact is a 0.29 x 0.23 um metal1 patch, under
   the 0.083 um2 minimum area. The reference draws its small devices with ``botc 0``. Without
   that contact the generator's bounding box no longer centres on the channel, so the script
   places the box 0.165 um higher for an nfet and 0.0975 um for a pfet.

What the extraction adds
   The extracted amplifier carries 1,971 fF of wiring (``signoff extract signoff/jarlin_amp.toml
   jarlin_amp`` on the committed script). The folding nodes fa and fb get 297 fF and 279 fF from
   the long buses and from the single-finger split, which doubles the drain area of the input
   pair (ad 5.8 um2 a finger against 2.9 um2 in the schematic's nf=20 line). The pair's n-well
   adds 267 fF from tail to VSS, and the MIM units' metal4 straps add 136 fF from OUT to cz,
   about 5% of the Miller capacitor. In hand runs of the loop deck (ngspice,
   extracted amplifier against the schematic one) the phase margin fell by about 0.8 degrees at
   every corner, to 64.1 degrees at ff_hot.

Wire resistance in series with R1
   Extracted with resistance (``parasitics = "rc"``), the network's first drawing missed its
   ratio row, with R2/R1 = 19.957 on both sides at tt. Its VINN, N, VINP and P tracks were 0.4 um
   of metal2 labelled at their left ends, and they carry R1's current along the row to its four
   units, so a few ohms sat in series with 2.5 kOhm, where 25 Ohm is 1% of gain. Each unit end
   had a 0.5 um metal1 stub of its own length with one via, 15 Ohm to 17 Ohm in all.

   The script now gives every unit end the same wiring, so that it scales with the unit and
   cancels in R2/R1: a metal1 strap as wide as the contact head, landing on its track with a via
   array of 18 cuts over the whole crossing. The tracks are 2 um wide and packed into four rows a
   side, longest first, which puts R1's tracks next to the units. Each track is labelled at its
   middle, where N's drop to the units on either side cancels and VINN's is halved. With the
   labels at the left ends the mended drawing still read 0.030% at tt.

   Part of the first figure came from the extraction. Magic's resistance extraction starts an
   unlabelled net at the lower-left corner of its first poly contact, which below the row is a
   head's far end, and then leaves that head's contact out. Each R2 connection below the row
   read about 10 Ohm less than one above it (14 Ohm against 23 Ohm in the mended drawing), so R2
   read about 20 Ohm low, and the mended drawing without inner labels read 0.039% at tt. The
   script now labels every inner net on its track as well, and the connections below the row
   read the same as those above. The first drawing with its inner nets labelled reads 0.175% at
   tt, so its tracks made most of the error.

   ========================================================  =========  =========  =========
   Extracted with resistance                                 tt         ss_cold    ff_hot
   ========================================================  =========  =========  =========
   R2/R1 error of the worse side, first drawing              0.214%     0.195%     0.240%
   R2/R1 error of the worse side, mended                     0.00047%   0.00043%   0.00053%
   Closed-loop gain at 1 kHz, first drawing                  19.928     19.934     19.909
   Closed-loop gain at 1 kHz, mended                         19.970     19.973     19.956
   Gain with mismatch, mean minus 3 sigma, first drawing     19.829     19.835     19.809
   Gain with mismatch, mean minus 3 sigma, mended            19.872     19.874     19.857
   ========================================================  =========  =========  =========

   The ratio rows come from ``signoff run signoff/jarlin_rnet.toml``, which ends SIGNOFF PASS on
   the mended drawing, and the figures at tt alone from ``signoff sim signoff/jarlin_rnet.toml
   rnet --corner tt``. The gain rows come from ``signoff sim signoff/jarlin.toml ac --corner
   CORNER``, whose mismatch form takes 50 samples. The network grew from 2,548 um2 to 2,878 um2
   and its wiring from 52 fF to 88 fF.

Loop gain below the plan
   The amplifier alone has an open-loop gain of 85.5 dB at tt and 80.8 dB at ff_hot
   (signoff/jarlin_amp.toml, extracted), so the loop gain at 1 kHz is about 900 at tt and 500 at
   ff_hot, against about 2,400 in the plan. The simple lvt load mirror is the cause (see the
   amplifier's notes above). The gain rows hold with 0.1% to 0.2% of error.

Benches and measurement
-----------------------

Mismatch samples failed the alive check of the ac bench
   The 50-sample gain run lost 2 samples because the ac bench judged alive by OUT within 15 mV of
   VREF, and a healthy sample with 1.4 mV of input offset sits 28 mV away. This is the same trap
   that the second design review found in the offset bench. The ac and offset benches now count
   a sample alive when the reference current is in its window and OUT is within 200 mV of VREF,
   which still catches an amplifier that is off or at a rail. The other benches keep 15 mV.

Start-up with mismatch read offset as a failure to start
   The first 50-sample run of the startup bench at tt read 1,200 us, the run's length, for 42
   samples. Every reference had started (core current near 5 uA, start-up current off), but
   OUT sat up to 29 mV from VREF + 20 vd, since 0.43 mV of input offset sigma is 8.6 mV at OUT,
   against the 5 mV settling window. The mismatch row now uses the same deck with a post that
   settles each ramp on its own final value, and holds that value within the 200 mV alive
   window and the core current within its window, so a dead or half-started reference still
   reads the run's length. Then all 50 samples settled, the slowest in 9.9 us
   (``signoff sim signoff/jarlin.toml startup_mismatch --corner tt --samples 50``, schematic).
   The startup row at the three corners keeps the stricter window about VREF + 20 vd.

Comparison operators in ngspice control lines
   In the network's bench, ``>`` inside ``let`` and ``if`` was read as output redirection, and
   the deck failed with "RHS ... invalid". The bench uses gt, le and and.

Start-up read trapezoidal ringing
   On the extracted netlist the startup row read 9.9 us at ss_cold while OUT had settled near
   5 us. The start-up current, read across the start-up resistor, showed 35 nA to 55 nA until
   t = 10 us, the corner of the 10 us ramp in the same deck, and then exactly zero. With the
   core near 4 uA that sits just above the 1% criterion. It was ringing of the trapezoidal rule,
   which the next breakpoint cleared. The old schematic read 9.9 us at tt the same way, and
   splitting the Miller capacitor happened to remove that ringing at tt, which moved the figure
   to 3.4 us. The startup deck now integrates with Gear, and the extracted figures are 3.6 us,
   4.3 us and 3.2 us at tt, ss_cold and ff_hot (``signoff sim`` of the startup bench at each
   corner, on a copy with Gear, before the deck was changed).

Alive data could not be written from a transient plot
   ngspice refuses wrdata of length-one vectors in a transient plot (different lengths for
   singlescale). The decks write alive.txt with echo, one header line and one row a check.

The faults group alone timed out
   ``signoff run signoff/jarlin.toml --only faults -j 2`` caught both circuit faults in their
   copies within four minutes, but then ended with an error on both. With the spec group left
   out, signoff judges the clean design by a whole spec run of its own, on the cores shared
   among the faults, which is one core here. The 50 start-up samples alone take about a minute
   each there, and the run passed its 60 minute time-out. We run the faults with the spec
   group (``--only spec,faults -j 2``, 27 minutes), whose result then stands for the clean
   design, as in a whole run.

Operating-point fallback goes to stderr
   ngspice prints the notes of a failed operating point that fell back to a transient one on
   stderr when no output file is given. signoff merges both streams into run.log, which
   measure.py reads for those messages.

CI read an open verdict as a failure
   The first clean-clone run of the CI script exited 1 although sign-off ended SIGNOFF OPEN,
   because the script compared the whole last line with the bare verdict words, and signoff
   follows them with a summary. The script now matches the verdict at the start of the line.

The alive window read through a nominal resistor
   The benches read the reference's core current as v(degen) over the nominal 11.12 kOhm. With
   high resistors (sheet +13.8%) a core current about 12% under the 2.5 uA edge of the alive
   window still read alive, and with low ones one about 17% over 10 uA. Each bench now drives
   a replica of the degeneration resistor (the same kit device and length, outside the IP) from
   v(degen) and reads its current, so the reading follows the corner's sheet and temperature.
   The start-up bench does the same for the start-up resistor. At ss_cold the core current
   reads 3.61 uA, half of the 7.20 uA IBP that the reference's own bench measures with
   ammeters.

Supply rejection from OUT itself lost digits
   The first psrr deck echoed OUT at 1.71 V and 1.98 V, which ngspice prints to six digits
   (0.89974 V and 0.899699 V at tt, extracted). That resolves the 41 uV change over the supply
   range only to 1 uV, 2.5% of the figure, and a part with better rejection would lose more. The
   psrr and cmrr decks now echo OUT - VREF in mV, which keeps six digits of the change itself,
   and the tt figure reads -0.0075561 mV/V (``signoff sim signoff/jarlin.toml psrr --corner
   tt``, extracted). The operating points of both decks run at reltol 1e-6, which gave the same
   figure as the default tolerance at tt.

Each signoff sim empties its run folder
   Running the loop bench at ss_cold removed the tt folder that the run before had left, so a
   plot of three corners cannot come from three plain runs. The single-bench runs behind the
   rejection plot each get their own folder with ``--out``, and scripts/plot_datasheet.py takes
   each corner from whichever of its folders holds it.

HD3 numerical floor
   A known-answer circuit of kit resistors at the hd3 bench's settings reads -194 dBc. On the
   whole circuit at tt, HD3 reads -88.415 dBc at reltol 1e-6 with a 10 ns step, -88.410 dBc at
   1e-7 with 5 ns and -88.415 dBc at 1e-5, so the tolerance floor sits far below the figure.
   These three runs were made once by hand with signoff sim on a copy of the hd3 deck.

Reference
---------

Zero-volt ammeters ring under trapezoidal integration
   In the reference's scratch decks, the current through a 0 V source read up to 6% off for over
   100 us after a supply edge while every node voltage was settled. We read the core and start-up
   currents as voltages across the reference's own resistors, so no bench depends on an ammeter
   in a transient with uic.

An operating point proves nothing about start-up
   With the start-up switch's gate tied low, .op still found the on state, even from a
   zero-state nodeset, while the transient from all nodes at zero stayed dead. Start-up is shown
   only by the startup bench's transients.

Corner spread of the reference
   A constant-gm reference scales roughly as T/R, so ss_cold (cold, high resistors) and ff_hot
   (hot, low resistors) pull it apart. In strong inversion the outputs moved -41% and +75%. We
   run the core in moderate inversion, which brings this to -29% and +40%. Every bench's
   alive window (2.5 uA to 10 uA of core current against 5 uA nominal) covers that spread.

Mismatch seed in hand runs
   A kit header that already sets the seed makes ngspice keep the first seed and ignore a later
   one, so hand-run Monte Carlo decks repeated the same draw. Hand runs set the seed once, after
   a header without its own.

Model
-----

The model's figures below come from ``signoff sim signoff/jarlin.toml model`` on the extracted
netlists, at the corner named.

Drain and gate terms added apart came out 3 dB low
   The first cut of the HD3 model added three currents at OUT as if they were independent: the
   Bessel terms of the output PMOS's gate swing with their second-order interaction, and the
   third harmonics of the PMOS's and the sink's drain sweeps. On the tt block files it gave
   about 2.2e-7 A at 3f, against the 3.05e-7 A that the transistors' -87.6 dBc asks through
   the same closed-loop impedance, so 2.8 dB low. The PMOS's drain modulation multiplies its
   inversion current, so over a cycle the gate must make up the drain's loss on a current that
   itself swings by a quarter, and those cross terms were missing. A solution of the PMOS's
   two-dimensional sweep for the gate voltage (a scratch run, not kept) gave 3.4e-7 A. The model
   now divides the current that OUT's loads ask by the fitted drain modulation and asks the
   Bessel terms for that, which gives -87.8 dBc at tt against -87.6 dBc.

The root search ran off the paper's series
   The gate swing is found by solving IZ A1(X, x) for the fundamental. Searching x up to 10 met
   the region where the expansions (14) and (15), cut at the third harmonic, make A1 negative,
   so the search failed. We search x up to 3 (a gate swing near 0.25 V), far above the 37 mV
   that 0.8 Vpp needs at tt.

Equation (24) drops a term that matters at our swing
   The paper's A3 leaves out the I4 product of equation (18), which is 3% of A3 at x = 0.5 (our
   x is 0.44 at tt). We carry the expansions to order 5, and a test compares the result with a
   direct Fourier series of equation (7) within 1e-5.

X from the simplified model
   The model fits equation (7) without its saturation term, (X + exp(-X))^2, since that is what
   the Bessel terms expand. Over 0.3 to 2.2 times the quiescent current it gives X = 2.78 at tt
   and 2.84 at ff_hot (2.77 at tt before the model bench had the kit's settings), where the fit of the full form ln^2(1 + exp(X)) quoted in the amplifier's
   netlist gives 2.42 and 2.75. The two forms differ by the e^-2X terms at these X. Both sit
   near the second null of F3 and far from the first.

The model bench ran without the kit's settings
   The model bench starts ngspice itself, and the .spiceinit that it wrote in each run folder
   held only ``set num_threads=1``. Its decks therefore ran without the kit's
   ``set ngbehavior=hsa`` and ``set ng_nomodcheck``, which every other deck gets from signoff,
   and at ss_cold the BSIM4 parameter check stopped the operating point on the start-up
   pull-up's pfet_01v8 ("Pclm = -0.00102272 is not positive"), so the bench failed there. We had
   blamed .noise for this in an earlier note. The ss_cold operating-point deck, rerun by hand in
   a copy of its run folder with only the one-thread line, still stops with that message. The
   bench now copies the set lines of the kit's own spinit beside the one-thread line, and fails
   when it finds no kit settings. With them the model runs at every corner, and a project row
   holds its HD3 within 3 dB of the transistors' at each one. From
   ``signoff sim signoff/jarlin.toml model --corner tt`` (then ``ss_cold`` and ``ff_hot``),
   extracted, with the network's wire resistance:

   ====================================  =========  =========  =========
   Figure                                tt         ss_cold    ff_hot
   ====================================  =========  =========  =========
   HD3 of the model                      -87.9 dBc  -85.4 dBc  -93.1 dBc
   HD3 of the transistors                -87.7 dBc  -84.8 dBc  -91.2 dBc
   HD3 error                             0.20 dB    0.59 dB    1.88 dB
   Gain error                            -0.32%     -0.29%     -0.41%
   Offset sigma                          0.39 mV    0.39 mV    0.38 mV
   Input noise at 10 kHz (nV/rtHz)       17.9       16.7       18.2
   X of the output PMOS                  2.78       2.78       2.84
   ====================================  =========  =========  =========

   Most of the gain error is the network's own ratio, 19.957 at tt (0.21% low), from the wire
   resistance in series with R1. Once the network's wiring was mended (Layout, Wire resistance
   in series with R1) the model's gain error read -0.11%, -0.10% and -0.17% at the three corners,
   and its HD3 error 0.24 dB, 0.63 dB and 1.91 dB, in the sign-off run of the CI run on
   commit 4661ab1.

The network's wire resistance hid its units
   The bench finds each unit of R1a, R1b, R2a and R2b by tracing the network's netlist from the
   ports through its inner nets by name. Extracted with resistance, each net comes in pieces
   joined by wire resistors, and Magic names each piece after its net and a suffix, as
   ``N__label0xt2`` or ``net_13_23_44_2__a_2646_8840t0``. The exact names then matched no port,
   and on the model bench's netlist the trace found no unit, so the noise table would have put
   all of the network's 9.4 nV/rtHz at tt under its dummies. A node now counts as the net before
   its first ``__``, which finds the 4, 4, 5 and 5 units again, the wire resistors are a group
   of their own (0.66 nV/rtHz at tt), and the bench fails when a string has no unit.

Enable
------

The Schmitt trigger drew 22 uA while EN dwelt at VDD/2
   The first enable buffers had trigger devices of L = 1 um. In the toggle bench's slow edge,
   which holds EN at VDD/2 for 10 us, the two blocks drew 21.8 uA between them at tt
   (``signoff sim signoff/jarlin.toml toggle --corner tt --schematic``), the same order of
   current that the review's finding 14 counted against a mid-rail EN. A DC sweep of one
   trigger alone in a scratch deck gave 11 uA at tt and 20 uA at ff_hot. We lengthened the six
   trigger devices to 8 um. The thresholds stay near 0.6 VDD rising and 0.27 VDD falling, and
   the same bench now reads 3.3 uA, 2.0 uA and 5.7 uA for both blocks at tt, ss_cold and
   ff_hot on the schematic.

The disabled current against an operating point with EN low
   A trapezoidal transient rings for tens of us after the 400 uA step at EN's falling edge, so
   the enable bench integrates with Gear and closes with an operating point with EN low, which
   has one solution once every line is clamped. In the CI run on commit 28b1769 (extracted) the
   transient's mean over the last 20 us of 50 us disabled read 2.3 nA, 0.65 nA and 0.327 uA at
   tt, ss_cold and ff_hot, and the operating point 1.5 nA, 0.13 nA and 0.326 uA. At the leakage
   corner the two agree within 0.3%. At tt and ss_cold the transient still falls slowly, as the
   large gates of the bias lines finish discharging, but both figures are nanoamps against the
   1 uA limit. We keep the transient as the row and print the operating point beside it.

The start-up bench took twice as long with the enable buffers
   The first whole run with the enable pin (``signoff run signoff/jarlin.toml`` on the
   extracted blocks, before the change below) took 16 minutes, against about 8 before. Its
   spec group used about 6,050 CPU seconds, of which the 50 start-up samples took 5,020. Run
   alone, one sample's deck took 76 s for 12,158 time points, and the same deck before the
   enable pin 64 s for 12,138, so the 28 new devices a rig cost about a fifth more for each
   iteration, and eight runs sharing the machine's memory doubled that. The startup, enable and
   toggle decks now select KLU (``.options klu``). On that sample it took 35 s for the same
   points, OUT agreed with the default solver's within 1 uV, and the three settling times were
   equal. The noise benches keep the default solver, since KLU breaks .noise. The whole of CI
   then took 10 min 14 s on a clean clone of commit 28b1769.


Drawn macro
-----------

The first macro fed the amplifier's ground round its thin ring
   The first layout/jarlin.tcl took VSS from a strap at the top right corner, onto the
   amplifier's p-tap ring there and the reference's rails. The amplifier gathers its VSS buses
   at the left side of that ring, so its 250 uA flowed round 0.23 um of metal1. An operating
   point at tt of the macro extracted with resistance (a hand deck with the bench harness and DC
   sources, on the netlist of ``signoff extract signoff/jarlin_macro.toml jarlin``) put pieces of
   VSS up to 13.3 mV above the pin and pieces of VDD up to 15.4 mV below it. The reference's
   core current read 3% high there, since its probe reads the degeneration resistor's voltage
   against the bench's ground. We moved VSS to a 3 um metal3 trunk down the macro's left edge,
   joined to the amplifier's buses at their left ends, with a metal2 strap along the channel for
   the network's ring and the reference's rails. The same operating point then gave 3.7 mV on
   VSS and still 12.6 mV on VDD.

The amplifier's supply buses are 70 Ohm long
   The rest was inside the amplifier. Its VDD and VSS buses are metal2 0.4 um wide and up to
   230 um long, fed from one end, and its own configuration extracts capacitance only, so no run
   had seen them. The macro now runs metal4 straps over four of them, dropped onto each bus 5 to
   10 times. The same operating point gives at most 1.6 mV on VSS and 5.2 mV on VDD, and DRC and
   LVS of the macro still pass.

The leaves' GDS share device cells
   Reading the three GDS into one Magic session warned that five device cells already existed.
   The enable buffers of the reference and the amplifier use the same generator parameters, and
   the generator names its cell after them. An XOR in KLayout of each of the five cells in the
   two GDS, layer by layer, is empty, and their labels agree, so Magic keeping the first copy
   changes nothing. LVS of the macro passes.

The whole circuit's rows on the macro take too long for CI
   signoff can list the macro beside the blocks: macro/jarlin.toml includes the whole circuit's
   configuration and adds cell jarlin extracted with resistance, so every bench but the model's
   simulates the macro, and the model bench keeps the blocks. ``make macro-rows`` on commit
   cfa9637 ran its spec group on 8 cores. We stopped it after 68 minutes (368 CPU minutes),
   once every bench before the enable benches had finished, and ran the rest one bench at a
   time with ``signoff sim macro/jarlin.toml BENCH --corner C``. One run of each deck on the
   macro took the times below, against about 9 minutes for the whole configuration on the
   blocks in CI. So the whole circuit's configuration keeps the blocks, the macro's own
   configuration holds the gain row in CI, and the README puts the macro's figures beside the
   blocks'. With the macro's configuration, the whole of CI took 10 min 5 s on a clean clone of
   commit 1aa3613.

   ======================  ==========================================
   Bench                   One run on the macro
   ======================  ==========================================
   transfer                158 s to 176 s
   startup                 289 s to 304 s
   startup, a sample       218 s to 315 s
   hd3                     737 s to 769 s
   offset, a sample        48 s to 59 s
   enable                  about 35 s
   toggle                  242 s to 269 s
   ======================  ==========================================

   The headroom bench does not run on the macro. It reads each device's operating point by its
   name in the blocks' hierarchy, and the macro's extraction names its devices flat. It holds no
   row.

The enable decks stalled on the macro's tail net
   In the stopped run, and again alone, the enable deck on the macro aborted at ss_cold after
   20 minutes, 0.3 us after EN falls, with "Timestep too small ... trouble with node
   xrig.xdut.xamp_tail__w_40_23105t0", a piece of the amplifier's tail net. At tt the enable
   and toggle decks had not finished when signoff's 30 minute limit ended them. At ff_hot the
   enable deck took 77 s on one extraction and had run 24 minutes on another extraction of the
   same layout when we stopped it. Once EN falls, the tail source and the pair are off, and the
   tail, which is also the pair's well, is held only by subthreshold current. Extracted with
   capacitance only it is one node. Extracted with resistance it is 131 pieces joined by 265
   resistors from 2.4 Ohm to 289 kOhm, and we take it that the solver cannot settle that
   network once nothing drives it. The enable and toggle decks now put 1e15 Ohm from every node
   to ground (``.options rshunt``). The aborted ss_cold deck, rerun by hand with that line, ran
   in 11 s, and on the macro the enable deck then takes about 35 s at each corner and the
   toggle deck about 4 minutes. On the blocks the disabled current at ss_cold moved from
   0.65411 nA to 0.65485 nA, and the wake-up by one 10 ns step.

signoff took the disabled current at ss_cold for a missing prefix
   The enable bench prints the disabled current in uA, and at ss_cold it is 0.65 nA, under a
   thousandth of the 1 uA limit. signoff 1.6c fails a figure that small as one that seems to
   lack its unit's prefix, so the row read not measured on the blocks too, with or without the
   line above. The figure is right, so the enable bench lists disabled_ua as printed.

Chopped input stage
-------------------

The figures in this section come from the schematic through ``signoff sim --schematic``, or
from hand runs of copies of those run folders, at the corner named, unless a note says
extracted.

Timing of the chopped deck
   Before writing any chopped row we timed one 20 us transient of the whole circuit at tt with
   CHOP high and CLK at 2 MHz (benches/chop.sp, then 20 us long, with a 1 ns step). It took
   20,589 points and 20.7 s on one thread. The step sets the points: with a 10 ns step it took
   3,339 points and 6.3 s, with 2 ns and reltol 1e-4 15,367 points and 21.8 s. P - N over whole
   periods read 7.18 uV at 1 ns, 7.21 uV at 0.5 ns, 7.19 uV at 1 ns with reltol 1e-5, 7.39 uV at
   2 ns and 8.91 uV at 10 ns, so the residual needs the 1 ns step and the default tolerance
   suffices. That is about one second a microsecond, so the chopped benches are sized as below.

   ==========================  ========================  =========================================
   Bench                       Length                    One run
   ==========================  ========================  =========================================
   chop, chop_mismatch         24 us                     about 46 s at tt extracted
   transfer with CHOP, first   500 us                    129 s at tt schematic, 548 s at ss_cold
                                                         extracted
   hd3 with CHOP, first        240 us, reltol 1e-6       594 s at tt schematic
   hd3 with CHOP               240 us, reltol 1e-5       316 s at tt schematic, 847 s at ss_cold
                                                         extracted
   hd3 with CHOP, now          120 us, reltol 1e-5       151 s at tt schematic
   ==========================  ========================  =========================================

   The first CI run of the chopped circuit took 39 minutes, its spec group 30.5. The clock
   block doubles the time of every whole-circuit deck, since its 90 devices cost as much to
   evaluate as the rest (one start-up sample alone took 129 s, and 55 s with the clock block
   replaced by six resistors, for the same points). The chopped hd3 and transfer runs came last
   in signoff's order, from 22 minutes in, and took up to 459 s each. Their rows now come first
   in the configuration, and the offset samples run 10 periods (14 us) in place of 20. CI on a
   clean clone of commit 49f5d4a then took 35 min 52 s, its spec group 27 minutes and its
   faults 4.5, still over the 30 minutes of the budget, and the pending list holds it. The
   chopped runs there took 200 s to 460 s each, and the 50 start-up samples about 90 CPU
   minutes of the group's 200. Cutting the clock block's device count, and running the short
   configurations beside the whole circuit's, are what is left to try.

   Three chopped hd3 and three chopped transfer runs of that length would have cost about 50
   CPU minutes, half the whole configuration's spec group before, and the longest single run
   would have set CI's time. So the hd3 bench went to reltol 1e-5 and 4 periods after 40 us
   (120 us), and the transfer staircase to 25 us steps after 40 us (290 us), for CHOP low and
   high alike. HD3 at tt on the schematic moved by 0.002 dB chopping and 0.14 dB unchopped
   (-88.30 dBc against -88.16 dBc), and the transfer reads OUT over its last two chopper
   periods of each step, which with CHOP low is the settled level.

The divider raced through both latches
   The first divider took the master-slave flip-flop's clock and its complement straight from the
   NAND that gates CLK. CLK's 10 ns edges left that node slow, and while clock and its complement
   crossed, both transmission-gate latches were open. The flip-flop then skipped or repeated
   edges at random. Two inverters now square the gate's output before the complement is made,
   so the two cross within one sharp inverter's delay, well under the five gates of the divider's
   loop.

CH3 must break before it makes
   As a check of the plan's choice, we drove CH3 from the overlapping phases of CH2 for one run
   at tt and ff_hot. During the overlap o1 and dg are shorted through two switches, and the
   residual went to -68 uV at tt and +62 uV at ff_hot. CH3 keeps its own phases with a one-gate
   break.

The mirror's positional offset held the residual near 12 uV
   As first built, with the plain lvt load of L = 5 um and CH2 and CH3 switching at the start of
   CH1's gap, P - N over 20 whole periods read 7.2 uV at tt, 11.7 uV at ss_cold and -12.6 uV at
   ff_hot. Held still in phase 1 the same circuit reads 5.2 uV, 7.4 uV and -10.7 uV, so most of
   it is the offset that follows the positions and not the devices. o1 sits 9.4 mV, 24.2 mV and
   -10.0 mV below dg at the three corners, because the output PMOS at L = 1 um and the load at
   L = 5 um take their thresholds from different bins and run at different current densities.
   We made three attempts, each at the three corners.

   1. A low-voltage cascode on the load, biased by a replica stacked on a triode device, and
      then by a narrow diode. At ff_hot, VSG of the output PMOS is 0.58 V, which must hold the
      load's VDsat, the switch's drop and the cascode's VDsat. Either the load or the cascode
      left saturation at ff_hot (P - N at rest -8 uV to -149 uV over six bias sizes), as with
      the unchopped design.
   2. Other loads of the same gate area, read at rest: L = 8 um gave 0.9, 3.8 and -12.5 uV;
      stacks of 5, 3 and 2 devices of L = 1, 1.67 and 2.5 um gave 7.9, 8.2, -5.4 uV, then 3.9,
      5.6, -9.0 uV, then 4.6, 6.2, -8.0 uV. Neighbouring sizes jump: two devices of L = 2 um read
      32.9 uV at tt chopping and two of L = 3 um -48.7 uV at ff_hot, and unequal stacks (3.5 and
      1.5 um, 4 and 1 um, 1.5 and 3.5 um, 3 and 2 um) did no better. So the residual's margin
      here rests on the kit's model bins, and we note it as such.
   3. CH2 and CH3 moved to the end of CH1's gap. During the gap the gates hold the last input,
      so the loop's correcting current must keep its sign until CH1 closes the other way. With
      CH2 making before it breaks over the whole gap, the pair's differential current was
      shorted for 14 ns at ss_cold and OUT drifted by 0.3 mV each edge. CH2 and CH3 now switch
      together from the divider's state delayed by two inverters like the gap's, a few gates
      before CH1 closes, and CH2's overlap is CH3's one-gate break. The gap itself went from
      two inverters of L = 4 um (15 ns at tt on the block alone) to L = 2 um.

   With the stack of two L = 2.5 um devices and the moved CH2 and CH3, P - N reads 5.3 uV,
   7.1 uV and -8.7 uV at tt, ss_cold and ff_hot on the schematic.

The clock block leaked 1 uA at ff_hot
   The first CI run of the chopped circuit read the disabled current at ff_hot as 1.31 uA, and
   the operating point with EN low 1.30 uA, against 0.33 uA before. The clock block's gates sit
   at the rails when disabled, but pfet_01v8 at L = 0.15 um leaks about 52 nA a micron at
   ff_hot (4.7 pA at 0.25 um, and nfet_01v8 46 pA at 0.15 um), and its off PMOS came to about
   1 uA. A longer PMOS did not fit the block's placement, since each inverter pair shares one
   gate line of one length, so every PMOS of the clock block is now pfet_01v8_hvt of the same
   size, which leaks about 0.07 nA a micron there. The disabled current at ff_hot is back at
   0.33 uA and the clock's gap at ff_hot went from 3.9 ns to 4.4 ns.

CH3's resistance cost HD3 at ff_hot
   The same run read HD3 at ff_hot as -88.65 dBc, against -91.1 dBc before the choppers, and the
   model, which knows only the second stage's nonlinearity, as -92.6 dBc, so model_hd3_corners
   missed its 3 dB by 0.96 dB. The bench's shorter window was not the cause: the same netlist
   reads -88.655 dBc over 4 or 8 periods at reltol 1e-5 or 1e-6. With CH3 replaced by ideal
   switches HD3 reads -92.0 dBc, with CH1 or CH2 ideal it does not move, so the output-side CH3
   switch, whose resistance follows o1's swing, is the source. At W = 4, 6 and 8 um it reads
   -90.7, -91.2 and -91.4 dBc on the schematic, and CH3 is now 6 um wide (-90.8 dBc extracted).

PHASE2 ran beside one input gate
   The first drawn choppers read the residual at 3.5 uV, 6.1 uV and -14.7 uV at tt, ss_cold and
   ff_hot, extracted, against 5.3 uV, 7.1 uV and -8.7 uV on the schematic. After each closing of
   CH1, P - N jumped by up to 700 uV and the gates gp and gn landed 1 mV apart. The extraction
   gave 1.74 fF from PHASE2 to gn against 0.10 fF to gp: PHASE2's track ran 54 um along gn, the
   top track of the gate channel, with nothing between. The gates float through CH1's gap, so
   the charge that PHASE2 couples onto gn alone is trapped and then dumped into the other input,
   about 3.4 fC an edge, or 2 fchop dq Rs of about 16 uV. A VSS track now screens the gate
   channel, and the FOLD and LOAD risers moved off the output PMOS's gate (0.83 fF from FOLD1 to
   o1) between two VDD screens. Each phase now couples to gp and gn within 0.015 fF, and the
   residual reads 6.70 uV, 8.97 uV and -10.12 uV, extracted.

Mismatch moves the positional offset through the bias currents
   With mismatch the residual spread far wider than the chopper's own error: 20 samples at tt
   on the schematic read -5.4 uV to 18.3 uV, sigma 6.8 uV, with the first three at 9.5, 14.0
   and 7.2 uV, and 8 samples on the extracted blocks 5.0 uV to 18.8 uV, sigma 4.7 uV. The spread is not the chopped offset leaking (it does not follow the ripple), and
   a static CH3 puts it at 150 uV. We shifted each device's threshold by 2 mV in turn at tt and
   read the residual. The unchopped folding cascodes gave 11 uV a mV as first drawn (W = 10 um,
   L = 0.5 um), since the folding nodes carry their difference by position, so they went to
   W = 40 um, L = 5 um, which gives 5.2 uV a mV and about 2 uV sigma. What is left comes from
   the bias currents: 1% more tail current moves the residual by 2.9 uV, because the folded
   branch carries 80 uA less 60 uA, so the load's 20 uA moves four times as much, and the load
   stack runs near 0.25 V of overdrive, so its VSG and with it o1 - dg follow. The largest
   shares are the PMOS bias diode of the tail (3.0 uV sigma), the reference's NMOS diode and
   output mirrors (1.7 uV and 1.0 uV each), the cascodes (2.2 uV for the pair), the tail
   (0.9 uV), CH2's switches (0.5 uV each) and the NMOS bias diode (0.6 uV), about 5 uV in all.
   Lowering it needs a load with far more output resistance, which has no room at ff_hot. A
   folded branch with more current moves less for each percent of tail current, but its load
   then has more conductance and overdrive, which takes back most of the gain.

The divider stood still on the netlist without wiring
   Every chopped run on the schematic at tt without mismatch read a ripple of 0.02 mV: LOAD1_N
   never left phase 1, and the residual was the unchopped offset. The divider's master took
   state_n. At CLK's rising edge clock_n falls one inverter before clock rises, and for that
   inverter's delay the slave and the master both see through their PMOS. The new state went
   through the slave, its NOR and the inverter to state_n and back into the master before it
   closed, so the flip-flop undid its own toggle. On the extracted block the wiring on state_n
   slowed that path enough, and mismatch samples mostly escaped it too, so CI never saw it. The
   master now takes state_late_n, the state three inverters later, two of them the L = 2 um delay,
   and the schematic toggles every 0.5 us at tt, ss_cold and ff_hot. The block grew by one routing
   track, 0.6 um, and the macro lifts it by as much. Until then the residuals on the schematic at
   tt were those of a circuit held in phase 1, which the first figures of the cascoded load below
   were too.

The cascoded load
   The load is now two lvt mirror devices of 96/4 on dg, CH3 at 12 um between their drains la, lb
   and the sources co1, cdg of two pfet_01v8 cascodes of 480/1, whose drains are o1 and dg. The
   cascodes' gate line vbp comes from a 10 uA copy of the NMOS bias line through a replica of half
   a cascode over a pfet_01v8 of 7.5/2 held in triode, as the NMOS cascode bias is built, so the
   mirror sits 84 mV, 93 mV and 95 mV over its VDsat at ss_cold, tt and ff_hot (VSD of 0.21 V,
   0.27 V and 0.33 V). The cascodes divide o1 - dg (-58 mV at tt, since the mirror at W/L of 24
   runs lower in VSG than the output PMOS) by their intrinsic gain, 260 at tt and 130 at ff_hot,
   so the mirror drains that feed o1 and dg sit 0.18 mV apart at tt. We shifted single gates by
   2 mV at tt to weigh what is left unchopped: the load cascodes move the residual by 5.7 uV a mV,
   the folding cascodes by 4.9 uV a mV, and the chopped offset leaks about 0.07 uV for each mV of
   ripple at OUT.

   The plan took the mirror's drain conductance as 1 uS. The kit's lvt device at L = 4 um to 5 um
   and 20 uA reads 23 uS, 4.4 uS and 1.4 uS at 0, 0.1 V and 0.2 V over its VDsat (80/5, tt, a
   hand deck), and the headroom at ff_hot leaves it about 0.1 V, so it is 6 uS and the cascodes'
   threshold difference counts about six times what the plan gave it. The kit's mismatch term
   is 10.9 mV um a device for pfet_01v8_lvt and 5.9 mV um for pfet_01v8, so the cascodes are
   pfet_01v8, whose higher threshold only lowers vbp, at 480 um2 each for 0.38 mV sigma of
   difference, 2.2 uV of residual. We made these attempts, each on the schematic with the
   divider mended, nominal residual at tt, ss_cold and ff_hot, then the three mismatch samples
   at tt.

   1. lvt cascodes of 240/1 and lvt triode bias, the plan's devices: 0.79 uV, 3.21 uV and
      -2.97 uV, samples 7.85 uV, 13.21 uV and -0.54 uV. The triode device was first 1/4, which
      dropped 0.86 V at tt and left the cascodes in triode, and then 6.4/2. The crossing fs,
      1.71 V and 85 C, left the o1 cascode 12.7 mV over VDsat with OUT at 0.5 V.
   2. pfet_01v8 cascodes, replica and triode at the same sizes: 0.23 uV, 0.91 uV and -1.36 uV,
      samples -1.28 uV, -2.19 uV and 8.84 uV, but the regular-threshold triode dropped less and
      left the mirror 41 mV over VDsat at tt and 7 mV at the crossing fs.
   3. A wider mirror for a lower VDsat, with CH3 at 12 um: 120/5 held every margin above 62 mV
      but read 56.6 degrees of phase margin at ff_hot, and 58.0 degrees with the nulling resistor
      at 1.9 kOhm, since the larger gate moved the pole at dg toward the crossover. 96/4, the same
      W/L at 384 um2, read 61.7 degrees with that resistor, and 2.43 uV, 2.61 uV and 4.10 uV,
      samples 2.22 uV, -0.20 uV and 10.93 uV.
   4. Cascodes of 480/1 and a triode of 7.5/2 for the fs crossing: 2.23 uV, 2.19 uV and
      3.63 uV, samples 1.51 uV, -0.21 uV and 9.07 uV. Sample 3's thresholds, put on the nominal
      circuit one group at a time, moved the residual by 1.8 uV through CH2's four switches,
      0.9 uV through the folding cascodes, 0.6 uV through the load cascodes and -0.1 uV
      through CH3.
   5. CH2 at 4 um, half the on-resistance and its spread: 2.24 uV, 2.39 uV and 3.65 uV, samples
      1.93 uV, 1.10 uV and 7.09 uV. CH2 at 8 um read 6.99 uV for sample 3, and folding cascodes
      of 80/5 no better with 1.3 degrees less phase margin, so neither was kept.

   The fifth is the design. On the schematic it holds every device 84 mV over VDsat at the
   three corners and 68 mV at the crossing fs, reads 61.3 degrees of phase margin at ff_hot
   (53.6 degrees with 22 pF) against 60.7 degrees with the stacked load, 18.6 nV/rtHz at
   10 kHz with CHOP low as before, and 0.33 uA disabled at ff_hot. At the ten crossings of the specification's ranges
   (crossings/corners.toml) the headroom bench holds every device at least 57 mV over VDsat, the
   least at fs, 1.71 V and -40 C (the mirror) and fs, 1.71 V and 85 C (the dg cascode, 68 mV).

The cascoded load did not fit the amplifier's outline
   The old load row held 800 um2 of gate, and the cascoded load needs about 2,400 um2: the
   mirror, the two cascodes of 480/1 in 12 um fingers, their replica and the 25/15 bias device
   of vbp. The free corners east of the second stage and over the PMOS bias row take no 12 um
   finger with its channel, and the NMOS rows have no spare unit, so the amplifier grew by one
   row, 18.89 um, and the macro lifts the network, the reference and the clock, and every wire
   above the amplifier, by as much. The cascodes now take the old load row over channel C, in
   eight units of ten fingers in ABBA ABBA, with xout east of them and the replica and triode
   device of vbp east of the phases' risers in the cascodes' finger. The lvt mirror sits in the
   new row above, in eight units of two fingers in ABBA ABBA, with CH3 beside it wired as before
   and the cascodes' sources rising to it on two metal3 risers side by side. xnbiasvbp sits over
   the replica as two single fingers with a tap between them, since one device of two fingers
   left its middle 15.4 um from a tap (LU.2). The mirror went to nf=8, so that its 12 um
   fingers match the row's height. CH2 at 4 um became two single 2 um fingers a switch: one
   4 um finger lifted channel J and with it channel C off the macro's VDD drops at y = 92.09,
   and two fingers in one device move the generator's gate contacts up at L = 0.15 um. With
   the second stage's east tap the phases' risers came within 1.2 um of the Miller capacitor
   (capm.11, capm.2b), and that tap went, since the one west of xout is 11 um away. On the
   extracted blocks (``signoff sim signoff/jarlin.toml chop``) the residual reads as below,
   with the mismatch samples at tt at -1.14 uV, 1.42 uV and -0.89 uV. The extraction numbers the
   devices anew, so its samples draw other parts than the schematic's (1.93, 1.10 and 7.09 uV).

   ==========  ===========  ==================  ========  ================  ====================
   Corner      Residual     Residual at 4 MHz   o1 - dg   Mirror drains     Samples at the corner
   ==========  ===========  ==================  ========  ================  ====================
   tt          3.08 uV      4.25 uV             -58.0 mV  -0.18 mV          -1.14, 1.42, -0.89 uV
   ss_cold     2.32 uV      2.97 uV             -59.0 mV  -0.12 mV          -2.90, 1.95, -0.71 uV
   ff_hot      4.67 uV      6.04 uV             -53.3 mV  -0.40 mV          1.02, 2.66, 3.24 uV
   ==========  ===========  ==================  ========  ================  ====================

   The loop bench at ff_hot reads a phase margin of 59.4 degrees, and 52.0
   degrees with 22 pF, against 61.3 and 53.6 degrees on the schematic. With CH3 left static
   (the fault ch3_static) the first mismatch sample at tt reads -84.5 uV, extracted.

CI's CPU time
~~~~~~~~~~~~~

CI's whole CPU time, user and system of .ci/run and its children, must stay within 120
CPU-minutes (Jarlin architecture, section The chopped input stage, Budgets), and .ci/run prints it
at its end, failing or not. CI on a clean clone of commit 602e0d9 took 241 CPU-minutes, and its
run folders put 98 of them in the 50 start-up samples. We timed one run of each changed bench at
the corner named with ``signoff sim`` on the extracted blocks, before on commit 602e0d9 and after
on the changed decks, as user plus system time of the whole command. This machine was shared
with other jobs, so a run took about 1.4 times its CPU time in that CI run (162 s against 118 s
for a start-up sample), and we compare the two decks measured alike. Hand runs are copies of a
run folder with one deck line changed, timed by ngspice's ``rusage``.

The start-up deck runs one rig for each ramp
   The deck held three rigs, one for each ramp, in one 1.2 ms transient at a 0.1 us step, so the
   1 ms ramp ran at the fast ramps' step and each rig was evaluated at the others' steps. Now one
   rig runs three times with ``alterparam`` and ``reset``: the 10 us ramp for 110 us, the 1 ms
   ramp for 1.1 ms with steps of up to 0.5 us, and the supply present at t = 0 for 100.1 us, each
   linearized on a 0.1 us grid into the same three files as before.

   ==========================  ========================  ========================  ==========
   Settling, us                10 us ramp                1 ms ramp                 step
   ==========================  ========================  ========================  ==========
   startup, tt, before         0.8                       0                         3.7
   startup, tt, after          1.0                       0                         3.7
   startup, ss_cold, before    2.4                       0                         4.3
   startup, ss_cold, after     2.4                       0                         4.3
   sample 1 at tt, before      1.1                       0                         3.7
   sample 1 at tt, after       1.1                       0                         3.8
   ==========================  ========================  ========================  ==========

   One run took 180.1 s before and 18.0 s after at tt, 172.2 s and 19.3 s at ss_cold, and two
   samples at tt 324.5 s and 30.5 s. All 50 samples at tt took 455.5 s and read 3.7 us to 3.9 us.
   After the 10 us ramp OUT rings by 170 mV for half a microsecond, and the 0.1 us grid catches
   the ringing's last point outside 5 mV at 10.8 us in one deck and at 11.0 us in the other
   (4.9 mV and 5.8 mV from the target at 11.0 us), which is the 0.2 us at tt. The 1 ms ramp has
   OUT within 5 mV from 772 us at tt, before the ramp ends, and reads 0 whatever its step. In a
   hand run at tt its transient took 17.7 s at 0.1 us steps, 3.9 s at 0.5 us and 3.2 s at 1 us;
   the ramp's end is a breakpoint, so the steps restart small there, and 0.5 us bounds the
   figure's resolution while OUT moves too little to cut them.

   The old deck's three rigs drew their mismatch apart, so a sample put three parts through one
   ramp each. Now a sample is one part through all three ramps: its final OUT is the same within
   1 uV after each, and its first ramp's part is the old first rig's (1.2962344 V at sample 1).
   Each ramp still sees 50 parts.

The harness holds the clock still with CHOP low
   The clock source ran with CHOP low too, with only its output multiplied by zero, and its
   edges, four each 0.5 us, cut the time steps of every deck that includes the harness. It now
   starts after 1 s, beyond every run, when chop = 0. In hand runs at tt the transfer deck with
   CHOP low went from 14,872 points and 39.7 s to 3,001 points and 8.3 s with its error at
   0.883339 mV both ways, and hd3 with CHOP low from 14,888 to 12,014 points.

The idle deck runs 60 us
   The offset and supply benches read OUT and the supply current at the end of a 150 us run,
   while the supply current settles within 1 nA of its end by 17 us at tt in both samples that
   we read. At 60 us, with the still clock, sample 1 at tt reads -0.17838 mV against -0.17837 mV,
   sample 2 -0.46307 mV against -0.46306 mV, and the supply current at tt 398.162 uA against
   398.164 uA. Two samples took 53.3 s before and 14.3 s after, the supply run 29.2 s and
   12.2 s. KLU made this deck slower: 4.9 s to 6.7 s against 3.2 s to 3.8 s for sample 1 in hand
   runs, as it did the transfer deck with CHOP low (20.8 s against 8.3 s, with four times the
   Newton iterations for the same points), so the idle deck keeps the default solver.

KLU in the transfer, hd3 and chop decks
   With CHOP high each of these runs takes its steps from the clock's edges, and KLU took a fifth
   to a third less time for the same points and iterations. In hand runs at tt the transfer deck
   with CHOP high took 185.5 s against 235.3 s, its error 1.6086 mV against 1.5667 mV, and the
   hd3 deck with CHOP high 368.9 s against 492.6 s, reading -86.8127 dBc against -86.7525 dBc.
   The chop bench at tt took 63.9 s against 92.8 s, its residual 7.62472 uV against 7.62466 uV.
   The transfer deck with CHOP low loses 12 s to KLU and its chopped run saves 50 s, so the
   deck takes KLU for both.

The hd3 deck at reltol 1e-4, 100 us long
   With CHOP high at reltol 1e-5 the clock's edges gave 131,933 points in the 120 us; at 1e-4,
   with KLU, 65,614 points and 228.1 s in a hand run at tt. The deck ran 40 us before the 4
   periods that the measurement reads, and now runs 20 us, 100 us in all, with its 10 ns step.

   =====================  ==========  ======================  ==========
   HD3, dBc               before      reltol 1e-4, KLU,       after,
                                      120 us                  100 us
   =====================  ==========  ======================  ==========
   tt, CHOP low           -87.341     -87.346                 -87.348
   tt, CHOP high          -86.753     -86.699                 -86.738
   ss_cold, CHOP low      -84.591                             -84.592
   ss_cold, CHOP high     -84.031                             -84.058
   ff_hot, CHOP low       -90.831     -90.838                 -90.838
   ff_hot, CHOP high      -90.018     -90.046                 -89.968
   =====================  ==========  ======================  ==========

   Both runs of the hd3 bench, CHOP low and high, took 665.0 s before, 241.7 s at reltol 1e-4
   with KLU and 186.6 s after at tt, 539.9 s, 226.3 s and 191.2 s at ff_hot, and 525.1 s before
   and 185.6 s after at ss_cold. The model bench reads the same deck with CHOP low: at 120 us
   its transistor HD3 at tt read -87.346 dBc, its hd3_error_db 0.300 dB, and it took 137.8 s.

Each bench's share
   The runs that CI makes, from every row's corners, samples and ``at`` values, each planted fault
   at every corner of its row, and ``make test``. The CPU-minutes before for the first seven lines
   come from the run folders of the CI run on commit 602e0d9; the others, and every figure
   after, are the measured runs above and below scaled by 118/162 to that run's speed and by
   the count of runs. The table holds the whole circuit's configuration; its faults are on their
   own line.

   ======================  =============================  ==============  ==========  ==========
   Bench                   Runs in CI                     One run at tt,  CPU-min,    CPU-min,
                                                          s, before and   before      after
                                                          after
   ======================  =============================  ==============  ==========  ==========
   startup_mismatch        50 samples                     162, 9.1        98          5.5
   hd3                     3 corners, CHOP low and high   665, 187 (two)  27          8.8
   chop_mismatch           20 samples                     as chop         18          12.4
   enable_mismatch         50 samples                     unchanged       16          16
   offset                  50 samples                     26, 6.6         16          4.3
   transfer                3 corners, CHOP low and high   302, 219 (two)  13          9.4
   planted faults          startup, wakeup, gain and      as their        13          10.5
                           model rows at 3 corners,       benches
                           ch3_static's 3 samples
   startup                 3 corners                      180, 18         6.4         0.7
   chop                    3 corners and 3 samples        92.8, 63.9      6.7         4.6
   model                   3 corners                      151, 138        5.5         5.0
   ac                      3 corners and 50 samples       7               4.5         4.5
   toggle                  3 corners                      113             4.1         4.1
   cmrr                    50 samples                     5.5             3.3         3.3
   enable                  3 corners                      24              0.9         0.9
   loop, psrr, noise,      6, 3, 1 and 1                  5, 9, 9, 29     1.1         0.9
   supply                                                 and 12
   the rest                make layout, make test, the                    7.4         7.4
                           block configurations, LVS
   total                                                                  241         98.3
   ======================  =============================  ==============  ==========  ==========

   The rest is what the CI run left over the lines above, taken as unchanged; of it we measured
   after the change the block configurations (332 s, 4.0 CPU-minutes at CI's speed), make test
   (114 s, 1.4) and make layout (14 s, 0.2). The model's time before is its time after with the
   hd3 run's 13 s added. Of the faults, the start-up fault's three runs of a dead reference took
   32.3 s before and 5.4 s after on the schematic at tt, ch3_static's samples run the chop deck
   and r2a_four_units_model reruns the model bench, and the wake-up and gain faults and the
   builds are taken as unchanged. So CI should land near 98 CPU-minutes, within the 120 of the
   budget before the ripple loop, and the clock block keeps its devices. The largest shares left
   are enable_mismatch, whose deck already takes KLU and whose length the disabled spell of 50 us
   and the wake-up set, and the chopped runs, whose clock edges set their steps.

The first CI run spent 166 CPU-minutes
   The estimate above missed by half. CI on a clean clone of commit 7e46c14, with the cascoded
   load and every deck change above, printed 166.0 CPU-minutes and took 33 min 49 s on 8 cores.
   Its run folders, read by ``scripts/bench_times.py``, give each bench's share as the time from a
   run's command file to its log. A run takes one thread, and with eight of them on eight cores
   each ran about 1.5 times slower than the same run alone, which the estimate had scaled the
   other way, and the new load's extraction adds nodes to every deck.

   ==========================  ==========  ============  ====================================
   Bench or fault              Runs        CPU-minutes   What sets its time
   ==========================  ==========  ============  ====================================
   enable_mismatch             50          23.2          CLK's edges through the disabled spell
   chop_mismatch               20          19.4          1 ns step and the clock's edges
   hd3                         6           17.4          the chopped runs' clock edges
   transfer                    6           16.9          the chopped runs' clock edges
   model                       3           13.9          the stage deck's DC sweeps
   chop                        6           13.7          1 ns step, with the 4 MHz runs
   startup_mismatch            50          11.4
   toggle                      3           9.0           six rigs in one transient
   fault ch3_static            3           6.2           three chopped samples
   offset                      50          5.0
   macro's ac                  3           4.0           the macro extracted with resistance
   the other faults            13          6.9
   the other benches           133         9.9
   all runs                    346         156.9
   the rest                                9.1           layout, tests, DRC, LVS, extraction
   ==========================  ==========  ============  ====================================

   We then made three more changes. The wakeup_mismatch row runs with CLK at VSS, as every bench
   but the disabled current's does: the 4 MHz clock through the disabled spell took 60% of the
   deck's time, and without it the 50 samples took 5.9 CPU-minutes against 23.2 and read 3.95 us
   to 4.23 us against 3.89 us to 4.23 us. The model's stage deck holds the choppers in phase 1 by
   sources, not by the clock block, whose devices made each of its 1,160 DC points about twice as
   slow (190 s against 100 s for the sweeps at tt), with every figure of the model unchanged.
   And CI runs the block and macro configurations beside the whole circuit's, which saves wall
   time and no CPU. A 2 ns step in place of 1 ns in the 20 offset samples saved 42% of their time,
   but moved the offset by 2.1 uV and 2.3 uV in two samples, more than 1% of the 0.2 mV limit,
   and the residual by 2.2 uV, so the step stays at 1 ns.

The second CI run spent 124.9 CPU-minutes
   CI on a clean clone of commit 56c96d8, with those three changes, printed 124.9 CPU-minutes and
   took 22 min 50 s on 8 cores, every configuration SIGNOFF PASS. Its run folders put
   enable_mismatch at 5.5 CPU-minutes and the model at 8.1. With the block configurations beside
   the whole circuit's, up to sixteen runs shared the eight cores for a while, so the folders'
   times, which count waiting too, add up to 127.0, above the CPU time itself. To close the last
   5 CPU-minutes, the fast start-up ramps now run 60 us past their end in place of 100 us, the
   chop bench's second run at CLK = 4 MHz holds 10 of its periods in place of 20, and the hd3
   deck settles for 10 us in place of 20 us, its floor case alike. Eight start-up samples at tt
   read as before to the 0.1 us, the 4 MHz residual at tt 4.2399 uV against 4.2403 uV, and HD3 at
   ff_hot -93.258 dBc and -92.882 dBc against -93.258 dBc and -92.884 dBc with CHOP low and high.
   The toggle bench runs its one rig once for each case as well, each to 60 us past its last
   rising edge and the slow-edge case to 130 us, in place of six rigs in one 130 us transient. Its
   slowest wake-up reads 4.12 us and 4.92 us at tt and ss_cold, as before, in a quarter of the
   time (41.7 s against 155.6 s at tt). Case 2 alone, no longer on the other rigs' steps, reads
   3.24 us against 3.07 us at tt. Picking the case in a B-source with == missed cases 3 and 6,
   which then read as never settling, so the deck picks with a tolerance.

The third CI run spent 109.5 CPU-minutes
   CI on a clean clone of commit 4861835 printed 109.5 CPU-minutes and took 21 min 7 s on 8
   cores, every configuration SIGNOFF PASS with its faults caught. Each bench's share, from its
   run folders by ``scripts/bench_times.py``, is below. The folders' times count the waits of the
   runs that shared the cores too, so they add up to a little more than the CPU time.

   ==========================  ==========  ============
   Bench or fault              Runs        CPU-minutes
   ==========================  ==========  ============
   chop_mismatch               20          17.9
   transfer                    6           16.0
   hd3                         6           14.7
   chop                        6           9.8
   startup_mismatch            50          8.9
   model                       3           8.1
   enable_mismatch             50          5.4
   macro's ac                  3           5.3
   fault ch3_static            3           5.2
   offset                      50          4.0
   cmrr                        50          2.7
   ac                          53          2.5
   toggle                      3           1.6
   the other faults            13          4.9
   the other benches           30          3.7
   all runs                    346         110.7
   ==========================  ==========  ============

   The chopped runs (chop_mismatch, chop, the chopped halves of transfer and hd3, and the fault
   ch3_static) now take about half of it, and their clock edges set their steps. The ripple loop
   adds chopped rows, so a leaner clock block is where the next CPU-minutes are.
