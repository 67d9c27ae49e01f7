* bias start-up from enable and after a slow supply ramp, with its real loads

* enable from zero with the supply up
vvdd vdd 0 {vdd}
ven ens 0 pwl(0 0 200n 0 200.1n {vdd})
ren ens bias_en 1k
xbias vdd 0 bias_en icmp_out iramp_out vcm bias
vicmp icmp_out icmp 0
viramp iramp iramp_out 0
xcomparator vdd 0 top vcm icmp vdd cmp comparator
ctop top 0 1p
* ramp at code 31, where its reference gate carries the most legs
xramp vdd 0 iramp 0 vdd vdd vdd vdd vdd ramp ramp
vramp ramp 0 0.7

* supply ramp from zero in 100 us, enable tied high
vslow vdds 0 pwl(0 0 100u {vdd})
rslow vdds bias_en_s 1k
xbias_s vdds 0 bias_en_s icmp_out_s iramp_out_s vcm_s bias
vicmp_s icmp_out_s icmp_s 0
viramp_s iramp_s iramp_out_s 0
xcomparator_s vdds 0 top_s vcm_s icmp_s vdds cmp_s comparator
ctop_s top_s 0 1p
xramp_s vdds 0 iramp_s vdds 0 0 0 0 vdds ramp_s ramp

.control
save i(vicmp) i(viramp) v(vcm) i(vramp) i(vvdd)
tran 1n 10u
meas tran icmp_final find i(vicmp) at=10u
meas tran iramp_final find i(viramp) at=10u
meas tran vcm_final find v(vcm) at=10u
meas tran ramp_final find i(vramp) at=10u
meas tran supply_off find i(vvdd) at=150n
let icmp_error = abs(i(vicmp) / icmp_final - 1)
let iramp_error = abs(i(viramp) / iramp_final - 1)
let vcm_error = abs(v(vcm) / vcm_final - 1)
let ramp_error = abs(i(vramp) / ramp_final - 1)
meas tran icmp_settled when icmp_error=0.01 cross=last
meas tran iramp_settled when iramp_error=0.01 cross=last
meas tran vcm_settled when vcm_error=0.01 cross=last
meas tran ramp_settled_coarse when ramp_error=0.01 cross=last
meas tran ramp_settled when ramp_error=0.001 cross=last
let settle_us = (max(max(icmp_settled, iramp_settled), vcm_settled) - 200.05n) * 1e6
let icmp_ua = icmp_final * 1e6
let iramp_ua = iramp_final * 1e6
let ramp_settle_coarse_us = (ramp_settled_coarse - 200.05n) * 1e6
let ramp_settle_us = (ramp_settled - 200.05n) * 1e6
let off_supply_na = -supply_off * 1e9
let ramp_ua = ramp_final * 1e6
print icmp_ua iramp_ua vcm_final settle_us ramp_ua ramp_settle_coarse_us ramp_settle_us off_supply_na

save i(vicmp) i(viramp) i(vicmp_s) i(viramp_s) i(vvdd)
tran 20n 120u
meas tran icmp_fast find i(vicmp) at=120u
meas tran iramp_fast find i(viramp) at=120u
meas tran icmp_slow find i(vicmp_s) at=120u
meas tran iramp_slow find i(viramp_s) at=120u
meas tran supply find i(vvdd) at=120u
let startup_error_pct = 100 * max(abs(icmp_slow / icmp_fast - 1), abs(iramp_slow / iramp_fast - 1))
let bias_supply_ua = -supply * 1e6
print startup_error_pct bias_supply_ua
.endc

.end
