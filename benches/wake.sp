budge-proof wake-up bench
* ---------------------------------------------------------------------------
* wake.sp  wake-up time, peak supply current and VBN overshoot after EN rises
* ---------------------------------------------------------------------------

.include fixture.spice

.param vcm=0.9
.param vd100=2.5m
.param wake=20u stop=60u
.param en_rise=1n

* supplies up, EN low until wake
vdd       vdd       0  {vdd}
vdd_ref   vdd_ref   0  {vdd}
iref      pref      0  {ibias_ref}

* gain 100, +FS/2, tracking
vinp      inp_src   0  {vcm+vd100/2}
vinn      inn_src   0  {vcm-vd100/2}
vvref     vref_src  0  0.9
vrange    range_src 0  {vdd}
ven       en_src    0  pwl(0 0 {wake} 0 {wake+en_rise} {vdd})
vtrack    track     0  1

.tran 10n {stop} 0 50n

.control
set num_threads = 1
save out vdd en_src i(vdd) xdut.vbn
run

* EN edge
let half = v(vdd)[0] / 2
meas tran woke when v(en_src)=$&half rise=1

* last exit from a 1 mV band about the final output
let last = length(time) - 1
let final = v(out)[last]
let deviation = abs(v(out) - final)
meas tran settled when deviation=1m cross=last
let wake_us = 1e6 * (settled - woke)
print wake_us

* peak supply current over the run, and VBN's peak over its final level
* The window starts before EN's midpoint, where a slow EN edge already
* releases the clamps; with EN low the supply draws only leakage.
let idd = -i(vdd)
meas tran idd_peak max idd
let peak_ma = 1e3 * idd_peak
meas tran vbn_peak max v(xdut.vbn)
let vbn_mv = 1e3 * vbn_peak
let vbn_over_mv = 1e3 * (vbn_peak - v(xdut.vbn)[last])
print peak_ma vbn_mv vbn_over_mv
.endc

.end
