* alkvern vernier: edge detector, 18 delay latches, 18 stop stages, stop-line trim and own bias

.subckt vernier vdd vss bias_en cmp clk arm vrst sc0 sc1 sc2 sc3 stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17

* starving bias
xbias vdd vss bias_en vbn vbp vernier_bias

* set-only start latch and stop launch
xedge vdd vss cmp clk arm vrst start stop vernier_edge

* stop line, two stages a slice; the leading slice delays the stop by two stages so that the
* start, launched by the faster edge detector path, reads F = 1 just ahead of a clock edge
xstoplead vdd vss vbn vbp stop pl0 pl1 vernier_stop
xtrimlead0 vss pl0 sc0 sc1 sc2 sc3 vernier_trim
xtrimlead1 vss pl1 sc0 sc1 sc2 sc3 vernier_trim
xstop0 vdd vss vbn vbp pl1 p0 p1 vernier_stop
xstop1 vdd vss vbn vbp p1 p2 p3 vernier_stop
xstop2 vdd vss vbn vbp p3 p4 p5 vernier_stop
xstop3 vdd vss vbn vbp p5 p6 p7 vernier_stop
xstop4 vdd vss vbn vbp p7 p8 p9 vernier_stop
xstop5 vdd vss vbn vbp p9 p10 p11 vernier_stop
xstop6 vdd vss vbn vbp p11 p12 p13 vernier_stop
xstop7 vdd vss vbn vbp p13 p14 p15 vernier_stop
xstop8 vdd vss vbn vbp p15 p16 p17 vernier_stop

* stop-line trim, one load a stage
xtrim0 vss p0 sc0 sc1 sc2 sc3 vernier_trim
xtrim1 vss p1 sc0 sc1 sc2 sc3 vernier_trim
xtrim2 vss p2 sc0 sc1 sc2 sc3 vernier_trim
xtrim3 vss p3 sc0 sc1 sc2 sc3 vernier_trim
xtrim4 vss p4 sc0 sc1 sc2 sc3 vernier_trim
xtrim5 vss p5 sc0 sc1 sc2 sc3 vernier_trim
xtrim6 vss p6 sc0 sc1 sc2 sc3 vernier_trim
xtrim7 vss p7 sc0 sc1 sc2 sc3 vernier_trim
xtrim8 vss p8 sc0 sc1 sc2 sc3 vernier_trim
xtrim9 vss p9 sc0 sc1 sc2 sc3 vernier_trim
xtrim10 vss p10 sc0 sc1 sc2 sc3 vernier_trim
xtrim11 vss p11 sc0 sc1 sc2 sc3 vernier_trim
xtrim12 vss p12 sc0 sc1 sc2 sc3 vernier_trim
xtrim13 vss p13 sc0 sc1 sc2 sc3 vernier_trim
xtrim14 vss p14 sc0 sc1 sc2 sc3 vernier_trim
xtrim15 vss p15 sc0 sc1 sc2 sc3 vernier_trim
xtrim16 vss p16 sc0 sc1 sc2 sc3 vernier_trim
xtrim17 vss p17 sc0 sc1 sc2 sc3 vernier_trim

* start line, two delay latches a slice, each held by its own stop node
xlatch0 vdd vss vbn vbp start p0 p1 s1 t0 t1 vernier_latch
xlatch1 vdd vss vbn vbp s1 p2 p3 s3 t2 t3 vernier_latch
xlatch2 vdd vss vbn vbp s3 p4 p5 s5 t4 t5 vernier_latch
xlatch3 vdd vss vbn vbp s5 p6 p7 s7 t6 t7 vernier_latch
xlatch4 vdd vss vbn vbp s7 p8 p9 s9 t8 t9 vernier_latch
xlatch5 vdd vss vbn vbp s9 p10 p11 s11 t10 t11 vernier_latch
xlatch6 vdd vss vbn vbp s11 p12 p13 s13 t12 t13 vernier_latch
xlatch7 vdd vss vbn vbp s13 p14 p15 s15 t14 t15 vernier_latch
xlatch8 vdd vss vbn vbp s15 p16 p17 s17 t16 t17 vernier_latch

* dummy slices, so the last stage of each line sees the load of the others
xstop9 vdd vss vbn vbp p17 p18 p19 vernier_stop
xtrim18 vss p18 sc0 sc1 sc2 sc3 vernier_trim
xlatch9 vdd vss vbn vbp s17 p18 p19 s19 t18 t19 vernier_latch

.ends
