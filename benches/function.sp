budge-proof function bench
* ---------------------------------------------------------------------------
* function.sp  gain error on the ADC sample, both ranges
* ---------------------------------------------------------------------------

.include fixture.spice

.param vcm=0.9
.param ramp=10u
.param vd100=2.5m vd10=25m

* sample schedule
* Each input step comes 0.5 us into a hold, and tracking resumes 2 us into it.
.param hold1=30u hold2=42u hold3=50u hold4=58u
.param step1={hold1+0.5u} step2={hold2+0.5u} step3={hold3+0.5u}
.param track2={hold1+2u} track3={hold2+2u} track4={hold3+2u}

* supplies
vdd     vdd       0  pwl(0 0 {ramp} {vdd})
vddref  vdd_ref   0  pwl(0 0 {ramp} {vdd})
iref    pref      0  {ibias_ref}

* inputs: +vd100, -vd100, then +vd10, -vd10
vinp    inp_src   0  pwl(0 {vcm+vd100/2} {step1} {vcm+vd100/2} {step1+1n} {vcm-vd100/2}
+                        {step2} {vcm-vd100/2} {step2+1n} {vcm+vd10/2}
+                        {step3} {vcm+vd10/2} {step3+1n} {vcm-vd10/2})
vinn    inn_src   0  pwl(0 {vcm-vd100/2} {step1} {vcm-vd100/2} {step1+1n} {vcm+vd100/2}
+                        {step2} {vcm+vd100/2} {step2+1n} {vcm-vd10/2}
+                        {step3} {vcm-vd10/2} {step3+1n} {vcm+vd10/2})
vvref   vref_src  0  0.9

* gain 100 up to the second step, gain 10 after
vrange  range_src 0  pwl(0 0 {ramp} {vdd} {step2} {vdd} {step2+1n} 0)
ven     en_src    0  pwl(0 0 {ramp} {vdd})

* ADC track and hold
vtrack  track     0  pwl(0 1 {hold1} 1 {hold1+1n} 0 {track2} 0 {track2+1n} 1
+                        {hold2} 1 {hold2+1n} 0 {track3} 0 {track3+1n} 1
+                        {hold3} 1 {hold3+1n} 0 {track4} 0 {track4+1n} 1
+                        {hold4} 1 {hold4+1n} 0)

.tran 10n {hold4+2u} 0 50n

.control
set num_threads = 1
save samp track inp_src inn_src out i(vdd) xdut.vbn
run

* held samples, 1 us into each hold
let vd = v(inp_src) - v(inn_src)
meas tran hold1 when v(track)=0.5 fall=1
meas tran hold2 when v(track)=0.5 fall=2
meas tran hold3 when v(track)=0.5 fall=3
meas tran hold4 when v(track)=0.5 fall=4
let read1 = hold1 + 1u
let read2 = hold2 + 1u
let read3 = hold3 + 1u
let read4 = hold4 + 1u
meas tran samp1 find v(samp) at=$&read1
meas tran samp2 find v(samp) at=$&read2
meas tran samp3 find v(samp) at=$&read3
meas tran samp4 find v(samp) at=$&read4
meas tran vd1 find vd at=$&hold1
meas tran vd2 find vd at=$&hold2
meas tran vd3 find vd at=$&hold3
meas tran vd4 find vd at=$&hold4

* gain error per range and worst
let gain_err_g100_pct = 100*((samp1 - samp2)/(100*(vd1 - vd2)) - 1)
let gain_err_g10_pct = 100*((samp3 - samp4)/(10*(vd3 - vd4)) - 1)
let gain_err_pct = max(abs(gain_err_g100_pct), abs(gain_err_g10_pct))
print gain_err_g100_pct gain_err_g10_pct gain_err_pct

* power-up: peak supply current and VBN's peak over its level at the first hold
let idd = -i(vdd)
meas tran powerup_idd max idd to=$&hold1
let powerup_peak_ma = 1e3 * powerup_idd
meas tran powerup_vbn max v(xdut.vbn) to=$&hold1
meas tran settled_vbn find v(xdut.vbn) at=$&hold1
let powerup_vbn_over_mv = 1e3 * (powerup_vbn - settled_vbn)
print powerup_peak_ma powerup_vbn_over_mv
.endc

.end
