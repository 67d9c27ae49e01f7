* comparator auto-zero loop, noise and settling with its bias and sampler

vvdd vdd 0 {vdd}
ven en 0 {vdd}
ren en bias_en 1k
vaz azs 0 {vdd}
raz azs az 100
vtrk trks 0 {vdd}
rtrk trks trk 100
vconv convs 0 0
rconv convs conv 100
vin vins 0 pwl(0 0.2 400n 0.2 400.1n 1.2 1400n 1.2 1400.1n 0.2)
rin vins vin 1k

xbias vdd 0 bias_en icmp iramp vcm_bias bias
xsampler vdd 0 vin ramp trk conv top sampler
xcomparator vdd 0 top vcm icmp az cmp comparator
xramp vdd 0 iramp vdd 0 0 0 0 vdd ramp ramp
ccmp cmp 0 5f

* vprobe adds a small signal to vcm for .ac only. The loop stays closed and its gain is T/(1-T) from the
* closed-loop transfer T to top, because the preamp amplifies vcm and top alike below its mirror pole.
vprobe vcm vcm_bias dc 0 ac 1

* rbreak ties top to vhold for the open-loop gain and noise only, at the level that the auto-zero left
rbreak top hold 1e12
vhold hold 0 0

.control
save v(top) v(vcm) v(vcm_bias) v(hold) v(xcomparator.pre)

* full-scale steps at the bottom plate, az and trk held high
tran 100p 2400n
meas tran top_up find v(top) at=550n
meas tran top_up_final find v(top) at=1350n
meas tran top_down find v(top) at=1550n
meas tran top_down_final find v(top) at=2350n
let residual = max(abs(top_up - top_up_final), abs(top_down - top_down_final))
let autozero_residual_lsb = residual / 0.9765625e-3
print autozero_residual_lsb

* loop gain through the closed az gate
ac dec 40 1k 10g
let loop = (v(top) / (v(vcm) - v(vcm_bias))) / (1 - v(top) / (v(vcm) - v(vcm_bias)))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac loop_dc_db find loop_db at=1k
meas ac unity_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + unity_deg
print loop_dc_db unity_hz phase_margin_deg

* open loop at the auto-zero level
op
let held = v(top)
alter vhold dc = held
alter rbreak = 1
alter vaz dc = 0
alter vprobe ac = 0
alter vhold ac = 1
ac lin 1 100k 100k
let gain = abs(v(xcomparator.pre) / v(hold))
let preamp_gain_db = db(gain)
print preamp_gain_db
* noise from 100 kHz to 10 GHz at the preamp output, referred to the input by the gain at 100 kHz.
* The auto-zero at the frame rate removes the flicker noise below this band.
delete all
noise v(xcomparator.pre) vhold dec 20 100k 10g
let noise_mv = 1000 * onoise_total / ac2.gain
print noise_mv
.endc

.end
