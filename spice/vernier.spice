* alkvern vernier: edge detector, 18 delay latches, 18 starved stop stages and their own bias

.subckt vernier vdd vss bias_en cmp clk arm vrst sc0 sc1 sc2 sc3 stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17

* starving bias, the stop branch set by the stop code
xbias vdd vss bias_en sc0 sc1 sc2 sc3 vbn_start vbp_start vbn_stop vbp_stop vernier_bias

* set-only start latch and stop launch
xedge vdd vss cmp clk arm vrst start stop vernier_edge

* crossed lead slices: the start first passes a stop-line slice and the stop a start-line slice, so the
* stop launches two trimmed steps late at every corner, which puts edges 1 and 16 inside the clock period
xleadstart vdd vss vbn_stop vbp_stop start l0 l1 vernier_stop
xleadstop vdd vss vbn_start vbp_start stop vdd vss lq lt0 lt1 vernier_latch
* the latch enables that every stop slice drives, here on the start's lead slice
xleadload vdd vss vbn_start vbp_start vss l0 l1 lg lu0 lu1 vernier_latch

* stop line, two stages a slice
xstop0 vdd vss vbn_stop vbp_stop lq p0 p1 vernier_stop
xstop1 vdd vss vbn_stop vbp_stop p1 p2 p3 vernier_stop
xstop2 vdd vss vbn_stop vbp_stop p3 p4 p5 vernier_stop
xstop3 vdd vss vbn_stop vbp_stop p5 p6 p7 vernier_stop
xstop4 vdd vss vbn_stop vbp_stop p7 p8 p9 vernier_stop
xstop5 vdd vss vbn_stop vbp_stop p9 p10 p11 vernier_stop
xstop6 vdd vss vbn_stop vbp_stop p11 p12 p13 vernier_stop
xstop7 vdd vss vbn_stop vbp_stop p13 p14 p15 vernier_stop
xstop8 vdd vss vbn_stop vbp_stop p15 p16 p17 vernier_stop

* start line, two delay latches a slice, each held by its own stop node
xlatch0 vdd vss vbn_start vbp_start l1 p0 p1 s1 t0 t1 vernier_latch
xlatch1 vdd vss vbn_start vbp_start s1 p2 p3 s3 t2 t3 vernier_latch
xlatch2 vdd vss vbn_start vbp_start s3 p4 p5 s5 t4 t5 vernier_latch
xlatch3 vdd vss vbn_start vbp_start s5 p6 p7 s7 t6 t7 vernier_latch
xlatch4 vdd vss vbn_start vbp_start s7 p8 p9 s9 t8 t9 vernier_latch
xlatch5 vdd vss vbn_start vbp_start s9 p10 p11 s11 t10 t11 vernier_latch
xlatch6 vdd vss vbn_start vbp_start s11 p12 p13 s13 t12 t13 vernier_latch
xlatch7 vdd vss vbn_start vbp_start s13 p14 p15 s15 t14 t15 vernier_latch
xlatch8 vdd vss vbn_start vbp_start s15 p16 p17 s17 t16 t17 vernier_latch

* dummy slices, so the last stage of each line sees the load of the others
xstop9 vdd vss vbn_stop vbp_stop p17 p18 p19 vernier_stop
xlatch9 vdd vss vbn_start vbp_start s17 p18 p19 s19 t18 t19 vernier_latch

.ends
