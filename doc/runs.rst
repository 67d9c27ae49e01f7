Runs
====

Every figure below comes from ngspice 45, one thread a run. Each table names its command and says whether it comes
from the schematic, the extraction or the model.

Vernier at the corners
----------------------

Schematic with the wire of the drawn middle slice on every stage, ``signoff sim signoff/alkvern.toml vernier
--corner CORNER --samples 0``, with the bias diodes and copies as 3x3 arrays of the starve unit:

=============================  ==========  ==========  ==========
Figure                         tt          ss_cold     ff_hot
=============================  ==========  ==========  ==========
stop code (margin)             6 (6)       10 (5)      6 (6)
span after trim                5.045 ns    5.004 ns    5.120 ns
least code width               220.8 ps    181.1 ps    194.2 ps
edge margin (edges 1 and 16)   70.6 ps     22.1 ps     54.3 ps
joint error                    67.1 ps     234.4 ps    133.6 ps
largest change a code          6.2%        6.8%        8.8%
hold for 30 cycles             1           1           1
runs, frames                   47, 136     53, 137     56, 149
CPU time                       751 s       735 s       836 s
=============================  ==========  ==========  ==========

The step at every code whose edge 15 lies within one period, in ps, from the same runs:

=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Corner   4      5      6      7      8      9      10     11     12     13     14     15
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt       346.9  329.9  315.3  301.0  281.4  267.8  252.5  239.7  221.5  207.5  192.0  174.7
ss_cold                                          313.1  296.8  275.6  260.2  244.6  226.3
ff_hot          337.1  318.2  300.8  284.9  262.4  241.6  218.2  198.1  175.9  152.1  124.7
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

The step falls at every code, by 14 ps to 27 ps a code, which is over the 4% of the project's row at all three
corners. ``make bias-match`` (30 samples at tt, DC) puts the spread of the start-to-stop starve current ratio at
3.4% on the n side and 3.9% on the p side, against 8.8% and 11.7% with the single-unit diodes of the first bias
code cut.

Under mismatch (CI's run of ``signoff run signoff/alkvern.toml``, 8 samples a corner, schematic) every one of the
24 samples trimmed, at codes 4 to 8 at tt, 7 to 12 at ss_cold and 5 to 8 at ff_hot, where the first bias code cut
left 7 of 24 on an end code. The least code width was 47.5 ps to 186.7 ps at tt and 53.9 ps to 124.7 ps at ff_hot.
At ss_cold it was 40.9 ps to 157.2 ps in five samples, but 0 ps in sample 2 and −28.1 ps and −35.9 ps in samples 1
and 6, so vernier_step_positive stays open there.

Drawn Vernier
-------------

``make layout`` draws the Vernier from ``layout/vernier.tcl`` in about 1 s, and ``signoff run
signoff/vernier_drawn.toml --only drc,lvs,pex`` passes DRC in Magic's full rules and the PDK's KLayout deck, LVS and
the extraction in about 11 s. The cell is 34,302 µm². Each start bias array shares a row with its stop array
between two dummy units, start and stop alternating in pairs. Summing every capacitor on the node in the extracted
netlist, the middle slice (xlatch4 and xstop4) carries 8.2 fF on the start line's inner node and 12.6 fF on its
output, and 7.7 fF and 12.5 fF on the two stop nodes, 20.9 fF and 20.2 fF a slice. Those four figures are the
schematic's wire on every stage.

The span bench on the extraction, ``signoff sim signoff/vernier_drawn.toml vernier --corner CORNER``:

==========================  ==========  ==========  ==========
Figure                      tt          ss_cold     ff_hot
==========================  ==========  ==========  ==========
stop code (margin)          5 (5)       9 (6)       9 (6)
span from edges 2 and 15    4.991 ns    4.724 ns    4.994 ns
step from edges 2 and 15    311.7 ps    296.1 ps    311.8 ps
same code, schematic        329.9 ps    past 5 ns   262.4 ps
row                         fails       fails       from edges
                                                    2 and 15
CPU time                    255 s       433 s       334 s
==========================  ==========  ==========  ==========

The span is read as 16/13 of the distance from F edge 2 to F edge 15. Those edges hold 13 codes, and on the drawn
line the code widths alternate between the two stage kinds far more than on the schematic, whose least code width at
tt is 220.8 ps (above), so that reading is not sixteen mean steps. The row fails at tt as well as at ss_cold, the
ff_hot figure rests on edges 2 and 15 alone; the bench has not bracketed the inner edges at the trimmed code, so
that verdict is not a figure of the project's runs.
For the same reason the steps from edges 2 and 15 compare the alternation as much as the mean step: at ff_hot the
extraction's lies 19% over the schematic's, and at tt no comparison of the mean step is made. At ss_cold the
extraction reads counts that skip or fall back (at code 12, F 2 at 1.10 ns and F 4 at 1.14 ns, F 16 at 4.51 ns and
F 14 at 4.56 ns, from the same bench by hand with ``VERNIER_TRACE`` set), and the search settles on code 9 with a
span of 4.724 ns, under the row's 4.85 ns.

Converter
---------

CI's run (below) with the bias-array Vernier, schematic: stop code 6, 10 and 6 at tt, ss_cold and ff_hot, midscale
error 0, 0 and 1 LSB, supply current 0.434 mA (analog 0.158 mA, logic 0.276 mA), 0.395 mA and 0.500 mA, top plate
least 0.079 V, −0.048 V and 0.200 V, comparator to arm 7.56 ns, 4.9995 ns and 8.93 ns. Under mismatch at tt,
samples 1 and 2 trimmed at stop codes 7 and 6 and read 0 LSB at midscale, while in sample 3 the operating point of
the conversion transient did not converge and ngspice fell back to a transient op, which the bench refuses. The
tables below are from the earlier Vernier.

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

Model
-----

``signoff sim signoff/alkvern.toml model --corner CORNER --samples 0``, parameters from the schematic's block runs,
on the commit that gave the model its own noise generator:

=============================  ==========  ==========  ==========
Figure                         tt          ss_cold     ff_hot
=============================  ==========  ==========  ==========
ramp code, stop code           11, 6       13, 10      9, 6
comparator delay at 0.7 V      20.45 ns    23.68 ns    18.61 ns
its slope with the input       0.45 ns/V   1.00 ns/V   −0.20 ns/V
ramp noise at 600 ns           0.315 mV    0.319 mV    0.353 mV
sampled noise                  0.155 mV    0.128 mV    0.178 mV
comparator noise               0.086 mV    0.073 mV    0.104 mV
gain error                     0.049 %FS   0.018 %FS   0.006 %FS
DNL                            0.500 LSB   0.625 LSB   0.812 LSB
INL                            1.008 LSB   1.128 LSB   1.151 LSB
SNDR                           56.98 dB    56.84 dB    55.65 dB
CPU time                       131 s       288 s       418 s
=============================  ==========  ==========  ==========

Each noise figure is an estimate from .noise. The bench makes 20,672 conversions a corner in about 5 s of the
Verilator build, and most of its CPU time goes to the Vernier's free delays and located edges (90 s, 159 s and
221 s by themselves). DNL misses at ff_hot, where the inner edges predicted from the free delays alternate between
code widths of about 0.12 ns and 0.55 ns, and SNDR misses there by 0.35 dB, where the ramp noise is over twice its
share of the budget. With the planted sampling capacitor a decade small, the sampled noise at tt is 0.408 mV and the
SNDR 54.98 dB, so the fault is caught. The same runs before the model drew its own noise read the SNDR of a quiet
converter (design notes).

Logic through the stock flow
----------------------------

``signoff sim signoff/alkvern.toml flow`` (or ``make flow``) takes alkvern_ctrl through the stock OpenROAD flow on
sky130_fd_sc_hd at a 5 ns clock, one thread, and times the routed design in OpenSTA with the flow's SPEF, one corner
a session, with derates of 0.95 early and 1.05 late. The slow corner is ss at −40 C and 1.60 V and the fast one ff at
−40 C and 1.95 V, the slowest and the fastest of the kit's Liberty files within the supply and temperature range.

===========================  ==========  ==========
Figure                       slow        fast
===========================  ==========  ==========
worst setup slack            0.176 ns    0.738 ns
worst hold slack             0.066 ns    0.118 ns
===========================  ==========  ==========

Detailed routing ended with no DRC violation, and the antenna check with none after one diode was added. The die is
166.95 µm square (27,872 µm²), and the routed netlist holds 1,296 cells besides fill and tap cells. The SPEF comes
from the flow's single extraction corner, so neither corner has its own RC. It leaves out the one antenna diode,
which the routed netlist does not hold (OpenSTA warns of it).

CPU time
--------

CPU time of one run, one thread, from CI's run on 7741495 (8 cores, the machine otherwise idle); the latest run's
figures are under CI run with the quieter ramp and the converter's defined start:

============================  ===========  ===================================================================
Bench                         CPU time     What it runs
============================  ===========  ===================================================================
vernier, schematic            792–951 s    stop-code search, every edge, the step at every code, joint, hold
vernier sample, schematic     324–658 s    stop-code search and every edge at twice the tolerance
vernier span, extraction      247–420 s    stop-code search and the span
converter                     743–835 s    Vernier and ramp trims, one transient of eight frames, power
ramp                          116–135 s    ramp-code search, output resistance, steps, one run per bow input
ramp_loop                     2 s          .ac with double injection
bias                          11 s         start-up from zero, slow supply ramp, ramp current settling
comparator                    20 s         .ac, .noise, auto-zero transients, one crossing
sampler                       1 s          on-resistance sweep of both gates
logic                         9 s          Icarus testbenches on the RTL and the netlist
flow                          334 s        stock OpenROAD flow, OpenSTA at the slow and fast corners
============================  ===========  ===================================================================

The ramp, ramp_loop, bias, comparator, sampler and logic figures are those of the earlier runs. The Vernier's 27
runs took 14,746 s (246 core-minutes), the converter's six about 4,700 s and the drawn span's three 982 s, so the
whole of ``.ci/run`` stays well over the 160 core-minutes that would land on a machine with 2 cores. A frame of
35 ns costs 4 s to 5 s of CPU on the schematic, and each edge costs two frames at least. The search was made
cheaper once: the stop-code search measures code 7, then the code where the line through the spans meets 5 ns,
until two adjacent codes straddle it, every reading at a code seeds the later brackets there, and the inner edges
are guessed from a fit that has the odd and even alternation. At tt on the earlier bias code that cut a nominal
run from 182 frames to 123, a sample from 97 to 72 and the span mode from 51 to 29. Cutting further needs a
cheaper frame, for example a read time chosen per corner, which has not been tried.

CI run
------

The whole of ``.ci/run`` ran once on a clean clone of 7741495 with an empty HOME, on this machine's 8 cores
(``nproc`` 8) with nothing else running. It took 54 min 8 s of wall time and 21,040 s of CPU time (351
core-minutes), and exited 0 with 137 tests passed. ``signoff run signoff/alkvern.toml`` ended SIGNOFF OPEN, its spec
check taking 2789 s, with 27 of 41 items passed and every other item in ``signoff/pending``; the comparator fault was
caught. ``signoff run signoff/vernier_drawn.toml`` ended SIGNOFF OPEN: DRC, LVS and extraction passed, the span row
failed at ss_cold (pending), and the layout fault was caught by LVS. Later commits change the documents and the
reasons in ``signoff/pending`` only.

CI run with the model, the flow and the routed logic
----------------------------------------------------

``.ci/run`` ran on a clean clone of 543aa40 with an empty HOME, on this machine's 8 cores (``nproc`` 8), with one
model run at a time going on beside it for the first minutes. It took 82 min 1 s of wall time and 32,639 s of CPU
time (544 core-minutes), far over the 160 core-minutes that would land on a machine with 2 cores, and over the 351
of the run before. The converter's six runs took 1,336 s to 1,774 s each (743 s to 835 s before): the nominal tt
run now also takes the logic through the flow (about 330 s), and every run measures the model's parameters at its
trimmed codes. The model's three runs took 189 s, 302 s and 435 s. ``signoff run signoff/alkvern.toml`` judged 33
of 41 spec items passed and every other spec item pending, but ended SIGNOFF FAIL on the faults check, because the
sndr row that the planted sampling-capacitor fault aims at already misses at ff_hot, so the fault could catch
nothing. That fault now stands in ``signoff/pending``. Because the first configuration failed, that run stopped
before ``signoff/vernier_drawn.toml`` and pytest. The converter at each corner read midscale errors of 0, 0 and
1 LSB, agreement with the model of 2 LSB at each, supply current 0.752 mA at tt (logic 0.594 mA from the routed
design), and in mismatch samples 1 and 2 an agreement of 9 and 22 LSB. Sample 3 still stops on a transient
operating point.
Run by hand on the same clone afterwards, ``signoff run signoff/vernier_drawn.toml`` ended SIGNOFF OPEN in 9 min 59 s
(1,341 s of CPU): DRC, LVS and extraction passed, the span row stays open at ss_cold, and the layout fault was
caught. pytest gave 289 passed. The whole of ``.ci/run`` has not been run again after the pending change.

CI run with frames of their own
------------------------------

``.ci/run`` ran on a clean clone of 430fed9 with an empty HOME, on this machine's 8 cores (``nproc`` 8) with
nothing else running. It took 33 min 7 s of wall time and 10,814 s of CPU time (180 core-minutes), against 495 in
the run on 5429f83, still 20 over the 160 core-minutes that would land on a machine with 2 cores. It exited 0
with 307 tests passed. ``signoff run signoff/alkvern.toml`` ended SIGNOFF OPEN with 37 of 42 spec items passed and
every other item in ``signoff/pending``, and all three planted faults caught. ``signoff run
signoff/vernier_drawn.toml`` ended SIGNOFF OPEN: DRC, LVS and extraction passed, the layout fault was caught, and
the drawn span from edges 2 and 15 read 4.955 ns, 4.706 ns and 5.064 ns at tt, ss_cold and ff_hot; the row fails
at tt and ss_cold (Drawn Vernier).

CPU time of the benches in that run, one thread a run, with eight runs at once:

============================  ===========  ==========================================================
Bench                         CPU time     Runs
============================  ===========  ==========================================================
vernier                       3,857 s      3 nominal (222 s, 238 s and 278 s) and 24 samples (828 s,
                                           1,182 s and 1,109 s a corner, 86 s to 163 s each)
converter                     5,099 s      3 nominal (947 s, 1,061 s and 1,012 s) and 3 samples
                                           (686 s, 698 s and 695 s); transients 4,518 s, trims 529 s
model                         326 s        76 s, 112 s and 138 s
flow                          391 s        the routed logic, which the converter's tt run reused
vernier, drawn span           373 s        123 s, 129 s and 122 s on the extraction
============================  ===========  ==========================================================

The other 768 s went to the ramp, ramp_loop, bias, comparator, sampler and logic benches, the faults (224 s of wall
time), the drawn cell's checks, the builds and pytest, which this run does not separate. A second run of ``.ci/run``
on a clean clone of 3bef29e, which changed only documents, the plots and the pending reasons, exited 0 with the same
items in 32 min 52 s and 10,770 s of CPU (180 core-minutes) on the same 8 cores. The converter's
transients are now the largest part, and about a third of each is the logic's 3 µs bias wait, whose clock edges
cost as much as a frame's.

CI runs on e899360, 1e50e15 and 9d14b85
---------------------------------------

``.ci/run`` ran on a clean clone of e899360, which after 3bef29e changed only documents, the pending reasons and one
docstring, with an empty HOME on this machine's 8 cores (``nproc`` 8) with nothing else running. It exited 0 with
307 tests passed in 27 min 52 s of wall time and 8,949 s of CPU time (149 core-minutes). Every figure and frame
count is that of the run on 430fed9, and both configurations ended SIGNOFF OPEN with the same items. A second run,
on a clean clone of 1e50e15 (documents only after e899360), on the same machine with nothing else running, gave the
same figures to the last digit of ``values.csv`` and the same frame counts in 30 min 9 s and 10,244 s (171
core-minutes). A third, on a clean clone of 9d14b85 (documents only after 1e50e15), the same again, took 30 min
26 s and 10,050 s (168 core-minutes) with the same ``values.csv``. The same work thus took 149 to 180 core-minutes
over five runs, so the CPU time of one run moves by some 15% with the machine's state, and the whole of
``.ci/run`` is not held to the 160 core-minutes of a 2-core machine.

============================  ===========  ==========================================================
Bench                         CPU time     Runs
============================  ===========  ==========================================================
vernier                       3,303 s      3 nominal (208 s, 219 s and 252 s) and 24 samples (81 s to
                                           157 s each)
converter                     4,028 s      3 nominal (744 s, 867 s and 800 s) and 3 samples (512 s,
                                           539 s and 566 s)
model                         281 s        61 s, 101 s and 119 s
flow                          328 s        the routed logic, which the converter's tt run reused
vernier, drawn span           326 s        98 s, 105 s and 124 s on the extraction
============================  ===========  ==========================================================

The other 683 s went to the ramp, ramp_loop, bias, comparator, sampler and logic benches, the faults (190 s of wall
time, the model fault's three runs 292 s of CPU), the drawn cell's checks, the builds and pytest. In the run on
1e50e15 the same benches took 3,986 s, 4,480 s, 317 s, 358 s and 383 s.

Vernier frames of their own
---------------------------

Each Vernier frame now runs in a transient of its own from the operating point at its code, with the clock only
around the launch and device bypass (design notes, Time points of a Vernier frame). The runs below are
``signoff sim signoff/alkvern.toml vernier`` on the schematic, with two or three runs and converter runs
beside them on this machine's 8 cores, one thread a run.

=============================  ==========  ==========  ==========
Figure                         tt          ss_cold     ff_hot
=============================  ==========  ==========  ==========
stop code (margin)             6 (6)       10 (5)      6 (6)
span after trim                5.001 ns    5.022 ns    5.105 ns
least code width               232.7 ps    181.9 ps    181.2 ps
edge margin (edges 1 and 16)   67.6 ps     27.8 ps     52.7 ps
joint error                    68.8 ps     219.0 ps    145.5 ps
largest change a code          5.9%        6.4%        9.0%
frames                         130         132         147
CPU time                       231 s       232 s       300 s
=============================  ==========  ==========  ==========

Against CI's run on 5429f83 (1,011 s, 1,084 s and 1,193 s) a nominal run takes a quarter of the CPU time. Two
ss_cold samples (``--samples 2 --seed 1``, samples 10001 and 10002) took 92 and 101 frames and 148 s and 175 s,
both with a least code width of 0 ps. After the changes to the stop-code search and the samples' brackets (design
notes, Stop-code search past the period), the tt run took 121 frames and two tt samples 77 and 70 frames, with least
code widths of 106.3 ps and 63.3 ps, at 2.6 s to 2.9 s a frame with three runs and a converter run beside them, and
sample 10001 at ss_cold took 75 frames and 168 s. The model bench, whose Vernier runs share the frame, took 66 s at
tt against 138 s, with the same figures to 0.02 LSB and 0.02 dB.

The drawn span bench on the extraction (``signoff sim signoff/vernier_drawn.toml vernier --corner tt``) took 30
frames and 174 s, 5.8 s a frame, about 2.3 times a schematic frame beside the same load. It read 4.955 ns at code 5
from edges 2 and 15.

The tt run with and without device bypass, side by side: span 5.003 ns and 5.006 ns, least code width 238.8 ps and
244.5 ps, joint error 77.1 ps and 70.0 ps, largest change a code 5.5% and 6.0%, 121 and 127 frames, 332 s and 449 s.
A truncation tolerance of 3 instead of 1 read a joint error of 196.4 ps in 142 frames and 231 s, and was not kept.

The whole Vernier bench at each corner with its 8 samples (``signoff sim signoff/alkvern.toml vernier --corner
CORNER --samples 8 -j 2`` on 805e045, the three corners at once with converter runs beside them):

=============================  ==============  ==============  ==============
Figure                         tt              ss_cold         ff_hot
=============================  ==============  ==============  ==============
nominal run, frames and CPU    121, 240 s      131, 260 s      136, 291 s
a sample, frames               50 to 77        66 to 91        55 to 74
a sample, CPU                  86 s to 151 s   125 s to 163 s  110 s to 154 s
least code width, samples      0 to 159.4 ps   −36.1 to        29.8 to
                                               158.1 ps        125.0 ps
all nine runs, CPU             1,214 s         1,419 s         1,340 s
=============================  ==============  ==============  ==============

The 27 runs took 3,973 s of CPU and 2,011 frames, against 17,713 s in CI's run on 5429f83. At ss_cold samples 1 and 6
read −20.0 ps and −36.1 ps (design notes, Samples whose codes cross), and the other six 36.8 ps to 158.1 ps.

Converter, ``signoff sim signoff/alkvern.toml converter --corner tt --samples 2 --seed 1 -j 3``, schematic, with a
mismatch sample converting the trim points and the midscale input alone: samples 10001 and 10002 read 0 LSB at
midscale in 918 s and 896 s of CPU (transient 784 s and 805 s, trims 129 s and 85 s), against about 1,330 s for a
sample of five frames before. A nominal run measured before this change split into 128 s of trims, 783 s of
transient (9.17 µs, about 8,600 time points a µs in the bias wait and in the frames alike) and 357 s for the logic
flow, which the flow bench and the converter's tt run now share (design notes, Converter transient cost).

At ff_hot (converter bench by hand, schematic), vcm moved 0.556 mV to the trip with the 2 pF decoupling, 0.390 mV with
the divider's resistors halved and 0.322 mV with the capacitor doubled, which was kept. The bias bench then settles
every output within 1% in 1.362 µs, 1.636 µs and 1.098 µs at tt, ss_cold and ff_hot, vcm being the slowest.

CI run with the quieter ramp and the converter's defined start
--------------------------------------------------------------

``.ci/run`` ran on a clean clone of 5429f83 with an empty HOME, on this machine's 8 cores (``nproc`` 8). From its
44th minute a check of two Vernier samples ran beside it on up to three cores. It took 85 min 9 s of wall time and
29,681 s of CPU time (495 core-minutes), again far over the 160 core-minutes that would land on a machine with
2 cores. It exited 0 with 297 tests passed. ``signoff run
signoff/alkvern.toml`` ended SIGNOFF OPEN with 35 of 41 spec items passed and every other item in
``signoff/pending``, and all three planted faults caught. ``signoff run signoff/vernier_drawn.toml`` ended SIGNOFF
OPEN: DRC, LVS and extraction passed, the layout fault was caught, and the drawn span from edges 2 and 15 read
4.991 ns (code 5), 4.724 ns (code 9) and 5.046 ns (code 9) at tt, ss_cold and ff_hot, in 267 s, 566 s and 385 s of
CPU.

CPU time of the benches in that run, one thread a run, with eight runs at once:

============================  ===========  ==========================================================
Bench                         CPU time     Runs
============================  ===========  ==========================================================
vernier                       17,713 s     3 nominal (1,011 s to 1,193 s) and 22 samples (452 s to
                                           986 s); 2 samples stopped, their CPU time not printed
converter                     7,909 s      3 nominal (1,290 s to 1,612 s, the tt run with the flow)
                                           and 3 samples (1,193 s to 1,267 s)
model                         758 s        138 s, 307 s and 313 s
vernier, drawn span           1,218 s      267 s, 566 s and 385 s on the extraction
faults                        360 s wall   comparator, logic and model faults
============================  ===========  ==========================================================

The other 2,083 s of the whole went to the two stopped Vernier samples, the faults, the ramp, ramp_loop, bias,
comparator, sampler, logic and flow benches, the builds and pytest, which this run does not separate. The Vernier's runs are about 60% of the whole, and the converter's about 27%.

That commit read the Vernier line as early as the settling seen allowed, and ss_cold samples 1 and 2 stopped there
on a latch still between the rails at the read (design notes, Read time by the settling seen). The bench reads at
five periods again from bf21e5f. Sample 1 at ss_cold, run again on that commit with ``signoff sim
signoff/alkvern.toml vernier --corner ss_cold --samples 2``, trimmed at code 11 with a least code width of 0 ps in
88 frames and 677 s of CPU. The other Vernier figures below come from CI's run, whose nominal runs read at three to
four periods at tt and ff_hot and at five at ss_cold.

Vernier, schematic:

=============================  ==========  ==========  ==========
Figure                         tt          ss_cold     ff_hot
=============================  ==========  ==========  ==========
stop code (margin)             6 (6)       10 (5)      6 (6)
span after trim                5.017 ns    5.014 ns    5.134 ns
least code width               224.1 ps    180.5 ps    201.6 ps
edge margin (edges 1 and 16)   72.6 ps     23.3 ps     54.3 ps
joint error                    80.1 ps     227.7 ps    135.7 ps
largest change a code          6.2%        6.7%        9.1%
hold for 30 cycles             1           1           1
frames                         141         143         160
CPU time                       1,011 s     1,084 s     1,193 s
=============================  ==========  ==========  ==========

The least code width under mismatch was 58.6 ps to 154.3 ps in the 8 samples at tt, 0 ps to 155.0 ps in the 6
samples that ran at ss_cold (sample 6 at 0 ps), and 32.2 ps to 125.3 ps at ff_hot. A sample took 452 s to 708 s of
CPU at tt, 601 s to 986 s at ss_cold and 462 s to 742 s at ff_hot, 63 to 104 frames, about 6.5 s to 11 s a frame
with eight runs at once. The Vernier's 25 finished runs took 17,713 s.

CI's run of the project on 4ad0e9b (the read at five periods) found no sample under vernier_step_positive's limit at
any corner, so the row is met, at its limit: a width of 0 ps means that the code was read at one interval only and
its width is not resolved above zero. Its per-sample figures were not in the part of that log that was kept.

Model, parameters from the schematic's block runs:

=============================  ==========  ==========  ==========
Figure                         tt          ss_cold     ff_hot
=============================  ==========  ==========  ==========
ramp code, stop code           12, 6       14, 10      8, 6
ramp noise at 600 ns           0.232 mV    0.198 mV    0.262 mV
sampled noise                  0.155 mV    0.128 mV    0.178 mV
comparator noise               0.086 mV    0.073 mV    0.104 mV
gain error                     0.067 %FS   0.024 %FS   0.018 %FS
DNL                            0.563 LSB   0.688 LSB   0.750 LSB
INL                            0.778 LSB   1.285 LSB   1.390 LSB
SNDR                           57.43 dB    57.76 dB    56.57 dB
CPU time                       138 s       307 s       313 s
=============================  ==========  ==========  ==========

Each noise figure is an estimate from .noise. With the planted sampling capacitor a decade small, the model's SNDR
at tt was 55.23 dB (``signoff sim`` on a patched copy before this run).

Converter, schematic:

=============================  ==========  ==========  ==========
Figure                         tt          ss_cold     ff_hot
=============================  ==========  ==========  ==========
stop code, ramp code            6, 12       10, 14      6, 8
midscale error                 0 LSB       0 LSB       1 LSB
error at 10% and 90%           0, 0 LSB    0, 1 LSB    1, 0 LSB
agreement with the model       3 LSB       3 LSB       2 LSB
supply current                 0.769 mA    0.405 mA    0.507 mA
of which the logic             0.603 mA    0.278 mA    0.278 mA
top plate, least value         0.079 V     −0.049 V    0.200 V
top plate, below vdd           0.354 V     0.268 V     0.403 V
comparator to arm              7.56 ns     4.9992 ns   8.93 ns
vcm at the trip                0.517 mV    0.468 mV    0.556 mV
input above the span           1023        1023        1023
CPU time                       1,612 s     1,338 s     1,290 s
=============================  ==========  ==========  ==========

In the three mismatch samples at tt, which leave out the frame above the span, the midscale error was 0, 1 and
0 LSB, the model's agreement 11, 13 and 24 LSB, the top plate's least value 0.079 V, 0.077 V and 0.080 V, the arm
margin 7.91 ns, 7.73 ns and 7.63 ns, and the CPU time 1,193 s, 1,209 s and 1,267 s. Every sample now starts from
the ramp of its supplies, so none stops on an operating point. The logic current at tt comes from OpenSTA on the
routed design with its SPEF, and elsewhere from the synthesised netlist, so only the tt figure is the
supply_current row's. vcm's shift at the trip is 0.468 mV to 0.556 mV, about 0.5 LSB, which is not yet a row.
