Design notes
============

Each design failure met while building the converter is kept here with its cause and fix.

Conversion logic
----------------

Gated flops unknown after reset
   When rst_n starts low with no falling edge, as in Icarus and in d_cosim, flops behind a stopped clock gate stayed
   unknown, so the trim registers were x and the ramp slope was wrong. Every clock gate is now also enabled while
   rst_n is low, so a clock edge resets its flops.

Decode and correction missed 5 ns
   The first cut decoded F in one cycle and did a 14-bit add in each correction step, and missed by 4.5 ns at ss and
   100 C in a hand timing of the Yosys netlist in OpenSTA. The bit count of t is now split over two cycles, the binary
   count and 17 - F are registered first, the shift-add is carry-save with raw - offset taken one bit a step, the
   final add is split into two halves, and the Gray counter increments on the Gray code with a parity flop.

Half-cycle paths from the falling-edge stop flag
   Paths from the stop flag, which is sampled on the falling edge, into the control and correction flops failed. The
   window flag and a rising-edge copy of the stop flag are now registered. Without a stop the ramp is reset at cycle
   180, and a stop after cycle 178 is ignored.

Ripple carries from the default mapping
   Yosys's default abc script for a Liberty maps for area, and a bare 7-bit adder took 4.78 ns at ss and -40 C. A
   delay-oriented abc script with buffering and sizing brings it to 2.3 ns.

Late trim writes
   A write in cycle 199 landed a frame late, because the shadow and live registers loaded on the same edge. A bypass
   into the live register mends it.

Front end
---------

Comparator mirror out of headroom
   A pfet_01v8 mirror needs 1.17 V to 1.28 V of source-gate voltage at 5 µA to 15 µA, which left the drain of the
   input device at 0.52 V and the vcm device in triode, so the loop gain was 10.5 dB. Low-threshold mirrors in the
   comparator and the bias core raise that drain to 1.01 V and the gain to 34 dB.

Comparator noise band
   With only wiring at the preamp output the input noise was 0.18 mV rms. A 100 fF MIM there narrows the noise band
   to 0.093 mV at 93 degrees of phase margin, at the cost of comparator delay, which the offset word takes out.

Ramp mirror in triode
   A self-cascode mirror with a shared gate gave 1.7 MΩ, because its upper device sat in triode in strong inversion.
   It was replaced by a cascode whose gate sits 60 mV below the top gate.

Ramp reference spread
   A Vgs/R cell with a long low-threshold device in strong inversion spread iramp by -19% to +21% over the corners. A
   wide nfet_01v8 in weak inversion makes Vgs follow the resistor and the capacitor, and the trimmed codes became 14,
   15 and 11 at tt, ss_cold and ff_hot.

Ramp trim not monotonic at ff_hot
   The current fell from code 7 to code 8 because minimum-length switches leaked into the reference node. Switches of
   1 µm length mend it.

Bias current while disabled
   With bias_en low the bias drew 3.4 µA at tt and 6.8 µA at ff_hot, because leakage lifted the gate node of the
   Vgs/R cell and started it. A pull-down on that node brings the off current to 1.3 nA at tt and 246 nA of junction
   leakage at ff_hot.

Ramp output resistance
   The plain cascoded source gave 25 MΩ at tt and 7.7 MΩ at ss_cold against 50 MΩ, because at 1.62 V the two PMOS
   had only 0.31 V between them. The legs now share one cascode whose source is held at the reference drain voltage
   by a small amplifier, and the top devices are W=8 L=2 units. The output resistance is 510 MΩ at tt, 86 MΩ at
   ss_cold and 289 MΩ at ff_hot (ramp bench, schematic).

Ramp current settling after enable
   The reference gates carried about 30 pF fed by 4.3 µA, and the ramp current took 5.1 µs at tt to reach 0.1% of
   its final value, beyond the 3 µs wait before the first frame. Units of a quarter of the gate area bring it to
   1.56 µs at tt and 1.99 µs at ss and 85 C. The bias bench keeps this as the row ramp_settle.

Slow trim legs at ss_cold
   The first leg switches were pfet_01v8 with 0.92 V of source-gate voltage at ss_cold, so the leg gates charged
   through megohms and the ramp current still crept at 10 µs. Low-threshold transmission gates switched them next,
   and the legs are now switched at their drains (Ramp noise, below).

Switch leakage at ff_hot
   Low-threshold gates of W=1 L=0.5 leaked from the parked leg gates into the reference node, and the step from code 0
   to 1 grew to 5.07%. Gates of W=0.5 L=1 brought it back under 5%. These gate switches have since gone.

Ramp noise
   The ramp noise from .noise, weighted by the 600 ns integration, was 0.315 mV, 0.319 mV and 0.353 mV at tt,
   ss_cold and ff_hot against a share of 0.15 mV, and the model's SNDR missed 56 dB at ff_hot (55.65 dB). The
   reference diode M1 gave about 44% of it, because the mirror gain of 2.6 multiplies its channel noise. At ss_cold
   the leg gate switches were barely on at a 0.92 V gate, and their resistance against 0.64 pF of leg gate put a
   pole near 1 MHz, inside the band, for another 27%. The reference now carries three times the current through a
   diode three times as wide, the bias reference device is W=60 L=0.3 for less flicker noise, and the legs are
   switched at their drains by pfet_01v8 switches sized with each leg, so the leg gates stay on the reference. The
   ramp noise is now 0.232 mV, 0.198 mV and 0.262 mV, and the model's SNDR 57.44 dB, 57.76 dB and 56.60 dB
   (model bench on the schematic, signoff sim at each corner). Three other cuts failed. Wider low-threshold gate
   switches (W=4 L=0.35) leaked at ff_hot, so code 0 fell 46% and the largest step grew to 11.5%. Mirror units of
   W=4 L=4 cut the noise to 0.210 mV but left the cascode 90 mV, and the output resistance fell to 42.9 MΩ at
   ss_cold. Units of W=5.4 L=3 raised the bow at ff_hot to 0.267 LSB. A filtered bias line was not tried, because
   its resistor's kT/C lands on the gate and would need over 46 pF to beat M1.

Converter transient too slow
   The first converter transient ran about 4 ns of circuit time a second, so 8 µs took half an hour. ngspice cuts
   trtol to 1 when code models are present, and the d_cosim logic and its bridges are code models. The deck sets
   xtrtol=7 and the KLU solver, which brings a 400 ns piece from 80 s to 29 s.

Ramp bow
   With the boosted cascode the ramp's slope still fell by 2% between 0.05 V and 1.3 V at tt, although its DC
   output resistance was 510 MΩ, so the midscale conversion read 1 LSB to 2 LSB low after the two-point trim. Runs
   with parts of the load removed in scratch copies showed that most of it scales with the cascode's width (its
   bias-dependent overlap and edge capacitance), and about 0.5 LSB comes from the sampler's conversion gate as its
   pfet turns on. The cascode is now 200 µm at L=0.5 with shared drains, and an n+ junction from vss to the ramp,
   whose capacitance falls as the ramp rises, cancels the rest at tt (-0.15 LSB). It over-corrects at ff_hot
   (+1.21 LSB) and under-corrects at ss_cold (-0.29 LSB), so the row stays open.

Ramp bow at ff_hot from auto-zero leakage
   The +1.2 LSB bow at ff_hot came from the comparator's lvt auto-zero pfet (W=1, L=0.35), which leaked from the
   preamp output into the floating top plate by an amount that depends on the input. Scratch decks that removed the
   comparator, then that device alone, brought the bow to -0.21 LSB and -0.09 LSB. A W=0.42, L=1 device gives
   -0.10 LSB at ff_hot, at the cost of auto-zero margin at ss_cold (51 degrees).

Ramp bow at ss_cold from the conversion gate
   The channel of the sampler's conversion pfet forms as the ramp passes its threshold and slowed the upper ramp by
   -0.41 LSB at ss_cold. A W=4 pfet in place of W=6 gives +0.173, -0.151 and +0.167 LSB at tt, ss_cold and ff_hot,
   and raises the largest conversion-gate resistance to 7.69 kΩ at ss_cold. The margins are 0.03 LSB to 0.05 LSB,
   and three crossings miss the row (``signoff/pending``).

Preamp gain at high icmp
   The preamp gain fell to 29.1 dB at ff, 1.62 V and 85 C, where the tail takes 1.44 times its typical current. A
   W=8, L=2 mirror load keeps W/L and gives 31.8 dB there, now a row of its own.

Ramp output resistance at low supply and heat
   At ff, 1.62 V and 85 C the cascode and its source share 0.31 V, and the boost amplifier's gain falls to 30.7 dB,
   so the output resistance is 31 MΩ. A longer boost mirror load (L=16) did not help. This is open.

Ramp slope over temperature
   One trim at tt leaves -128 LSB at -40 C and +101 LSB at 85 C, because the ramp current moves by about -0.16 %/K.
   CI trims at every corner, so only the drift target shows it. This is open.

Bow misread with a fixed input
   A ramp run with the input held at one level sees the comparator's load change after it trips as a bow, and read
   -2.2 LSB where one run per input, as a conversion does, reads -1.41 LSB. The ramp bench applies each input on
   its own run.

Narrow cascode out of headroom
   Cutting the cascode to 80 µm at L=1 dropped the output resistance at ss_cold to 10.7 MΩ. 200 µm at L=0.5 keeps
   W/L at 400.

Converter
---------

Top plate outside the rails
   At each frame start the bottom plate jumped from the reset ramp to the new input while the auto-zero gate was
   open, and the top plate reached -0.17 V and vdd + 0.18 V at tt. Now az closes five cycles after the stop, the
   bottom plate rides the ramp to about 1 V before conv opens, and the core tracks with az closed through the bias
   wait, which gives 0.079 V to 1.452 V at tt. At ss_cold the top plate still reaches -0.048 V at conv rise of the
   95% frame, because vcm = 0.68·vdd is 1.093 V there, below a 1.15 V input. No order of the controls removes it,
   so vcm or the ramp start must move. This is open.

Converter operating point in a mismatch sample
   In mismatch sample 3 at tt the converter transient's operating point did not converge, ngspice fell back to a
   transient operating point, and the bench refused the run because that leaves the latches undecided. The
   supplies now ramp from 0 over 5 ns and the transient starts with uic, so the bias starts up inside the logic's
   own 3 µs wait while vrst and ramp_rst hold the line and the ramp reset. Samples 1 to 3 read 0, 0 and 1 LSB at
   midscale, and the nominal run's six raw codes did not move (converter bench, signoff sim at tt, schematic).

Converter transient cost
   The 200 MHz clock sets the time points. After each 50 ps clock edge ngspice restarts at about 5 ps and doubles
   the step at most each time, so an edge takes about 20 points and a cycle about 43, and the 3 µs bias wait costs
   as much a microsecond as the frames. Matrix load takes about four fifths of the CPU time, at about four Newton
   iterations a point over 4,103 equations. reltol of 2e-3 and xtrtol of 14 left the point count and the CPU time
   as they were, and a 1 ns step was slower and moved the midscale raw code by 3, so the options stay as they
   were. The cuts are elsewhere: a mismatch sample converts the trim points and the midscale input alone, and
   the logic flow that the tt run needs for its routed netlist runs once for the flow bench and the converter,
   keyed by a hash of the RTL and the flow's files.

vcm's shift at the trip
   vcm moved by 0.517 mV, 0.468 mV and 0.556 mV between the end of auto-zero and the trip at tt, ss_cold and
   ff_hot (CI's run on 5429f83), over the 0.488 mV of half an LSB. At ff_hot, halving the divider's resistors
   brought it to 0.390 mV at 6 µA more supply current, and doubling the decoupling capacitor to 4 pF brought it to
   0.322 mV with every other converter figure as it was (converter bench by hand at ff_hot, schematic), so the
   kick is not a steady current into the divider alone. The capacitor is doubled. vcm then settles within 1% in
   1.36 µs, 1.64 µs and 1.10 µs from start-up (bias bench), the slowest of the bias outputs but inside the 2 µs
   row and the logic's 3 µs wait.

Device bypass in the converter
   Bypass, which cuts a quarter of a Vernier frame's CPU time with the latch outputs within 3 ps, cut the converter's
   transient by 39% but grew its raw span by 1.5%: the midscale error went from 0 to 1 LSB and the model agreement
   from 3 to 20 LSB at tt. A device whose terminals move less than the tolerance a step is not evaluated again,
   and the ramp moves by about 1 mV a 0.5 ns step. The converter keeps every device evaluated.

Converter clock without breakpoints
   A sine clock squared by a kit buffer sets no breakpoints, so ngspice stepped over its edges, and the bridge into
   the logic saw periods from 4.74 ns to 5.28 ns. A pulse source of zero pulse width, meant to mark the edges, set
   no breakpoints either. A triangle marker with a corner 25 ps ahead of each edge held the period to 3.8 ps rms,
   but took 8% more iterations. The clock stays a pulse source.

Upper-case run folders
   ngspice lowers the case of a d_cosim model's sim_args, so a converter run in a folder named with capitals could
   not open its compiled logic. Run folders are named in lower case.

Arm a period later
   CI's run on 5429f83 left 4.9992 ns at ss_cold from the comparator's last pulse, after the bottom plate's switch
   in the frame that follows an input above the span, to arm at cycle 36, against the row's 5 ns. Arm and the
   Vernier's reset were moved to cycle 37, which the logic bench and the reset test passed, but the flow then
   missed setup by 0.256 ns at the slow corner on the correction's carry path (partial_carry to partial_sum),
   whose slack had been 0.176 ns with the same constraints. Arm is back at cycle 36 until that path has room.

Flow failure test met a finished flow
   With the flow shared through a folder named by the hash of its sources, the test that a failing flow script is
   reported found the real flow already finished under build/ and passed nothing through the script, so it failed
   only where a flow had run before it. The script's own text is now part of the hash, and the test gives the
   cache a folder of its own.

Trapezoidal ringing
   Trapezoidal integration rang at alternate time steps after every clock edge. Gear removes the ringing at the same
   CPU time and keeps the trip within 45 ps when the step is halved, so the converter runs gear at 0.5 ns.

Vernier
-------

Always-on keepers
   Long-channel keepers loaded the start line and fought the starved edge, and a latch cut mid-edge sat at 0.7 V for
   more than 17 ns because a weak keeper resolves slowly. The keepers are now switched by the pair's own stop nodes,
   on only in hold, at minimum length.

Keeper against the reset device
   After the reset devices were widened, a latch cut mid-edge could be held half-way by the next stage's reset device.
   The hold keepers were widened to W=1.

Slow reset of the start line
   Minimum reset devices on the loaded start nodes took about 7 ns to clear 18 stages, so the next start ran into a
   half-reset line. The reset devices are W=1.

Edge-detector reset
   The keepers on the enable and stop nodes were as strong as the reset devices, so vrst did not clear them and a stop
   launched with no start. Keepers of L=1 and reset devices of W=0.84 mend it.

Starving bias settling
   The starving gate node carries about 3.4 pF, so the lines take about 100 ns to reach speed after bias_en. The
   converter's 600-cycle wait covers this, and the Vernier bench holds bias_en high from the operating point.

Start-to-stop offset
   The start path was about 0.5 ns faster than the stop path, so an edge just ahead of a clock edge read F = 0. A
   leading stop slice of two stages and a smaller stop driver move it back into the line.

Vernier readings not repeatable
   The default truncation-error control moved the delays of the slow starved edges by up to 25 ps from one frame to
   the next, so F edges could not be located. The Vernier bench runs with trtol=1, which costs about 1.6 times the
   time points.

Vernier span blind above 5.0 ns
   Edge 16 sits at the period end at tt, so spans just above the target read as infinite and the search stopped at a
   low code. The span is now taken from edges 2 to 15, scaled by 16/13.

Vernier step spread beyond the trim
   Each stage's delay is partly set by its regular-threshold input device, and the low-threshold diode sits at
   VGS 0.54 V to 0.59 V rather than 0.4 V, so the untrimmed step spreads over 0.91 to 1.41 of typical. Wider trim
   units (0.57 µm) and a larger start-line load put tt at code 12 and ss_cold at code 2, but ff_hot needs about code
   14 and the search ends on code 15. This stays open.

Stop line slow at ss_cold
   At about 1 ns a stage the last latch settles some 18 ns after the launch, close to the logic's read at stop + 4
   periods. The Vernier bench reads at stop + 5 periods with 35 ns frames, and the hold check starts at the logic's
   own read.

Edge-detector offset moves with the corner
   The leading stop slice delays the stop by two stop stages, and that delay against the step differs between
   corners, so edge 1 is 0.37 ns after the clock edge at tt and ahead of it at ss_cold. The bench accepts edges 1 and
   16 outside the period. The circuit is not mended yet.

Charge sharing in the starve devices
   With four W=5 starve devices in parallel, the node between the input device and the starve devices held some
   10 fF at vss, and each stage output shared its charge into it before the starved current took over. Doubling the
   bias resistor then slowed a stage by only 18%, so a resistor code could not trim the step. Single-unit starve
   devices (W=5, L=0.5) and diodes of the same size make the delay follow the resistor (306 ps to 512 ps a stage for
   a doubled resistor).

Enable switch at the diode end
   The nfet enable switch between the bias resistor and the lvt diode dropped 0.35 V at ss_cold, with its source
   near 0.63 V, and halved the starving current there. The enable switch is a pfet at the vdd end.

Odd and even code widths
   Each latch's reset device is unstarved and fights the starved edge until its gate has nearly reached the rail,
   so the n and p halves of a stage switch at different points of their input's swing. With equal loads the n-half
   codes were twice as wide as the p-half codes at tt and five times at ff_hot. Narrow reset devices (W=0.42) and
   the start line's added load moved from its n half (L=0.5) to its p half (W=1.2, L=2.0) balance tt to within
   about 100 ps at a 100 ps sweep. ff_hot still alternates between about 100 ps and 500 ps. The widths stay
   positive, but the alternation is a DNL term for the model, and is open.

Span from an odd number of codes
   The span is 16/13 of the distance from F edge 2 to F edge 15, and those edges hold 13 codes, one more of one
   stage kind than of the other. On the drawn line the two kinds alternate in code width far more than on the
   schematic, so that reading is not sixteen mean steps: the drawn span at tt (4.955 ns at code 5, CI's run on
   430fed9) had been given as met, and the stop-code search, which uses the same reading, may settle a code
   early there. The documents now give the drawn span as failing at tt and the ff_hot figure as resting on edges
   2 and 15 alone. A span over an even number of codes is not built.

Start-to-stop offset across the corners
   With the leading stop slice gone, edge 1 sat 0.45 ns after the clock edge. The start now first passes a
   stop-line slice and the stop a start-line slice, which launches the stop two trimmed steps late at every corner.
   Without the latch enables that every stop slice drives, the start's lead slice was fast and the shift came to
   3.5 steps. A dummy latch on its nodes brings it to about 2 steps. At the trimmed codes the least margin of edges 1
   and 16 inside the period is then -20 ps at tt, 54 ps at ss_cold and 33 ps at ff_hot, so the corner spread of the
   latch's decision point uses up the 0.31 ns window. The bench reports it as ``edge_margin_ps``. With the
   drawn wire on every stage and the shorter bias resistors the margins are 70.6 ps, 22.1 ps and 54.3 ps at tt,
   ss_cold and ff_hot (CI's run, schematic), so the row is met.

Clock as a piecewise source
   A clock written as one pwl source over many frames stopped launching the stop after some 30 frames, because
   ngspice cut the long alter line. The bench clock is a pulse source again, since the bursts had saved no CPU
   time (3.4 s a frame either way).

Search stalled at crowded edges
   Under mismatch at ff_hot the counts jumped from 0 to 3 within 0.08 ns of the clock edge, and the bracket of
   edge 2 was split where the counts placed it, 83% of the way up, so it shrank by only 17% a run and was not
   resolved in 10 runs. A split is now held to the middle half of its bracket and halved once one end has moved
   twice running. The same sample, rerun by hand on the earlier resistor lengths, then trimmed at code 12 with a
   least code width of 65 ps.

Counts that fall back
   At ss_cold a start 0.12 ns to 0.13 ns ahead of the clock edge read F 4 to 6 where 1 or 2 was due, so the
   brackets crossed and the bench stopped with no figure. An edge whose readings cross now keeps both bounds, and
   the least code width is taken from the extreme bounds, so such a sample reads a negative width. The cause in
   the circuit, the start detector's launch near the clock edge at ss_cold, is open (vernier_joint_error, and the
   drawn span at ss_cold).

Operating point of a mismatch sample
   In the third converter sample at tt the operating point of the conversion transient did not converge, and
   ngspice fell back to a transient operating point, which the bench refuses because it leaves latches undecided.
   The converter now starts from a ramp of its supplies instead (Converter operating point in a mismatch sample,
   under Converter).

Free stage delays against the race
   The converter model takes its Vernier edges from ``python3 -m alkvern.vernier_free``. One transient holds the
   clock low for 20 ns after the start, so the start runs the whole start line and the stop then runs the whole
   stop line, and the stage delays are read at the 50% crossings of the line nodes. The nodes are found in the
   netlist the bench is given. Stage j is the input of the inverter that drives t<j>, and its stop node is the
   enable in series with that stage's starved half. At tt code 6 these free delays give a span of 4.68 ns, against
   5.045 ns from the Vernier bench's fully searched edges. The cause is that a stop trailing the start closely
   runs faster than a free one. In a frame caught at stage 11, the odd stop stages of the last four stages before
   the catch were 60 ps to 90 ps faster than free, and the stop's lead slice was about 60 ps faster. Free delays
   alone also alternate between steps of about 0.20 ns and 0.42 ns, far more than the located edges do. The
   predictor therefore adds the gain of each stop stage at its lead, taken from two frames caught near the end of
   the line, and one latch offset per stage parity, set by the located edges 2 and 15. The stop-code search adds
   the span correction measured at the code it reaches, and searches once more if the code moves.

   Run through ``signoff sim``, the search chose the codes of the Vernier bench in CI's run at all three corners:
   6 at tt, 10 at ss_cold and 6 at ff_hot, with spans of 5.027 ns, 5.012 ns and 5.070 ns. At tt the inner edges lay within 58 ps
   of the bench's fully searched ones (30 ps rms). The ss corner run by hand (typical resistors, code 8 for both)
   gave 44 ps (19 ps rms). The runs took 90 s, 199 s and 240 s of CPU time (10, 28 and 36 frames). The latch
   offsets move with the corner, for example from 0.20 ns and 0.18 ns (even and odd stages) at tt to 0.42 ns and
   0.52 ns at ss with typical resistors, so the edge searches step further from the tt guesses. At ff_hot the
   code widths alternate between about 0.12 ns and 0.55 ns, and the predictor misses a joint edge by 254 ps.
   Edge 16 read 27 ps to 39 ps earlier at tt than in the Vernier bench's own search at the same code. A delay
   figure moved by under 11 ps a stage, and the free span by 3 ps, at half the largest time step.

Read time by the settling seen
   Every frame reads the line five periods after its launching edge, which ss_cold and the slow codes need, so at
   tt and ff_hot each 35 ns frame idles for some 10 ns after its last latch has settled. A read as soon as the
   slowest settling seen so far allowed, with 2.5 ns to spare and three periods at least, was tried. On the
   nominal runs the figures moved only within the scatter of the search (span 5.014 ns against 5.004 ns at
   ss_cold, least code width 201.6 ps against 187.9 ps at ff_hot), and a frame at ff_hot took 7.7 s of CPU
   against 9.4 s. In CI's run, ss_cold samples 1 and 2 then stopped on a latch still between the rails at the
   earlier read (t16 at 0.731 V), because a latch cut close to its decision resolves later than any frame before
   it showed, and a read earlier than the logic's own can also take a latch that has not yet moved as decided. The
   bench reads at five periods again. KLU, which reads the same frames to 0.1 ps, cuts a frame by about a quarter
   (six frames at ss_cold, 49 s against 67 s with other runs beside them).

Mismatch samples from the calibrated prediction
   A mismatch sample was tried on the free-delay predictor, to save frames: the stop code from the free spans,
   edges 2, 3, 14 and 15 located for a calibration with an offset for each parity and a tilt along the line, one
   reading inside every predicted code, and full searches only of the codes that could be the narrowest. The trim
   and calibration alone took 42 and 43 frames in ss_cold samples 1 and 2, and the predictor missed inner edges by
   up to 245 ps there, and by 140 ps at edge 4 in the nominal ff_hot run, because each latch's own offset moves
   under mismatch and the race gains are not those of a frame caught at every stage. So nearly every edge was
   searched again, and the samples took 84 and 70 frames against 90 with the bench's own search (Vernier bench
   run by hand on the signoff headers of those samples). The bench keeps its search. The fully searched edges at
   ff_hot code 6 give code widths that truly alternate, between about 0.21 ns and 0.45 ns.

Time points of a Vernier frame
   A frame cost some 6.6 s of CPU on the schematic at tt with the machine otherwise idle, and 635 time points, of
   which the line's own edges took fewer than a third. Each clock edge cost some 24 points of the whole deck, 14
   of them a 35 ns frame, and each frame after the first of a transient spent some 150 points resetting the line
   that the frame before had left. Every frame now gets a transient of its own from the operating point at its
   code, in reset. The clock is a pwl that gives only the periods that may launch the stop, low before them and
   high after the last, and a hold frame keeps it running. Device bypass cuts a further quarter, with the latch
   outputs within 3 ps. The whole tt run with and without bypass, side by side, read a span of 5.003 ns and
   5.006 ns, a least code width of 238.8 ps and 244.5 ps, the step at every code within 3 ps, which is the search
   tolerance of those codes, and a joint error of 77.1 ps and 70.0 ps, in 332 s and 449 s of CPU. In the converter
   bypass moves the codes (Device bypass in the converter, under Converter). A truncation tolerance of 3 in place
   of 1 read the joint error as 196.4 ps against 77.1 ps and moved steps by up to 8 ps, in 142 frames against 121
   at the same CPU time, so the bench keeps 1. A frame now takes about 290 points and 1.6 s to 2.3 s. On the nominal runs the figures
   moved within the scatter of the search (span 5.001 ns against 5.017 ns at tt, least code width 232.7 ps against
   224.1 ps), and frames 1 µs apart in the converter, not 35 ns, are what a fresh operating point stands for.

Clock windows of the first cut
   The first gated clock took a frame's extra period, which a start close to the edge gets, for a hold frame, so
   such frames ran the clock to their end. It then gave each frame only the first rising edge after cmp's source
   edge, but cmp reaches its port some 0.1 ns later, so a start just ahead of a period's end found no edge to
   launch it and edge 1 at tt was not found within 10 runs. A hold frame is now told by its hold cycles alone, and
   the edge before is given too where cmp falls within 0.5 ns of a period's end. Tests cover both.

Samples whose codes cross
   With each frame from its own operating point, ss_cold samples 1 and 6 read least code widths of -20.0 ps and
   -36.1 ps (signoff sim with 8 samples a corner), where the bench with frames back to back had read 0 ps and, on
   an earlier cut, -28.1 ps and -35.9 ps. A negative width means that readings cross: a longer interval read a
   lower count than a shorter one at a code narrower than the 40 ps bracket. A frame that follows another by 35 ns
   meets bias nodes still moving from the frame before, which no conversion 1 µs apart does, so the fresh frame
   is the faithful one. The cause stays the starve devices' mismatch near weak inversion, and vernier_step_positive
   is open again.

Stop-code search past the period
   At ss_cold the middle code's edge 15 lies past one period, so its span is unknown, and the search halved the
   codes left to code 12 before it came back to 10 and 11, 34 frames in all. It now steps two codes on from a span
   past the period, and the step change a code it assumes is the 17 ps the nominal runs show rather than 7.5 ps.
   A mismatch sample begins its search at twice the span tolerance, and narrows it only where two codes are too
   close to call. Its edges are then bracketed to 80 ps, and only the narrowest code's two edges are narrowed to
   40 ps, again while the narrowest may lie under 150 ps. Sample 10001 at ss_cold took 75 frames against 92
   (Vernier bench by hand on signoff's header of that sample), with the same stop code and a code read at one
   interval only, so a least width of 0 ps either way.

Logic flow
----------

Clock gates an enable late
   The tree builder balanced the ungated flops against those behind the clock gates and put four delay buffers at
   the root, so every ungated flop saw the clock about 1 ns after the gates did. The enable of the Gray counter's
   gate, from the falling-edge stop flag, then missed by 1.1 ns at the slow corner. The tree is now built with
   ``-no_insertion_delay``, which leaves the gated subtrees about 1 ns behind the ungated flops, and hold repair
   covers the paths into them.

Slow stacks and ripple carries at ss, -40 C and 1.60 V
   The flow's synthesis maps on the tt Liberty. The kit's full-adder cells made a ripple carry in the correction's
   final add that missed by 2 ns at the slow corner, and an or4b_1 took 1.5 ns on the decode of the frame counter.
   Adders now get timing-driven architectures (``SWAP_ARITH_OPERATORS``), and cells with four PMOS in series
   (or4, nor4, o41 and their variants) are not used.

Reused pin access and antenna diodes
   Pin access took about 85 s of CPU in the global router and again in the detailed router, and the whole bench
   took 457 s. With the detailed router reusing the first (``-no_pin_access``), the stock antenna repair after
   routing failed on the diode that it added, whose pins had no access points (DRT-0218). The repair after routing
   is now the flow's own step, which reroutes with a fresh pin access only when a diode went in. The bench then
   took 334 s.

Logic power
-----------

Clock activity from the clock definition
   OpenSTA takes the activity of pins fed straight from clk from create_clock, not from the VCD. The clock period is
   measured from the recorded inputs, and a period warning fails the run.

Input nets left out of the power
   OpenSTA leaves out the switching of nets driven by input ports, 32 µA on the clock net alone, and ngspice does not
   see it either, because a bridge drives those pins. The power adds half C·V² times the activity for every input net,
   with C from the load pins' Liberty capacitance.

Bias branches mismatch in weak inversion
   The start and stop branches each copied their current through a single W=5, L=0.5 lvt diode and mirror near
   weak inversion, chosen for a low VGS and so a flat (vdd − VGS)/R. There a threshold mismatch of about 3 mV moves
   a branch current by 7% to 10%, and the step by about twice that, and 7 of CI's 24 mismatch samples ended the
   stop-code search on an end code. ``make bias-match``, a DC run of the bias with nine stage starve devices on
   each line over 30 samples at tt, put the spread of the start-to-stop current ratio at 8.8% on the n side and
   11.7% on the p side. Three ways out were tried:

   1. Starve units of W=10, L=1 in two fingers, with the diodes and copies as 2x2 arrays of them, cut the spread to
      2.0% and 3.1%. In the line, though, the larger channel charge at each stage's virtual rail shared charge with
      the output and kicked the bias by up to 21 mV, so the stop line sped up along its length, the span at tt fell
      to 4.83 ns at code 0 and the step at ff_hot rose to about 450 ps. W=5, L=2 did the same, faster. W=2.5, L=1
      evened the p and n currents over the corners but left the step at ff_hot 1.27 times that at tt.
   2. Stage units as before and the diodes, copies and p diodes as series-parallel arrays of them. A 3x3 array
      of a unit carries the unit's current density, so the stages still copy 1:1, with a third of the threshold
      mismatch. With the p diode drawn 2x2, the p side kept most of its spread.
   3. Every bias diode and copy a 3x3 array, with copies of W=4.1 so that the p and n currents stay within 3% of
      each other at all three corners, gave 3.7% on the n side and 4.3% on the p side (``make bias-match``). What
      remains is mostly the nine stage devices that each half of the line averages, and a larger starve unit
      would cut that only at the price of the charge sharing of item 1.

   The third is the design, at 3.4% and 3.9% once the bias resistors were shortened for the drawn wire (below).
   Its figures under mismatch are in the runs.

Drawing rules met by the layout script
   Magic refused contacts that partly overlapped between subcells, so guard rings were dropped for taps placed by
   distance, at least every 10 µm after the wide bypass switches broke the latch-up spacing. A 0.26 µm metal1 strap
   over a 0.23 µm diffusion stripe broke the via1 enclosure, so straps span the stripe with their own via pad. MIM
   capacitors are spaced from the plate edge (capm.11), and metal3 bridges are at least 0.8 µm long (met3.6).

Wire on the drawn line nodes
   The first drawing put 12 fF to 21 fF of wire on every line node against estimates of 1 fF to 1.5 fF, and later
   passes brought it to about 8 fF on each line's inner node and 12.5 fF on its output. With the bias arrays the
   extracted step at tt grew to about 380 ps at code 7 against 298 ps on the schematic, because that wire about
   doubles every stage delay and the start line, on the lower current, gains more than the stop line. The span
   search then found edge 15 past the clock period. The schematic now carries the middle slice's extracted wire
   in place of the estimates, and the bias resistors are 26% shorter, so both lines run about as fast as before.
   On the extraction the search then settles within the row at tt and ff_hot by the span from edges 2 and 15.
   The same change makes the stop delay more current-bound, so a code moves the step by 15 ps to 25 ps, over the
   4% of finding 18. Halving the code unit would meet that but halve the range, which the corner spread and the
   mismatch already fill.

Model
-----

Histogram too noisy to resolve 0.1 LSB
   With the model's noise on, a uniform input ramp of 16 hits a code gave raw code widths from 2 to 17 hits, so
   each output code's width was uncertain by about 0.15 LSB and the DNL read 0.69 LSB on a written test case whose
   static DNL is 0.41 LSB. Resolving 0.1 LSB with the noise on would take some ten times the conversions. DNL and
   INL now come from a second run of the same parameters with the three noise terms at zero, and the noise is
   judged in the SNDR.

Model too slow in Icarus
   Icarus ran the model and the logic's RTL at about 250 conversions a CPU second, 80 s a corner for the bench's
   20,672 conversions, mostly in the RTL and the clock gate's model. The bench builds the same sources with
   Verilator (about 11 s) and runs them in about 5 s. The two simulators draw different noise from one seed, so
   codes for a fixed seed belong to the simulator that made them.

Ramp slope search at a 0.1 ns step
   Each slope of the ramp-code search took 14 s of CPU at the 0.1 ns largest step that the transient's own step
   sets. At a 1 ns largest step the slope moved by 5 ppm and took 2 s, so the ramp bench, the model and the
   converter search at 1 ns.

Ramp noise over its share
   The .noise run of the held ramp copy gives a current noise of about 3.5 pA/√Hz above 100 kHz, with its flicker
   corner near 10 kHz. Integrated through the ramp's own 600 ns window into 6.36 pF, that is 0.315 mV rms at tt,
   about twice the 0.15 mV of the noise budget. The model takes the measured figure, and the SNDR at tt is still
   58.4 dB.

Comparator delay with the input
   The comparator's output rises about 20.4 ns after the ramp crosses the held input at tt, and the delay grows by
   0.45 ns a volt of input. A delay linear in the input is a gain term that the trim removes, so the model takes
   the delay at midscale and the bench prints the slope.

No noise in the Verilator build
   The model drew its noise with ``$dist_normal``, and the tests of the core ran it in Icarus only. Built by
   Verilator for the bench, the same draws gave no noise at all, so the first model runs read the SNDR of a quiet
   converter, and a planted sampling capacitor a decade small moved the sampled noise from 0.155 mV to 0.408 mV
   while the SNDR stayed at 59.6 dB. The model now draws from an xorshift generator of its own with Box-Muller,
   which both simulators run alike, and a test runs the bench's own build with and without noise.

Comparator kick in the ramp table
   The ramp table was first taken from the midscale frame. The comparator's edge kicks the ramp through the
   sampling capacitor, which no conversion sees because the ramp is reset after its stop, and the kick put a step
   of about 0.8 LSB into the model's INL at midscale (1.31 LSB at tt). A frame with the input above the span held
   the comparator off but dipped the top plate below vss and bowed the ramp (2.79 LSB at ff_hot). The table now
   comes from the 90% frame up to 10 ns before its crossing, and the model extends its last slope beyond it.

Model fault aimed at a row that already misses
   The planted sampling capacitor a decade small drops the model's SNDR to 54.98 dB at tt, but the sndr row it
   aims at misses at ff_hot (55.65 dB) without the fault, so signoff counted the fault as able to catch nothing and
   CI's run ended SIGNOFF FAIL. The fault stands in ``signoff/pending`` until the SNDR meets 56 dB at every corner,
   which needs the ramp source's noise brought to its share of the budget. With the quieter ramp (Ramp noise, under
   Front end) the SNDR meets 56 dB at every corner, and the fault drops it to 55.23 dB at tt (model bench on a
   patched copy, signoff sim at tt), so the fault is listed no longer.
