Design review
=============

The architecture plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan. Each finding below came with a concrete failing case. The plan was
fixed before design started, and no limit of the specification was eased. The second table holds
the cases of a later review of the plan, taken along with the first whole circuit.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The plan assumed a PMOS threshold near 0.3 V. The kit's pfet_01v8 sits near 1.0 V
       (1.18 V at ss, -40 C), so at 1.71 V the pair sources rise to 1.25 V to 1.4 V and the
       tail keeps only 0.30 V to 0.46 V.
     - serious
     - Input pair and tail in pfet_01v8 with the pair's n-well on its common source, tail
       VDsat about 0.08 V, operating point recomputed.
     - headroom bench at tt, ss_cold and ff_hot, with inputs up to 65 mV
       (tests/test_headroom.py); transfer bench at ss_cold.
   * - 2
     - A pfet_01v8 second stage leaves the first-stage output on the cascode floor at
       ss_cold with OUT at 1.3 V.
     - serious
     - Second stage and load mirror in pfet_01v8_lvt, so the first-stage output sits
       VDD - VSG2 (0.8 V to 1.4 V over the corners). Bessel parameters fitted for lvt.
     - headroom bench, top-of-swing case; function and hd3 rows at ss_cold.
   * - 3
     - Folding sinks at gm3 = 0.2 mS cannot saturate at a 0.20 V to 0.25 V folding node.
     - serious
     - Folding nodes raised to 0.36 V to 0.68 V over the corners (0.51 V at tt) by a
       triode-referenced cascode bias; sinks long and in strong inversion.
     - headroom bench (sink margin at least 0.21 V at all three corners).
   * - 4
     - Flicker noise at the kit's NOIA was missing, giving 47 nV/rtHz to 50 nV/rtHz.
     - serious
     - Pair at 600 um2 a side, sinks at 3,000 um2 with L of 15 um, load mirror at 400 um2.
     - noise row at tt; the model's table of every device's share (pair flicker 8.3, sinks
       thermal 8.0 and flicker 7.8 nV/rtHz at tt).
   * - 5
     - Resistor-network offset ignored the res_high_po head mismatch.
     - serious
     - Unit 1.41 um wide, every unit its own instance and head.
     - offset row, 50 mismatch samples; the model's offset terms, with the head's term in
       the network's share.
   * - 6
     - The start-up row could not fail a reference that never starts.
     - serious
     - Settling measured against VREF + 20 vd, the run's length printed when it never
       settles, start-up current held under 1% of the core's, three ramps with VREF present.
     - startup row at every corner, which catches the planted fault startup_injection_off
       of signoff/jarlin.toml.
   * - 7
     - Other benches passed a dead or half-started bias.
     - serious
     - Every bench checks the reference current and OUT before it prints, hd3 prints only at
       0.4 V peak within 1%, and an operating point that fell back to a transient one counts
       as dead.
     - each row's own bench; tests/test_reference_off.py runs two benches with the reference
       held off and shows no figure.
   * - 8
     - The HD3 budget left out the Miller loop and the drain-side terms, and small-argument
       Bessel forms fail at y near 15.
     - serious
     - Output PMOS at L of 1 um, hd3 bench at a 10 ns step over whole periods (reltol 1e-6
       and 8 periods then, 1e-5 and 4 periods since the chopped rows, within 0.15 dB), with a
       floor shown on known-answer cases. The model adds the Miller loop, the global
       loop at 2f and 3f, the drain modulation of the output PMOS and the sink's drain
       conductance from block sweeps, and the Bessel terms with scipy's exact functions to
       order 5.
     - hd3 row; tests/test_measure.py (synthetic tones and a kit-resistor circuit at the
       same settings); model_hd3 row (0.26 dB at tt); tests/test_model.py (the Bessel terms
       against the Taylor series and a Fourier series, the saturation term at y = 15.5).
   * - 9
     - The planted sink-ratio fault was caught by no row.
     - serious
     - Fault moved to the gain (a string of the network one unit short) or the supply row.
     - gain row, which catches the planted fault r2a_four_units of signoff/jarlin.toml, and
       the model's gain-error row, which catches the same patch as r2a_four_units_model.
   * - 10
     - X band, second pole, folding thermal noise and the 1 kHz loop gain were off by small
       amounts.
     - minor
     - Figures corrected. X is taken per corner from a fit of the output device.
     - the second-stage comments in the amplifier netlist; loop row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 0.7% sigma on each R2/R1, about one part in six misses the 1% gain limit, and the
       ac bench without mismatch cannot see it.
     - serious
     - R1 is four 10 kOhm units in parallel and R2 five in series, which puts each ratio
       near 0.2% sigma. A 50-sample mismatch run of the ac bench holds the gain within 1% at
       three sigma.
     - row gain_mismatch of the project's configuration.
   * - 2
     - The offset bench's alive check (OUT within 15 mV of VREF) rejects healthy samples beyond
       0.75 mV, so the row either fails a good design or cannot fail a bad one.
     - serious
     - The offset bench counts a sample alive when the reference current is in its window and
       OUT is within 200 mV of VREF, and prints vos_mv for every such sample. A missing sample
       fails the row.
     - offset row; tests/test_measure.py.
   * - 3
     - A signed model error passes the 3 dB row however optimistic the model is.
     - serious
     - hd3_error_db is defined as abs(model HD3 - transistor HD3).
     - model_hd3 row; tests/test_model.py (an error of each sign reads 2.5 dB).

Review of the layout plan
-------------------------

Once the first circuit had landed, the Layout section of the plan was read once more, with the
as-built netlists, benches and sign-off configuration. Each case below was worked through the
sign-off tool's fault runner and the kit's Magic generator.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Once a block is drawn, every row simulates its extraction, so a circuit fault planted in
       spice/ alone no longer reaches the run. A start-up fault would leave settling near 10 us
       and go uncaught, and the dead-reference test would fail CI.
     - serious
     - A circuit fault edits both views of its block, and for the network the one array table
       that both the netlist generator and the layout script read. Its build reruns
       ``make layout``. The dead-reference test simulates the schematic, since it tests the
       alive check and not the drawing.
     - tests/test_reference_off.py (with ``--schematic``). The network's netlist and drawing
       both come from layout/jarlin_rnet.table, the first checked by tests/test_rnet.py and the
       second by lvs of jarlin_rnet against that netlist. The [[fault]] entries r2a_four_units
       (the table) and startup_injection_off (the reference's netlist and script) of
       signoff/jarlin.toml, each rebuilt with ``make layout`` and caught on the extraction by the
       gain and startup rows.
   * - 12
     - The extraction renumbers devices, so the headroom bench, which reads
       ``@m.xdut.xamp.xnbias...[vds]``, would find no device and stop ``make test``.
     - minor
     - The headroom test and ``make headroom`` simulate the schematic. The amplifier and the
       reference are extracted with capacitance only, so their operating point is the same.
     - tests/test_headroom.py
   * - 13
     - A single 38 x 38 um MIM capacitor is clamped by the kit's generator to 30 x 30 um
       (1.8 pF against 2.9 pF). LVS fails on area, and a smaller Miller capacitor raises the
       crossover against the phase margin at ff_hot.
     - minor
     - The Miller capacitor is four 19 x 19 um units, written as four instances in the
       schematic and drawn as four units.
     - lvs of jarlin_amp (signoff/jarlin_amp.toml); pm row on the extracted netlist.

Review of the finished core
---------------------------

With every row of the specification signed off, the finished core was read once more, with the
extracted netlists, the run folders of the hd3, noise, loop and model benches, and hand decks at
the crossings. Four of its cases concern the core as it stands. The others concern the enable pin
and are taken with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Capacitance-only extraction hides the network's wire resistance, which sits in series
       with R1 (2.5 kOhm), where 25 Ohm is 1% of gain. Extracted with resistance, the network
       as first drawn gave R2/R1 = 19.957 (0.21% against the network row's 0.1%) and the
       whole circuit's gain fell from 19.970 to 19.928 at tt.
     - serious
     - The network is extracted with resistance in its own configuration and in the whole
       circuit's. Its wiring was redrawn so that every unit has the same terminal wiring and
       the tracks that carry R1's current are wide and short (Design notes, Layout).
     - ratio row of jarlin_rnet on the network extracted with resistance; gain and
       gain_mismatch rows of the whole circuit, which simulate the same extraction; the gain
       row of jarlin_macro on the macro extracted whole with resistance, its LVS against the
       blocks' schematics.
   * - 19
     - The model bench ran ngspice without the kit's compatibility settings, so its operating
       point stopped at ss_cold on the BSIM4 parameter check, and the design notes blamed
       .noise.
     - serious
     - The model bench writes the kit's two lines beside the thread count in each run
       folder's start-up file, and the model runs at every corner.
     - project row model_hd3_corners (the model's HD3 against the transistors within 3 dB at
       every corner); tests/test_model.py.
   * - 20
     - The worst HD3 sits at a crossing, not at a sign-off corner (1.71 V and 85 C, where the
       output PMOS has the least headroom), and the crossings had no HD3.
     - minor
     - ``make crossings`` runs the hd3 bench, and the datasheet states the worst HD3 over the
       crossings.
     - Crossings, hd3 column.
   * - 21
     - HD2 is larger than HD3 and was not reported.
     - minor
     - The hd3 bench prints HD2 and THD (second to ninth harmonic) beside HD3, and the
       datasheet states them at the three corners.
     - hd3 bench; tests/test_measure.py (known harmonics in both orders of size, and the
       bench settings' floor on every harmonic up to the ninth).

The enable pin
--------------

The same review read the plan for the enable pin against the built netlists and benches. Its four
cases below were taken along with the pin.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - A slow or mid-rail EN switches the clamps and the start-up at different thresholds. With
       PMOS clamps on the raw pin and the start-up on an inverter, an EN between about 0.8 V and
       1.1 V at ff_hot arms the injection while the PMOS gate clamp still holds, and tens of uA
       flow from VDD through the clamp and the injection for as long as EN dwells there.
     - serious
     - Each block takes EN into one Schmitt trigger and two inverters, and that one buffered
       pair (enable and disable) drives every clamp, the start-up's precharge and its series
       switch. The trigger's input devices are 8 um long, so that a mid-rail EN draws about
       2 uA a block.
     - enable_toggle at every corner, whose fifth case rises over 100 us with a 10 us dwell at
       VDD/2; the toggle bench prints the supply current during that dwell.
   * - 15
     - Blocking the start-up by pulling its gate line low costs the always-on pull-up's 0.4 uA
       to 0.85 uA for as long as the circuit is disabled, most of the 1 uA at ff_hot.
     - serious
     - The injection is blocked by a series switch (XNSTARTEN) and the gate line is held high,
       so the pull-up draws nothing. The network stays unswitched, and the datasheet states the
       VREF pin current in both modes.
     - disabled_supply at every corner, ff_hot the leakage corner.
   * - 16
     - The planned toggle pulses of 0.5 us and longer all end fully disabled, because the clamps
       empty the IBP line in about 0.1 us, and judging only the last wake-up lets a later pulse
       hide an earlier failure.
     - serious
     - Low pulses of 100 ns and 200 ns (the second one reaching only VDD/2) join the 2 us and
       20 us pulses, one rig a case, and the bench prints the worst wake-up.
     - enable_toggle.
   * - 18
     - A disabled current read from a trapezoidal transient just after the 400 uA step rings by
       1% to 6% for up to 100 us, 4 uA or more against the 1 uA limit.
     - serious
     - Gear integration, the current averaged over the last 20 us of 50 us disabled, and an
       operating point with EN low printed beside it by the same bench.
     - disabled_supply; the enable bench's disabled_op_ua figure.

The chopped input stage
-----------------------

One reader took the specification, the whole plan with its section on the chopped input stage,
and the built netlists and benches, and simulated nothing. All five findings were fixed in the
plan before the choppers were built. The ripple reduction loop is not built yet, so two of them
are covered only by what the plan holds for it, and signoff/pending lists them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The ripple loop's integrator had no defined state when the loop does not run: with CHOP
       low a held correction of up to 1.6 uA is an offset of up to 37 mV at OUT, no .op has a DC
       path for it, and a stopped CLK lets it integrate its own offset to full scale.
     - serious
     - The integrator is held at zero correction by a switch while EN or CHOP is low, and
       integrates only on the chopper's edges.
     - Not built yet: the ripple loop and the chop_toggle row are on the pending list. With
       CHOP low today, every existing row runs with the choppers in the path and holds.
   * - 23
     - Break-before-make phases at the folding nodes open the 20 uA branches at every edge and
       land 25 fC to 50 fC of one sign in o1.
     - serious
     - CH2 makes before it breaks, CH3 breaks for one gate's delay on phases of its own, and only
       CH1 keeps a gap of at least 2 ns. Both switch a few gates before CH1 closes, so the
       pair's correcting current keeps its sign through the gap (Design notes, The mirror's
       positional offset held the residual near 12 uV).
     - jarlin_clk's nonoverlap row at every corner, which also prints CH2's overlap and CH3's
       break (0.21 ns to 0.51 ns); chop_residual at every corner. chop_ripple, which the finding
       names, comes with the ripple loop.
   * - 24
     - With CH4 ahead of the sense transconductor the ripple loop's own offset reaches OUT one to
       one, 7.5 mV peak-to-peak at the worst of 20 samples.
     - serious
     - A sense stage of gain 20 or more ahead of CH4.
     - Not built yet: the ripple loop is on the pending list.
   * - 25
     - The chopped benches would not fit CI: at about 300 points a microsecond, 31 ripple runs of
       500 us cost 6 to 25 CPU-hours.
     - serious
     - A 20 us chopped deck timed before any row was written, and each chopped bench sized from
       it.
     - The timing in the design notes (Timing of the chopped deck). CI took 35 min 52 s on the
       first chopped landing, over the 30 minutes, and the pending list holds it.
   * - 26
     - Without mismatch a static CH3 changes nothing, and OUT against the bench's VREF carries
       8.2 uV of the bench's 10 Ohm, so chop_residual could neither see its fault nor its own
       figure.
     - serious
     - The residual is read as P - N over whole chopper periods, at every corner without
       mismatch and in 3 fixed-seed samples at tt.
     - chop_residual and chop_residual_mismatch; the planted fault ch3_static, aimed at
       chop_residual_mismatch. Both rows miss today and stand on the pending list with the
       fault, which reads about 150 uV against about 10 uV without it.

The built chopper, and the plan for the cascoded load and the ripple loop
--------------------------------------------------------------------------

Once the choppers and their clock had landed, one reader took the built stage (the netlists,
the design notes' attempts at the residual, a CI run with its run folders and hand decks on its
extracted blocks) and then the changed plan, by hand calculation only. The plan carries every
fix below. This section names what covers each finding today. The ripple reduction loop is not
built yet, so six of them are covered only by what the plan holds for it, and signoff/pending
lists the loop and the chopped start-up.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - A ripple loop of 10 kHz cannot settle in 50 us, and an integrator that takes its charge on
       the edges runs at half speed at CLK = 1 MHz, where it needs 99 us.
     - serious
     - Settling within 100 us from EN rising, the loop sized at CLK = 1 MHz for a time constant
       of at most 23.7 us.
     - Not built yet: the ripple loop and its rows are on the pending list.
   * - 28
     - Without mismatch the chopped offset is near zero, so the ripple and toggle rows would
       pass with the loop broken.
     - serious
     - chop_ripple, chop_ripple_settle and chop_toggle run with fixed-seed mismatch at every
       corner.
     - Not built yet: those rows come with the ripple loop.
   * - 29
     - Three copies of the circuit for 1.2 ms at a 2 MHz clock do not fit CI; chopped, the 50
       start-up samples would take about 13 CPU-hours.
     - serious
     - In CI only the 10 us ramp and the supply step run chopped; the 1 ms ramp and the mismatch
       start-ups stay CHOP low in CI and run chopped as a recorded make target.
     - The start-up deck now runs each ramp as its own transient of one copy of the circuit
       (Design notes, CI's CPU time). The chopped start-up is on the pending list and comes
       with the ripple loop, which must start from zero correction.
   * - 30
     - A square wave that decays as the loop settles biases each whole-period mean by
       A T / (4 tau), 4.8 uV of P - N for the worst sample.
     - serious
     - The residual and offset rows average over N + 1/2 periods with half-weighted ends.
     - Not built yet: without the loop nothing decays inside the window, and the averaging
       comes with the loop.
   * - 31
     - A mirror that tracks the output PMOS runs near 0.2 V of VDsat at ff_hot, so the first
       window of 0.15 V to 0.25 V of VSD had no margin; the unchopped cascodes' threshold
       difference moves the residual undivided.
     - serious
     - Mirror VSD near 0.3 V at ff_hot from a triode-referenced cascode bias fed from the
       reference, and cascodes sized for their threshold difference, with a line in the
       residual's budget.
     - The headroom bench at every corner (tests/test_headroom.py) and at the ten crossings,
       by hand on the schematic, at least 57 mV; the mirror's VSD is 0.33 V at ff_hot.
       chop_residual at every corner and chop_residual_mismatch. The mirror's drain conductance
       is 6 uS rather than 1 uS, so the cascodes are pfet_01v8 of 480/1 (Design notes, The
       cascoded load).
   * - 32
     - In the startup bench EN and CHOP rise with VDD, so a hold switch driven by EN and CHOP
       alone never holds the integrator at power-up.
     - minor
     - The integrator is held at zero also while the reference is not running.
     - Not built yet: comes with the ripple loop and the chopped start-up row.
   * - 33
     - A 0.4 V step at OUT leaves about 13 mV of ripple for some 30 us that no row sees.
     - minor
     - The transfer bench prints the ripple over the last periods of each step, and the
       datasheet states it.
     - Not built yet: without the loop there is no such ripple; it comes with the loop.
   * - 34
     - The residual's edge terms double at CLK = 4 MHz: 10.6 uV at tt against 7.6 uV at 2 MHz.
     - minor
     - The limit holds at 2 MHz; the chop bench also prints the 4 MHz figure and the datasheet
       states it.
     - The chop bench's second run at CLK = 4 MHz in the runs of chop_residual at every corner
       (residual_second_uv), in the README and the datasheet.
   * - 35
     - An integration window right after each edge integrates the loop's own settling with the
       wrong sign and runs the correction to full scale.
     - minor
     - The integrator takes the ripple at the end of each half period.
     - Not built yet: comes with the ripple loop and chop_ripple.
   * - 36
     - CI took 241 CPU-minutes, about 2 hours on 2 cores, before the ripple loop adds its rows.
     - serious
     - CI's CPU within 120 CPU-minutes before the ripple loop and 150 with it, printed at the end
       of every CI run, each bench's share in the design notes.
     - .ci/run's own CPU figure at its end, and the table in the design notes (CI's CPU time).
