* alkvern analog core: bias, ramp, sampler, comparator and vernier

.subckt alkvern_core vdd vss vin clk bias_en trk az conv ramp_rst arm vrst rc0 rc1 rc2 rc3 rc4 sc0 sc1 sc2 sc3
+ stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17

* references
xbias vdd vss bias_en icmp iramp vcm bias

* input and ramp
xramp vdd vss iramp ramp_rst rc0 rc1 rc2 rc3 rc4 ramp ramp
xsampler vdd vss vin ramp trk conv top sampler

* comparator drives the start of the vernier
xcomparator vdd vss top vcm icmp az cmp comparator
xvernier vdd vss bias_en cmp clk arm vrst sc0 sc1 sc2 sc3 stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 vernier

.ends
