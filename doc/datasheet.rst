Alkvern datasheet
=================

Alkvern is a 10-bit, 1 MS/s single-slope ADC hard macro on SKY130. The input is sampled on the bottom plate of a
1 pF MIM capacitor whose top plate is the input of an auto-zeroed comparator. A cascoded PMOS source charges a 6 pF
MIM capacitor to make a ramp of 1.875 V/µs, trimmed by a 5-bit code. A 200 MHz Gray counter counts whole clock
periods from the ramp start, and a Vernier line of 18 delay latches times the comparator edge to the next clock edge
in steps of 312.5 ps, set by a 4-bit stop-line code. The raw code is ``16·C − F + 17``, so one raw step is 0.6 LSB,
and the logic maps it onto the output with a stored offset and gain word.

The span is 0.2 V to 1.2 V (1 LSB = 0.977 mV) from a supply of 1.62 V to 1.98 V, over −40 C to 85 C.

Ports
-----

============================  =========  ==========================================================================
Port                          Direction  Function
============================  =========  ==========================================================================
vdd, vss                      supply     1.62 V to 1.98 V, one domain for the analog core and the logic
vin                           input      0.2 V to 1.2 V, from a source of at most 1 kΩ; up to vdd reads 1023
clk                           input      200 MHz
rst_n                         input      asynchronous reset, active low
en                            input      enables the bias; the first frame starts 600 cycles after bias_en rises
we, waddr[1:0], wdata[13:0]   input      trim write, taken at the next frame start
data[9:0]                     output     corrected code, updated in cycle 199
valid                         output     high for cycle 199 of each frame after the wait
raw[11:0]                     output     uncorrected code for the production trim, 4095 with no stop
============================  =========  ==========================================================================

Trim registers
--------------

=====  ==========  =====  ===========  ==================================================
waddr  Register    Bits   Reset value  Function
=====  ==========  =====  ===========  ==================================================
0      ramp code   4:0    16           ramp current, 22 + code units
1      stop code   3:0    8            stop-line delay, a higher code gives a shorter step
2      offset      11:0   0            raw units
3      gain        13:0   8192         1.13 format, about 0.6 after trim
=====  ==========  =====  ===========  ==================================================

The output is ``clamp(round((raw − offset)·gain/8192), 0, 1023)``. A write is taken at the start of the next frame,
and a write in the last cycle of a frame is taken at the frame that follows.

Frame
-----

A conversion takes 200 clock periods. Cycle 0 is the edge on which trk rises.

========================  ================================================================================
Cycle                     Event
========================  ================================================================================
0                         trk rises (az is already high), the ramp is held at vss, the Vernier is in reset
30                        az falls, the top plate holds the comparator offset
32                        trk falls, the input is held on the bottom plate
34                        conv rises, the bottom plate follows the ramp
36                        vrst falls and arm rises
38                        ramp_rst falls, the ramp starts and the counter counts
stop + 4                  t[17:0] is read
stop + 5                  az rises and arm falls (cycle 180 without a stop)
145 or stop + 6           conv falls, and ramp_rst rises one cycle later
185                       raw is updated
199                       data and valid
========================  ================================================================================

After en rises the sequencer waits 600 cycles for the bias to settle, with the core tracking and auto-zeroed, and
valid stays low. When en falls in mid-frame, the frame is dropped without a valid and the wait starts again at the
next rise of en. An input above the window gives no stop and reads 1023 (raw 4095), and the next frame converts
normally. An input below the ramp's start reads 0.

Trim procedure
--------------

The production trim runs at each corner, on the same block benches as the sign-off:

1. The stop code is searched on the Vernier's free stage delays until sixteen steps span 5 ns, the span corrected
   by edges 2 and 15 located at the block's ports. A search that ends on code 0 or 15 fails.
2. The ramp code is binary-searched on the ramp bench until the ramp rises 1 V in 533.3 ns. A search that ends on
   an end code fails.
3. Inputs at 5% and 95% of the span are converted (16 times each in the model, once on transistors), and the offset
   and gain words are computed from their raw codes so that the two points land on codes 51 and 973. The words are
   written through the trim port.

Characteristics
---------------

Every figure below names its source and its run. ``CI`` is CI's run of ``signoff run signoff/alkvern.toml`` on a
clean clone of 430fed9 (``doc/runs.rst``, CI run with frames of their own), on the schematics. Model figures take their parameters from that corner's block runs in the same run. The corners are tt
(1.8 V, 25 C), ss_cold (1.62 V, −40 C, high resistors and capacitors) and ff_hot (1.98 V, 85 C, low resistors and
capacitors). A figure that misses its limit is marked open and stands in ``signoff/pending``.

=======================  ===============  =============  =============  =============  ==============================
Row                      Limit            tt             ss_cold        ff_hot         Source and run
=======================  ===============  =============  =============  =============  ==============================
vernier_span             4.85 to 5.15 ns  5.003 ns       5.025 ns       5.086 ns       schematic, CI
vernier_drawn_span       4.85 to 5.15 ns  fails (open);  4.706 ns       5.064 ns from  extraction, CI
                                          4.955 ns from  (open)         edges 2 and
                                          edges 2 and                   15 alone
                                          15
vernier_step_positive    above 0 ps,      0 ps least     −36.1 ps       29.8 ps        schematic, CI
                         8 samples                       (open)
midscale_typical         2 LSB,           1 LSB; 1, 0    \              \              schematic, CI
                         3 samples        and 0 LSB in
                                          the samples
midscale                 3 LSB            1 LSB          1 LSB          1 LSB          schematic, CI
supply_current           0.8 mA           0.762 mA       \              \              schematic and OpenSTA, CI
gain_error               0.3 %FS          0.067 %FS      0.024 %FS      0.024 %FS      model, CI
dnl                      0.8 LSB          0.563 LSB      0.625 LSB      0.687 LSB      model on the schematic
                                                                                       Vernier, CI; drawn
                                                                                       Vernier: fails at
                                                                                       ss_cold, at limit at tt
inl                      1.5 LSB          0.737 LSB      1.305 LSB      1.328 LSB      model, CI
sndr                     56 dB            57.47 dB       57.74 dB       56.79 dB       model, CI, noise from .noise
sndr_stretch             58 dB            57.47 dB       57.74 dB       56.79 dB       stretch, gates nothing
model_agreement          2 LSB            4 LSB (open)   2 LSB          2 LSB          model and schematic, CI
autozero_stability       45 degrees       58.1           50.8           62.4           schematic, CI
comparator_noise         0.3 mV stretch   0.082 mV       0.070 mV       0.099 mV       schematic, .noise estimate, CI
bias_settle              2 µs             1.36 µs        1.64 µs        1.10 µs        schematic, CI
bias_startup             1%               9.2e-5 %       7.5e-5 %       0 %            schematic, CI
logic_bench              0 failures       0              \              \              RTL and netlist, Icarus, CI
logic_reset              0 unknown        0              \              \              RTL and netlist, Icarus, CI
flow_setup               0 ns             0.177 ns       \              \              routed, slow corner, CI
flow_hold                0 ns             0.066 ns       \              \              routed, slow corner, CI
flow_violations          0                0              \              \              routed, CI
=======================  ===============  =============  =============  =============  ==============================

The supply current and the model's agreement with the transistors come from the converter bench, whose figures at
each corner are in ``doc/runs.rst``. With the logic current from OpenSTA on the routed design, the supply
current at tt is 0.762 mA of the 0.8 mA allowed, of which the logic draws 0.596 mA. A mismatch sample converts the
trim points and the midscale input alone, so the model's agreement is judged on the nominal runs only.

The drawn span is read from F edges 2 and 15 as 16/13 of their distance. Those edges hold 13 codes, and on the
drawn line the code widths alternate between the two stage kinds far more than on the schematic, so that reading is
not sixteen mean steps: the row fails at tt as well as at ss_cold, and the ff_hot figure rests on edges 2 and 15
alone. The benches have not bracketed the drawn line's inner edges at its trimmed code, and no bench converts
through the drawn Vernier, so neither this verdict nor the one on DNL below is a figure of the project's runs. The
same alternation leaves some output codes holding one narrow raw code, a small part of an LSB wide, so with the
drawn Vernier DNL fails at ss_cold and is at its limit at tt. The DNL figures in the table use the schematic
Vernier's edges.

Curves
------

.. figure:: model_linearity.png

   DNL and INL of the model at tt, from a histogram of 16 hits a code with the model's noise at zero. Generated by
   ``make plots`` (``doc/plots.py``) from the model bench's run folder in CI's run on 430fed9, as are the two below.

.. figure:: model_spectrum.png

   Output spectrum of the model at tt, a 4096-point coherent record of a 99.85 kHz sine at −0.5 dBFS, no window.
   Generated by ``make plots``.

.. figure:: vernier_edges.png

   The Vernier's F edges at the trimmed stop code at each corner, as the model takes them: edges 1, 2, 15 and 16
   located at the block's ports, the inner ones predicted from the free stage delays. Generated by ``make plots``
   from the model's parameter files.

.. figure:: vernier_layout.png

   The drawn Vernier with its starving bias, 34,302 µm². Generated by ``make layout-png`` from the GDS that
   ``layout/vernier.tcl`` draws.

Model
-----

The real-number model (``model/alkvern_core.sv``) stands in for the analog core beside the logic's own RTL, built
by Verilator. Its parameters come from the corner's block runs in the model bench (``python3 -m alkvern.model``),
and its noise from a fixed seed:

=====================  ========================================================================================
Part                   Model and source
=====================  ========================================================================================
sampler                held = vin + n₁, n₁ of the rms noise across the sampling capacitor while it tracks with the
                       auto-zero loop closed (estimate from .noise)
ramp                   a table of the ramp voltage every 5 ns from the ramp start, at the trimmed code, from the
                       ramp bench's 90% frame up to 10 ns before the comparator trips, plus n₂·√(t), with n₂ from
                       the ramp source's current noise in .noise weighted by the 600 ns integration
comparator             trips where ramp + ramp noise reaches held + n₃, n₃ its input noise from .noise; the start
                       follows by the delay measured from the ramp crossing to the comparator edge at midscale
Vernier                F = 1 + the number of F edges below the start-to-clock interval, the 16 edges at the
                       trimmed stop code
logic                  alkvern_ctrl as written, with its decode, correction and trim registers
=====================  ========================================================================================

The bench trims through the write port, then takes the gain error from 16 conversions at each of 10% and 90% of the
span, DNL and INL from a uniform input ramp of 16 hits a code with the noise at zero, and SNDR from the coherent
record. The comparator delay grows with the input by 0.45 ns/V at tt, 1.00 ns/V at ss_cold and −0.20 ns/V at
ff_hot, a gain term that the trim removes, so the model takes the delay at midscale.

Vernier
-------

The Vernier and its starving bias are one block, drawn as one cell by ``layout/vernier.tcl`` from the PDK's Magic
device generators. Its bias has two branches, each a res_high_po from vdd into an lvt diode array. The stop branch
carries the stop code as fifteen 2.9 kΩ units bypassed in groups of 1, 2, 4 and 8, so a higher code lengthens the
stop delay in steps of 7 ps to 13 ps and shortens the Vernier step. The start first passes a stop-line slice and
the stop a start-line slice, which places the stop two trimmed steps behind the start at every corner. Its own
configuration of kind analog checks DRC, LVS, extraction and the span from edges 2 and 15 on the extracted cell.
The Vernier rows of the models configuration, the converter and the model are still judged on the schematic with
the wire of the drawn middle slice on every stage.

Logic
-----

alkvern_ctrl goes through the stock OpenROAD flow on sky130_fd_sc_hd at a 5 ns clock (``flow/run.sh``), routed
with no DRC or antenna violation on a die of 166.95 µm square holding 1,296 cells besides fill and tap cells.
OpenSTA times the routed design with its SPEF at ss, −40 C, 1.60 V and at ff, −40 C, 1.95 V, with derates of 0.95
early and 1.05 late. Clocks are gated with sky130_fd_sc_hd__dlclkp, and the clock tree draws about 46% of the logic
power.
