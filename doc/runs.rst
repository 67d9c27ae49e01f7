Runs
====

Every figure below comes from a schematic simulation in ngspice 45, one thread a run, with the command named in
each table. None comes from an extraction or from the model.

Trim at tt
----------

The converter bench trims before it converts. At tt, 1.8 V and 25 C
(``signoff sim signoff/alkvern.toml converter --corner tt --samples 0``, second Vernier cut):

==================  ======  ============================================
Trim                Value   Found by
==================  ======  ============================================
stop code           12      binary search on the Vernier bench, span 5.049 ns
ramp code           11      binary search on the ramp bench, 1.878 V/µs
offset word         410     conversions at 5% and 95% of the span
gain word           4937    the same conversions (0.6027 in 1.13 format)
==================  ======  ============================================

The five conversions of that run:

=======  =========  ========  ===========  ===========
Point    vin (V)    raw       data         due
=======  =========  ========  ===========  ===========
5%       0.25029    495       51           51
95%      1.15068    2025      973          973
10%      0.30029    579       102          102
50%      0.70049    1259      512          512
90%      1.10068    1941      923          922
=======  =========  ========  ===========  ===========

At ss_cold the same bench chose stop code 2 (span 4.980 ns) and ramp code 12 and read a midscale error of 1 LSB with
0.384 mA of supply current. At ff_hot the stop-code search ends on code 15, so the bench fails there.

With three mismatch samples at tt (``signoff sim signoff/alkvern.toml converter --corner tt --samples 3``) the
midscale error was 1 LSB in each sample, the stop code 12 to 13, the ramp code 10 to 11 and the supply current
0.417 mA to 0.420 mA. With the first Vernier cut the same run read 1 LSB to 2 LSB, and the midscale code read 510 or
511 in every run. Much of that systematic error is the ramp's bow: at tt its
crossing of the midscale input comes 1.15 ns (3.7 raw codes) earlier than the line through the 5% and 95% crossings,
because the slope falls from 1.899 V/µs at 0.05 V to 1.861 V/µs at 1.3 V.

Note that the trim searches run in decks of their own, so their mismatch draws are not those of the converter
transient in the same sample.

``make sim`` converts one input at tt after the same trims. With the first Vernier cut and the ramp before the bow
change it converted 0.7 V to raw 1257 and data 510 (stop code 6, ramp code 11, offset 410, gain 4937) in 670 s of
CPU time.

Block figures at the corners
----------------------------

From ``signoff sim signoff/alkvern.toml BENCH --corner CORNER --samples 0``:

=====================================  ==========  ==========  ==========
Figure                                 tt          ss_cold     ff_hot
=====================================  ==========  ==========  ==========
comparator phase_margin_deg            93.6        89.6        96.3
comparator noise_mv                    0.093       0.079       0.113
comparator autozero_residual_lsb       0.173       0.229       0.129
comparator preamp_gain_db              34.7        35.8        32.6
bias settle_us                         0.69        0.819       0.547
bias startup_error_pct                 9.2e-5      9.3e-5      6.3e-5
bias ramp_settle_us                    1.56        1.35        1.34
sampler ron_trk_kohm, ron_conv_kohm    1.44        5.86        0.97
ramp ramp_code (margin)                11 (11)     12 (12)     8 (8)
ramp slope_v_per_us                    1.878       1.856       1.851
ramp rout_mohm                         510         85.6        289
ramp largest_step_pct                  4.54        4.54        4.52
=====================================  ==========  ==========  ==========

The ramp figures above are those of the boosted cascode before the bow was mended. With the narrower cascode and
the compensating junction the ramp bench gave:

=====================================  ==========  ==========  ==========
Figure                                 tt          ss_cold     ff_hot
=====================================  ==========  ==========  ==========
ramp ramp_code                         11          13          8
ramp slope_v_per_us                    1.871       1.900       1.851
ramp rout_mohm                         199         64.0        58.0
ramp largest_step_pct                  4.54        4.54        4.52
ramp bow_lsb                           -0.147      -0.290      +1.214
bias ramp_settle_us                    0.891       not run     not run
=====================================  ==========  ==========  ==========

The converter figures in this file were taken with the ramp before this change.

The bias figures at ss_cold and ff_hot were taken before the estimated wire loads were added to the bias outputs.
At tt the settling time moved from 0.680 µs to 0.690 µs with them.

Crossings
---------

The shortest benches ran once at three crossings with ``--at`` (schematic, no mismatch). This is not yet the
complete crossings run, which stands in ``signoff/pending``.

============================  ================  ================  ================
Figure                        ff, 1.62 V, 85 C  ss, 1.8 V, 85 C   ff, 1.8 V, -40 C
============================  ================  ================  ================
sampler largest ron (kΩ)      1.46              2.55              0.88
comparator preamp gain (dB)   29.1              32.2              36.4
comparator phase margin       at least 91.9 degrees at all three
comparator residual           at most 0.18 LSB at all three
============================  ================  ================  ================

The preamp gain of 29.1 dB at ff, 1.62 V and 85 C misses the plan's 30 dB, because the tail runs at 45 µA there as
icmp spreads to 1.44 times typical. A longer input pair lifts the gain to 30.3 dB but raises the auto-zero residual
to 0.74 LSB at ss_cold, so it was not taken.

CPU time
--------

CPU time of one run at tt, one thread:

==========  ===========  ===============================================================
Bench       CPU time     What it runs
==========  ===========  ===============================================================
comparator  10 s         .ac, .noise and an auto-zero transient
bias        16 s         start-up from zero, slow supply ramp, ramp current settling
sampler     1.3 s        on-resistance sweep of both gates
ramp        114 s        ramp-code search, output resistance, step sizes and one run per bow input
logic       9.1 s        five Icarus testbenches on the RTL, four again on the netlist
converter   889 s        stop-code and ramp-code searches, one 8.2 µs transient, power
vernier     620 s        stop-code search, 16 edges at the chosen code, joint sweep, hold
==========  ===========  ===============================================================

The converter's transient alone took 15 minutes of wall time. ngspice cuts trtol to 1 when code models are present,
which the d_cosim logic and its bridges are, so the deck sets ``xtrtol=7`` and the KLU solver. A 400 ns piece of the
same deck took 80 s without them and 29 s with them.

CI run
------

The whole of ``.ci/run`` ran once on a clean clone with an empty HOME, on this machine's 8 cores. It took 48 min 54 s
of wall time, of which the spec check of ``signoff run`` took 2932 s. That run ended SIGNOFF FAIL only because the
pending key of vernier_stop_code_margin ran into its reason, and the make target stopped before pytest. The key was
mended, pytest passed on the same clone (82 tests in 19 s), and the whole of ``.ci/run`` ran again on a new clone.
It ended SIGNOFF OPEN, with every failing item in ``signoff/pending``, 82 tests passed and exit 0. Figures at tt: midscale error 0 LSB in each of the three mismatch samples and 0 LSB at ss_cold, supply
current 0.420 mA. Most of the time goes to the Vernier bench (27 runs of about 10 minutes) and the converter bench
(6 runs of about 15 to 25 minutes). On a machine with 2 cores the same run would take about four times as long,
beyond CI's limit of 120 minutes, so the Vernier bench's CPU time must come down.
