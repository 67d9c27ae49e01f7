* sampler on-resistance of the track and conversion gates

vvdd vdd 0 {vdd}
vtrk trk 0 {vdd}
vconv conv 0 {vdd}
vramp ramp 0 0.2
vdiff vin ramp 10m
ctop top 0 1p
* rtop gives the top plate a DC path, without which the operating point fell back to a transient.
* Only capacitors join the plate to the gates, so rtop carries no current in the DC sweep.
rtop top 0 1g

xsampler vdd 0 vin ramp trk conv top sampler

* both gates are closed, so one current passes the track gate, the bottom plate and the conversion gate
.control
dc vramp 0.19 1.31 0.005
let current = -i(vdiff)
let rtrk = (v(vin) - v(xsampler.bot)) / current
let rconv = (v(xsampler.bot) - v(ramp)) / current
let ron_trk_kohm = vecmax(rtrk) / 1000
let ron_conv_kohm = vecmax(rconv) / 1000
print ron_trk_kohm
print ron_conv_kohm
.endc

.end
