Alkvern datasheet
=================

Alkvern is a 10-bit, 1 MS/s single-slope ADC hard macro on SKY130. The input is sampled on the bottom plate of a
1 pF MIM capacitor whose top plate is the input of an auto-zeroed comparator. A cascoded PMOS source charges a 6 pF
MIM capacitor to make a ramp of 1.875 V/µs, trimmed by a 5-bit code. A 200 MHz Gray counter counts whole clock
periods from the ramp start, and a Vernier line of 18 delay latches times the comparator edge to the next clock edge
in steps of 312.5 ps, set by a 4-bit stop-line code. The raw code is ``16·C − F + 17``, so one raw step is 0.6 LSB,
and the logic maps it onto the output with a stored offset and gain word.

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

The output is ``clamp(round((raw − offset)·gain/8192), 0, 1023)``.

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

The bottom plate rides the ramp to about 1 V before conv opens, and az stays closed from the stop to cycle 30 of
the next frame, so the top plate is held while the bottom plate returns and stays between the rails. The core
tracks and auto-zeroes through the bias wait.

The Vernier and its starving bias are one block, drawn as one cell by ``layout/vernier.tcl`` from the PDK's Magic
device generators (``doc/vernier_layout.png``, made by ``make layout-png``). Its bias has two branches, each a
res_high_po from vdd into an lvt diode. The stop branch carries the stop code as fifteen 2.9 kΩ units bypassed in
groups of 1, 2, 4 and 8, so a higher code lengthens the stop delay in steps of 7 ps to 13 ps and shortens the
Vernier step. The start first passes a stop-line slice and the stop a start-line slice, which places the stop two
trimmed steps behind the start at every corner. Its own configuration of kind analog checks DRC, LVS, extraction
and the span on the extracted cell. The Vernier rows of the models configuration are still judged on the
schematic with estimated wire loads.
