Runs
====

Every figure below comes from ngspice 45, one thread a run. Each table names its command and says whether it comes
from the schematic or the extraction. None comes from the model, which is not written.

Vernier at the corners
----------------------

Schematic with estimated wire loads, ``signoff sim signoff/alkvern.toml vernier --corner CORNER --samples 0``,
with the stop-line bias code of two branches, lvt stage inputs and the crossed lead slices:

=============================  ==========  ==========  ==========
Figure                         tt          ss_cold     ff_hot
=============================  ==========  ==========  ==========
stop code (margin)             6 (6)       14 (1)      9 (6)
span after trim                4.943 ns    5.036 ns    5.095 ns
untrimmed step at code 7       301.3 ps    past 5 ns   336.7 ps
least code width               228.8 ps    233.2 ps    129.5 ps
edge margin (edges 1 and 16)   −20 ps      53.7 ps     33.0 ps
joint error                    58.7 ps     132.1 ps    171.1 ps
hold for 30 cycles             1           1           1
runs, frames                   67, 182     54, 172     56, 173
CPU time                       828 s       745 s       784 s
=============================  ==========  ==========  ==========

The step at every code whose edge 15 lies within one period, in ps, from the same runs:

=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Corner   1      2      3      4      5      6      7      8      9      10     11     12     13     14     15
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt       345.1  337.6  330.7  322.6  318.3  307.5  301.3  290.3  285.1  277.6  270.1  262.6  255.1  247.5  240.0
ss_cold                                                                             327.5  323.5  311.9  305.0
ff_hot                                      345.0  336.7  325.6  317.8  305.4  292.8  282.0  271.1  257.8  246.9
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

The step falls at every code, by at most 11.0 ps (3.5%) at tt, 11.7 ps (3.7%) at ss_cold and 13.2 ps (4.2%) at
ff_hot. Those runs printed ``code_step_pct`` and ``code_order`` as ``none`` because code 0 has no step within one
period, and the bench now leaves such codes out. ss_cold trims one code from the end, so the window sits too low
for it by about two codes.

Under mismatch (CI's run of ``signoff run signoff/alkvern.toml``, 8 samples a corner, schematic) 15 of the 24
samples trimmed, with stop codes from 2 to 10 at tt, 6 to 10 at ss_cold and 3 to 12 at ff_hot, and least code widths
of 118 ps to 157 ps at tt, 78 ps to 117 ps at ss_cold and 39 ps to 158 ps at ff_hot, all positive. Seven samples
ended the search on an end code (tt samples 1, 2 and 7, ss_cold 3, 6 and 8, ff_hot 7), and two at ss_cold (5 and 7)
stopped on a frame with neither a cmp nor a stop edge, a bench fault not yet traced. The start and stop branches
mirror their currents through single W=5, L=0.5 lvt devices in weak inversion, where a threshold mismatch of some
3 mV moves a branch current by 7% to 10% and the step by twice that. That is beyond the code kept at each end, so
vernier_step_positive and midscale_typical stay open (``doc/design_notes.rst``). The converter's third sample at
tt trimmed and read 1 LSB at midscale with 0.438 mA.

Drawn Vernier
-------------

``make layout`` draws the Vernier from ``layout/vernier.tcl`` in about 1 s, and
``signoff run signoff/vernier_drawn.toml --only drc,lvs,pex`` passes DRC in Magic's full rules and the PDK's KLayout
deck, LVS and the extraction in 11 s. The cell is 36,291 µm². In the extraction a middle slice carries 8.9 fF of
wire on the start line's inner node, 14.6 fF on its output, and 10.4 fF and 15.2 fF on the two stop nodes, against
1 fF to 1.5 fF in the schematic's estimates, so the two lines carry about the same wire per slice.

With the span bench of the drawn cell's configuration (``signoff sim signoff/vernier_drawn.toml vernier --corner
tt``, extraction) the stop-code search chose code 6, as on the schematic, and the span at that code was 4.961 ns
against 4.943 ns on the schematic, 0.4% apart. At ff_hot it also chose code 9, as on the schematic, with a span of
4.878 ns against 5.095 ns, 4.3% apart (460 s of CPU). At ss_cold the run failed: a latch output sat at 0.71 V when
the thermometer was read, because the extracted wire slows the line there past the read. A frame costs 7.9 s of CPU
on the extraction against 4 s on the schematic.

After the starve devices became W10 L1 units and the bias diodes and copies 2x2 arrays of them, the layout draws
the tail as one unit and the head as four fingers of 7.5 µm, lets both reach into the outer channels, bridges each
line's input at the left edge of its cell, and draws signal straps and tracks at the least width with pads at the
vias. ``signoff run signoff/vernier_drawn.toml --only drc,lvs,pex`` passes DRC, LVS and the extraction, and the cell
is 34,339 µm². Summing every capacitor on the node in the extracted netlist, the middle slice (xlatch4 and xstop4)
carries 7.9 fF on the start line's inner node and 14.1 fF on its output, and 7.9 fF and 13.4 fF on the two stop
nodes. The same sum on the previous drawing gives 8.9, 15.3, 10.5 and 15.7 fF. The start line now carries 21.9 fF a
slice and the stop line 21.3 fF, where the previous drawing put 8% more on the stop line.

On the extraction the span bench (``signoff sim signoff/vernier_drawn.toml vernier --corner tt``) chose stop code 14,
one from the end, and the span was 5.243 ns, outside the row's 4.85 ns to 5.15 ns (503 s of CPU). At ss_cold the
search found edge 15 past the clock period at codes 14 and 15, and the bench stopped on a KeyError. At ff_hot it
stopped because it found no edge 2 at code 7 within 10 runs. The drawn cell's schematic, without wire, ended the tt
search on end code 0 at 4.440 ns and chose code 13 at ss_cold with 4.971 ns. Wire that both lines carry alike delays
the start line more, since its current is the lower one, so the extracted line needs a higher code than the
schematic at every corner.

After the starve devices went back to W5 L0.5 units and the bias diodes and copies became 3x3 series-parallel arrays
of them, the layout draws the tail and head in 2.5 µm fingers again. Each start array shares a row with its stop
array between two dummy units, start and stop alternating in pairs, and each string keeps to neighbouring places.
Within each stage the latch's devices stand in a new order, in which fewer of the p row's gate straps have to slide
past the n row's, so the stage cells are 23.2 µm wide where the old order, with these fingers, made them 27.0 µm.
The fixed bias resistors are cut into segments of about 4.2 µm, which lowers the bias row. ``signoff run
signoff/vernier_drawn.toml --only drc,lvs,pex`` passes DRC, LVS and the extraction, and the cell is 35,216 µm².
Summing every capacitor on the node in the extracted netlist, the middle slice (xlatch4 and xstop4) carries 8.2 fF
on the start line's inner node and 12.6 fF on its output, and 7.7 fF and 12.5 fF on the two stop nodes. The start
line carries 20.9 fF a slice and the stop line 20.2 fF, against 21.9 fF and 21.3 fF on the W10 L1 drawing.

The span bench gave no figure on this extraction. ``signoff sim signoff/vernier_drawn.toml vernier --corner tt``
stopped after 14 runs because edge 15 at code 10 was not resolved within 10 runs. The same bench on the drawing
before the resistors were cut further stopped the same way at code 8, after 12 runs. Why the edge stays open is not
known yet.

Converter
---------

Schematic, ``signoff sim signoff/alkvern.toml converter --corner tt --samples 0``, with the Vernier above. This run
was made before the Vernier bench gave each code a transient of its own; CI's run of the same bench met midscale and
supply current at every corner but its figures are not copied here.

==================  ======  ===================================================
Trim                Value   Found by
==================  ======  ===================================================
stop code           6       search on the Vernier bench, span 4.920 ns
ramp code           11      search on the ramp bench, 1.872 V/µs
offset word         419     conversions at 5% and 95% of the span
gain word           4917    the same conversions
==================  ======  ===================================================

=========  ========  ======  ======
Point      vin       raw     data
=========  ========  ======  ======
5%         0.2502    504     51
95%        1.1507    2040    973
10%        0.3003    587     101
50%        0.7005    1272    512
vdd − 0.1  1.70      4095    1023
90%        1.1007    1954    921
=========  ========  ======  ======

Midscale error 0 LSB, errors of 1 LSB at 10% and 90%, supply current 0.431 mA (analog 0.155 mA, logic 0.276 mA
from OpenSTA on the synthesised netlist), top plate between 0.079 V and 1.452 V, 7.56 ns from the comparator's
last pulse to arm, and vcm 0.516 mV off its auto-zero value at the trip. CPU time 791 s.

The transient runs with gear integration at a 0.5 ns largest step. With fixed codes it took 702 s at 0.1 ns with
trapezoidal integration and 562 s with gear at 0.5 ns, and midscale read 512 in both, with 0.2 µA less supply
current. Trapezoidal integration rang at alternate time steps after clock edges. In a 400 ns piece, clk's 50%
crossings agreed within 3.6 ps between the two methods, and the cmp edge is interpolated to about 50 ps.

The same bench at the other corners (``--corner ss_cold`` and ``--corner ff_hot``, schematic):

==========================  ==========  ==========
Figure                      ss_cold     ff_hot
==========================  ==========  ==========
stop code, ramp code        14, 13      9, 9
offset, gain word           423, 4995   408, 5015
midscale error              0 LSB       1 LSB
errors at 10% and 90%       0, 0 LSB    1, 1 LSB
supply current              0.390 mA    0.493 mA
top plate least, greatest   −0.048 V,   0.201 V,
                            1.335 V     1.556 V
comparator to arm           4.9995 ns   8.93 ns
vcm at the trip             0.469 mV    0.561 mV
above-span input            1023        1023
CPU time                    726 s       692 s
==========================  ==========  ==========

At ss_cold the top plate is vcm less the input at conv rise of the 95% frame, and vcm = 0.68·vdd is 1.093 V, below
a 1.15 V input. vcm moves by 0.469 mV at the trip at ss_cold, under 0.5 LSB (0.49 mV), but by 0.516 mV at tt and
0.561 mV at ff_hot, over it. That shift is not a row, and the comparator's decoupling is not changed.

Front-end blocks
----------------

Schematic, ``signoff sim signoff/alkvern.toml BENCH --corner CORNER --samples 0``:

=====================================  ==========  ==========  ==========
Figure                                 tt          ss_cold     ff_hot
=====================================  ==========  ==========  ==========
comparator preamp_gain_db              37.8        38.8        35.7
comparator autozero_residual_lsb       0.179       0.400       0.134
comparator phase_margin_deg            58.3        50.9        62.5
comparator noise_mv (from .noise)      0.086       0.073       0.104
ramp code                              11          13          9
ramp slope_v_per_us                    1.872       1.902       1.905
ramp rout_mohm                         198.9       64.0        57.2
ramp largest_step_pct                  4.54        4.54        4.52
ramp bow_lsb                           +0.173      −0.151      +0.167
ramp_loop phase margin (deg)           66.3        68.5        69.5
sampler ron trk / conv (kΩ)            1.44 / 2.15 5.87 / 7.69 0.97 / 1.42
bias settle_us                         0.69        0.830       0.556
bias ramp_settle_us                    0.891       0.953       0.747
bias startup_error_pct                 9.2e-5      5.3e-5      7.3e-5
=====================================  ==========  ==========  ==========

The bias figures at tt are those of the earlier runs. At ff, 1.62 V and 85 C the preamp gain is 31.8 dB
(``comparator_gain_fast_low_supply``). The ramp loop's margin is taken by double injection at the cascode gate, at
the bottom and top of the ramp and at codes 0 and 31.

Crossings
---------

``make crossings-front`` runs the front-end benches at five crossings in 152 s of CPU. The first three take the
passives of ss_cold or ff_hot through ``--at``. The last two load the PDK's sections ``hh`` and ``ll``, which pair
typical transistors with high or low res and cap. The full ramp bench was run by hand at the same crossings.

============================  ==========  ==========  ==========  ==========  ==========
Figure                        ss 1.8 V    ff 1.8 V    ff 1.62 V   tt, high    tt, low
                              85 C        −40 C       85 C        passives    passives
============================  ==========  ==========  ==========  ==========  ==========
sampler ron trk/conv (kΩ)     1.81/2.67   1.13/1.70   1.46/2.17   1.44/2.15   1.44/2.15
comparator gain (dB)          36.9        38.6        31.8        38.2        37.0
comparator residual (LSB)     0.166       0.171       0.133       0.209       0.133
comparator margin (deg)       57.4        59.7        63.3        59.7        57.2
bias / ramp settle (µs)       0.88/1.03   0.53/0.70   0.56/0.80   0.88/0.98   0.52/0.80
ramp loop margin (deg)        67.4        65.1        70.5        66.4        66.3
ramp code                     21          2           9           21          3
ramp rout (MΩ)                163         238         31.0        180         212
ramp bow (LSB)                +0.306      −0.137      −0.225      +0.140      +0.226
============================  ==========  ==========  ==========  ==========  ==========

The ramp misses its output resistance at ff, 1.62 V and 85 C, where the cascode and its source share 0.31 V, and its
bow at three crossings. Both stand in ``signoff/pending``. The Vernier and the converter have not been run at the
crossings.

Drift of one trim
-----------------

``make drift`` trims at tt and converts the 10%, 50% and 90% inputs with those words at the supply and temperature
ends. Its four conditions were run one by one with the trim of the tt converter run above, before the Vernier's
bias code (stop 12, ramp 11, offset 416, gain 4917), not as one ``make drift``:

===========  ========================  ========
Condition    Error at 10/50/90% (LSB)  CPU
===========  ========================  ========
1.62 V       −2 / +1 / +2              382 s
1.98 V       +2 / 0 / −2               401 s
−40 C        −36 / −82 / −128          489 s
85 C         +38 / +78 / +101          448 s
===========  ========================  ========

The temperature drift comes from the ramp slope, about −0.16 %/K, and stands in ``signoff/pending``.

CPU time
--------

CPU time of one run, one thread, on this machine:

============================  ===========  ===================================================================
Bench                         CPU time     What it runs
============================  ===========  ===================================================================
vernier, schematic            745–828 s    stop-code search, every edge, the step at every code, joint, hold
vernier sample, schematic     437–641 s    stop-code search and every edge at twice the tolerance
vernier span, extraction      404–547 s    stop-code search and the span
converter                     692–835 s    Vernier and ramp trims, one transient of eight frames, power
ramp                          116–135 s    ramp-code search, output resistance, steps, one run per bow input
ramp_loop                     2 s          .ac with double injection
bias                          11 s         start-up from zero, slow supply ramp, ramp current settling
comparator                    20 s         .ac, .noise, auto-zero transients, one crossing
sampler                       1 s          on-resistance sweep of both gates
logic                         9 s          Icarus testbenches on the RTL and the netlist
============================  ===========  ===================================================================

Before this change a Vernier run took 620 s and a converter run 889 s at tt. A Vernier frame of 35 ns now costs
about 4 s of CPU, and the bench spends some 180 frames a nominal run, so the Vernier's 27 runs alone come to some
240 core-minutes. The whole of ``.ci/run`` is therefore well over the 160 core-minutes that would land on a
machine with 2 cores. On this machine's 8 cores it fits CI's 120 minutes (below). Cutting it needs a cheaper
Vernier search (fewer codes visited, fewer frames an edge) more than a cheaper frame, since the clock bursts,
trtol and gear were tried and a frame stayed at 3.4 s to 4 s.

The search was then made cheaper, with the frame left as it was. The stop-code search measures code 7, then the
code where the line through the spans meets 5 ns, until two adjacent codes straddle it, and measures a close pair
again to 10 ps. Every reading at a code seeds the later brackets there, and the inner edges at the trimmed code are
guessed from a fit that has the alternation of odd and even edges. At tt on the schematic, ``signoff sim
signoff/alkvern.toml vernier --corner tt --samples 0`` took 863 s before and 702 s after, in 67 runs of 182
frames against 36 runs of 123 frames. Both runs chose stop code 6 and read an edge margin of −20 ps. The
least code width read 228.8 ps before and 226.9 ps after, the joint error 58.7 ps and 52.0 ps, ``code_step_pct``
3.51% and 3.02%, and the span 4.943 ns and 4.926 ns. An edge reads some 5 to 10 ps apart from one transient to
the next (the run before read 4.3743 ns at code 6 as F 15 and 4.3691 ns as F 16), and the span, taken from two
edges, moves by up to twice that. Other simulations shared the machine during the run after, and its frames cost
5.7 s of CPU each against 4.7 s before, so the frame count is the steadier figure.
A mismatch sample by hand, with ``SIGNOFF_SEED=3`` and the header signoff writes for a tt sample but with ``.option
seed=3``, took 485 s before and 345 s after (97 and 72 frames). It chose stop code 6 both times, with a least code
width of 155.3 ps and 151.4 ps and a span of 4.952 ns and 4.932 ns. The span mode, ``python3 -m alkvern.vernier
--span`` by hand with signoff's tt header and schematic cells, took 234 s before and 135 s after (51 and 29 frames),
with stop code 6 and a span of 4.937 ns and 4.925 ns. A nominal run and a sample still miss the 300 s and 150 s
aimed at, since each edge costs two frames at least and a frame still costs about 4 s.

CI run
------

The whole of ``.ci/run`` ran once on a clean clone with an empty HOME, on this machine's 8 cores (``nproc`` 8). It
took 51 min 32 s of wall time and 18,375 s of CPU time (306 core-minutes), and exited 0 with 117 tests passed.
``signoff run signoff/alkvern.toml`` ended SIGNOFF OPEN, its spec check taking 2511 s, with 26 of 41 items passed and
every other item in ``signoff/pending``; the comparator fault was caught. ``signoff run signoff/vernier_drawn.toml``
ended SIGNOFF OPEN: DRC, LVS and extraction passed, the span row failed at ss_cold (pending), and the layout fault
was caught by LVS.
