Design review
=============

The plan was reviewed by reading and hand calculation against the specification, the locked limits and the kit's
models before any circuit was drawn. A second reading of the plan and the specification followed. Each fault found is
kept below with its failing case, severity, fix and the test or run that covers it. A test named as pending stands in
``signoff/pending`` until its part exists. The last table gives what the tests found at tt on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - An NMOS auto-zero switch passing vcm near 1.1 V is in weak inversion at ss_cold, so the top plate does not
       settle and a 10% conversion after a 95% one starts some 0.2 V off.
     - serious
     - Auto-zero transmission gate with pfet_01v8_lvt, and vcm at 0.68·vdd from a decoupled divider.
     - Comparator bench, ``autozero_residual_lsb`` at most 0.5 LSB 30 cycles after a full-scale step; the converter's
       95% then 10% sequence.
   * - 2
     - With a one-LSB raw step, any gain word more than 1/1024 from unity drops or doubles output codes.
     - serious
     - Span of 106.7 periods, so one raw step is 0.6 LSB and each output code holds one or two raw codes.
     - Logic test sweeping the gain word over ±6% with no missing output code; the model's dnl row.
   * - 3
     - A beta-multiplier current into a MIM ramp spreads from 0.46 to 2.0 of nominal, beyond the 5-bit trim.
     - serious
     - Ramp reference from a bias branch with a small spread, trim range over the spread with 20% to spare.
     - Ramp bench prints the chosen code and its distance to the nearer end; a search ending on an end code fails.
   * - 4
     - Starved delays scale as C·vdd/I, so the Vernier step leaves the ±30% stop trim at ss_cold and ff_hot.
     - serious
     - Both lines starved from a vdd/R current, stop trim linear in delay in steps of at most 4%.
     - Vernier bench prints the chosen code and the step at each code; vernier_span at three corners.
   * - 5
     - The edge detector of the dissertation clears on the comparator falling, which happens at the ramp reset before
       the thermometer is read, so every conversion reads F = 0.
     - serious
     - Set-only start latch cleared by vrst alone; t read at stop + 4 and the ramp reset at stop + 5.
     - Converter codes not all on multiples of 16 raw codes; Vernier bench ``hold_ok`` after 30 cycles.
   * - 6
     - Regular-threshold sampling gates have a dead zone near 0.8 V to 1.0 V at 1.62 V and -40 C.
     - serious
     - Low-threshold transmission gates, on-resistance under 10 kΩ over 0.2 V to 1.31 V.
     - Sampler bench, largest on-resistance of each gate; a converter run at 0.85 V to 1.0 V at ss_cold (pending,
       crossings).
   * - 7
     - The first frame starts within 1 µs of enable while the bias may take 2 µs to settle.
     - serious
     - The sequencer waits 600 cycles after en and after any bias restart, with valid low.
     - Logic test of no valid before 600 cycles; the converter bench converts after the wait.
   * - 8
     - About 150 ungated flops draw 0.77 to 0.9 mA at 200 MHz, and d_cosim hides this current from ngspice.
     - serious
     - Clock gating with dlclkp cells, and the logic's current from OpenSTA added to the supply figure.
     - supply_current row.
   * - 9
     - The noise budget used the 0 dBFS allowance and underestimated the ramp source noise.
     - moderate
     - Budget at -0.5 dBFS, 6 pF ramp capacitor, ramp noise from a .noise run in the model.
     - Model bench, ramp and sampled noise from .noise; sndr row and the comparator_noise stretch row.
   * - 10
     - The model had no edge-detector delay near a clock edge, where every period joint lies.
     - serious
     - The Vernier bench sweeps within two steps of each joint in 20 ps steps, and the model uses that transfer.
     - Vernier bench ``joint_error_ps``; the model takes edges 1, 2, 15 and 16 located at the ports; dnl and inl
       rows.
   * - 11
     - The Vernier rows were judged on schematics, with no drawn block, so an LVS error or wires that slow one line
       more than the other would pass unseen. The second reading of the plan found the same fault again.
     - serious
     - The Vernier and its starving bias are one drawn cell, whose extracted netlist feeds the vernier, converter and
       model benches, with a configuration of kind analog for DRC, LVS, extraction and span.
     - Pending: ``vernier_layout``, ``vernier_analog_config`` and ``extracted_in_converter``.
   * - 12
     - A vdd/R current through an nfet_01v8 diode spreads the untrimmed step from 0.80 to 1.31, outside ±25%.
     - serious
     - Wide nfet_01v8_lvt diode, and the code range placed over the spread with a code to spare at each end.
     - Vernier bench ``code_margin`` at the three corners; the crossings run (pending).
   * - 13
     - The same term gives the span about -0.28/V of supply, so one trim at 1.8 V leaves 4.9% at 1.62 V.
     - serious
     - The lvt diode brings this to about -0.16/V, and a drift target records what a single trim leaves.
     - Pending: ``drift_target``.
   * - 14
     - With unequal stage currents, equal wire lengths do not cancel, and 0.4 fF of wire error moves the step 6.7%.
     - serious
     - Equal current per stage, the start line slowed by added load, per-line wire estimates in the schematic.
     - Untrimmed step on schematic and extraction within 5% (pending, layout).
   * - 15
     - Command benches that probe inner line nodes find no such vector in the flat extracted netlist.
     - serious
     - Vernier figures measured at the block's ports as code edges against the start-to-clock interval.
     - Vernier bench on the schematic now, and on the extraction once drawn.
   * - 16
     - The drawn block, with its mismatch samples in the analog configuration, takes CI past 30 minutes.
     - serious
     - The analog configuration holds DRC, LVS, extraction and span only.
     - CI time per configuration, recorded in the design notes.
   * - 17
     - A code step that scales with the corner needs 25·(k_max/k_min − 1) intervals to stay within 4% of the step,
       13.7 for the first cut's 0.91 to 1.41, against 13 with a code kept at each end.
     - serious
     - lvt inputs and single-unit starve devices narrow the untrimmed spread, and the code window is placed over it.
     - Vernier bench prints ``mid_step_ps``, ``stop_code`` and ``code_margin`` at each corner and in every mismatch
       sample; the crossings run.
   * - 18
     - Bypass switches of a few kΩ at ss_cold shrink the code's segments unequally, and segments at the diode end
       sit in the switches' dead zone, so a code can read below its neighbour.
     - serious
     - Segments at the vdd end, bypassed by W=40 µm lvt pfets, built from one 2.9 kΩ unit.
     - Vernier bench ``code_step_pct`` (at most 4%) and ``code_order`` (1) from the step at every code.
   * - 19
     - Widths taken from one set of ordered edges cannot be negative, so ``vernier_step_positive`` could not fail.
     - serious
     - Each width is the lower bound of an edge less the upper bound of the one before.
     - ``test_least_step_of_an_empty_code_is_negative`` in the Vernier tests.
   * - 20
     - The CPU budget described a bench that already bisects, and the Vernier's 27 runs alone would reach 300
       core-minutes with the extraction.
     - serious
     - A mismatch sample stops after the trimmed edges, found to twice the tolerance; the converter transient runs
       with gear at a 0.5 ns step.
     - CPU time of every bench in ``doc/runs.rst``.
   * - 21
     - A new code settles through the starving gate node in about 100 ns, so a code changed every frame measures a
       mixture of codes.
     - serious
     - The Vernier bench runs each code in a transient of its own, from an operating point at that code, so no
       frame follows a code change. A schedule that mixes codes waits 150 ns after each change. The converter writes
       its trim 3 µs before the first start.
     - ``test_schedule_settles_a_new_code`` in the Vernier tests. The step at one code reached from both neighbours
       is not compared, because no bench changes the code within a transient.
   * - 22
     - Each stage's single W=5, L=0.5 starve device runs near weak inversion, where 3 mV to 4 mV of threshold
       mismatch moves its current by about 10%, so the least code width under mismatch fell to −36 ps at
       ss_cold. A longer channel brings back the charge sharing at the virtual rail.
     - serious
     - Keep the unit and reach gm/ID of at most 10 /V by current density, about 60 µA at tt. Not built yet.
     - ``make bias-match`` over the stage devices, and rows on a stop stage with doubled branch resistance and on
       the starving gate nodes' kick in a frame. Not built yet (vernier_step_positive stays pending).
   * - 23
     - A code unit of 4% cannot cover the trimmed codes' spread under mismatch, and the change per code grows 1.5
       to 1.7 times from the low codes to the high ones.
     - serious
     - Even the change per code, run the Vernier crossings, then size the unit to fit corners, crossings and
       samples with a spare code at each end. Not built yet.
     - The Vernier bench's step at every code at each corner (vernier_code_step, pending) and a crossings target
       (crossings_vernier_converter, pending).
   * - 24
     - No 200 MHz frame shows every stage's free delay, and readings taken only beside predicted edges never fall
       between two edges that cross.
     - serious
     - Free stage delays from a transient with the clock held, probe names from the netlist given; brackets of the
       predictor's measured error, at least one reading inside every code. The free-delay predictor feeds the
       model; a mismatch sample built on it was tried and not kept, because the predictor missed inner edges by
       up to 245 ps under mismatch (design notes).
     - ``tests/test_vernier_free.py`` for the free delays and the probes resolved from a netlist; the bench's
       own search keeps every edge bracketed from both sides.
   * - 25
     - The CPU split does not fit what the benches must do: 27 Vernier runs and six converter runs on the
       extraction would take 230 to 260 core-minutes.
     - serious
     - A Vernier frame in a transient of its own from the operating point, with the clock only around the launch,
       KLU and device bypass, a stop-code search that steps on from a span past the period, and mismatch samples
       that bracket every edge to 80 ps and only the narrowest code to 40 ps. A converter sample converts the
       trim points and the midscale input alone, and the logic flow runs once for the flow bench and the
       converter. A shorter read, a mismatch sample on the predictor, bypass in the converter and a looser
       truncation tolerance were tried and not kept (design notes). The extraction is not yet in the models
       configuration.
     - CPU time of every bench at each corner, and CI's CPU time, wall time and ``nproc``, in ``doc/runs.rst``.
   * - 26
     - vcm at 0.68·vdd with the ramp starting at vss puts the top plate about 0.1 V below vss for a 1.2 V input at
       1.62 V.
     - serious
     - The ramp resets to a floor of at least 0.16 V and the window shrinks to match. Not built yet.
     - top_plate_low at every corner (pending at ss_cold).
   * - 27
     - Edges 2 to 15 hold 13 codes, so on the alternating drawn line 16/13 of their distance read tt as met.
     - serious
     - Not built: a span over an even number of codes; drawn span and DNL stated failing.
     - vernier_drawn_span, pending.

What the tests show now
-----------------------

From ``signoff sim signoff/alkvern.toml BENCH --corner CORNER --samples 0`` on the schematics, the drawn cell's
configuration on the extraction, and the logic tests in Icarus (``doc/runs.rst`` names each run):

======  =====================================================================================================
No.     Result
======  =====================================================================================================
1       Auto-zero residual 0.067 LSB at tt, 0.248 LSB at ss_cold and 0.058 LSB at ff_hot. In the converter the
        10% conversion follows the 95% one and reads its due code within 1 LSB at every corner.
2       The logic test sweeps the gain word over ±6% and finds no missing output code. The model's DNL is
        0.563 LSB at tt, 0.625 LSB at ss_cold and 0.687 LSB at ff_hot (model bench, CI's run on 430fed9) on the
        schematic Vernier's edges; with the drawn Vernier it fails at ss_cold and is at its limit at tt.
3       Ramp code 12 at tt, 14 at ss_cold and 8 at ff_hot, each at least 8 codes from an end (CI's run on 430fed9).
4, 18   The stop code moves the step by 14 ps to 27 ps a code and it falls at every code, but by up to 5.5% of
        312.5 ps at tt, 6.3% at ss_cold and 8.5% at ff_hot (CI's run on 430fed9), which stays open.
5       The converter's raw codes are not on multiples of 16, and the Vernier bench finds t[17:0] and stop held
        for 30 cycles at all three corners.
6       Largest on-resistance 7.69 kΩ at ss_cold, under 10 kΩ. The ss_cold converter run at 0.85 V to 1.0 V is
        not run.
7       No valid within 600 cycles of en in the logic test. The converter converts after the wait.
8       The logic's current from OpenSTA on the routed design with its SPEF is 0.596 mA on the recorded frame
        at tt, and the supply current at tt 0.762 mA (converter bench, CI's run on 430fed9).
9       Comparator noise 0.082 mV rms at tt, estimate from .noise. The ramp noise from .noise is 0.232 mV rms
        at tt and 0.262 mV at ff_hot, still over its 0.15 mV share, and the model's SNDR is 57.47 dB at tt,
        57.74 dB at ss_cold and 56.79 dB at ff_hot (CI's run on 430fed9).
10      The joint is resolved to 20 ps. Its largest error is 77.1 ps at tt, 220.9 ps at ss_cold and 137.7 ps at
        ff_hot, which stays open at ss_cold. The model's INL is 0.737 LSB, 1.305 LSB and 1.328 LSB at the three
        corners (CI's run on 430fed9).
11      The Vernier is drawn, DRC clean and LVS matched, and its configuration of kind analog runs in CI. The models
        configuration still simulates the schematic.
12, 17  Stop code 6 at tt, 10 at ss_cold and 6 at ff_hot, each at least 5 codes from an end. In CI's run on
        430fed9 every mismatch sample trimmed, and at ss_cold samples 1 and 6 read least code widths of −20.0 ps
        and −36.1 ps, so the branch mismatch stays open.
13      The drift of one trim is within 2 LSB at the supply ends and up to 128 LSB at the temperature ends, from the
        ramp slope, which stays open.
14, 27  The schematic carries the middle slice's extracted wire. On the extraction the span from edges 2 and 15
        reads 4.955 ns at tt (code 5) and 5.064 ns at ff_hot (code 8) in CI's run on 430fed9, but those 13 codes
        alternate in width, so the row fails at tt. At ss_cold the counts skip and fall back and the span is
        4.706 ns. Both stay open.
15      The Vernier bench measures at the ports and runs on the extraction in the drawn cell's configuration.
16      CI's wall time and CPU time are in ``doc/runs.rst``.
19      A synthetic table with one empty code gives a negative least width.
20      A Vernier frame now costs about 1.7 s of CPU on the schematic with eight runs at once, against 6.5 s to
        11 s. The same frames took 149 to 180 core-minutes of CI in five runs (430fed9 to 9d14b85), so the 160 of
        a 2-core machine are not held (runs).
21      No bench changes the stop code within a transient.
22, 23  Not built. The least code width under mismatch reads −36.1 ps in one ss_cold sample, and one code moves
        the step by 5.5% to 8.5%.
24      The free-delay predictor feeds the model. Its inner edges lay up to 140 ps from the searched ones at
        ff_hot and up to 245 ps in ss_cold samples (design notes), so the Vernier bench keeps its full search.
25      CI's run on 430fed9 took 180 core-minutes on 8 cores in 33 min 7 s, with the Vernier's 27 runs 64 and the
        converter's six 85 (runs), against 495, 295 and 132 on 5429f83. The same benches took 149, 55 and 67
        on e899360 in 27 min 52 s, 171, 66 and 75 on 1e50e15 in 30 min 9 s, and 168 on 9d14b85 in 30 min 26 s.
26      Not built. top_plate_low stays open at ss_cold.
======  =====================================================================================================
