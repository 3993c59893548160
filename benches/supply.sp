budge-proof supply bench
* ---------------------------------------------------------------------------
* supply.sp  quiescent supply current after power-up
* ---------------------------------------------------------------------------

.include fixture.spice

.param vcm=0.9

* supplies ramped up in 10 us, inputs shorted
vdd       vdd       0        pwl(0 0 10u {vdd})
vdd_ref   vdd_ref   0        pwl(0 0 10u {vdd})
vinp      inp_src   0        {vcm}
vinn      inn_src   0        {vcm}
vvref     vref_src  0        0.9
vrange    range_src 0        {vdd}
ven       en_src    0        {vdd}
vtrack    track     0        1
iref      pref      0        {ibias_ref}

.control
set num_threads = 1
save vdd#branch vpin#branch
tran 100n 100u

* mean current drawn from vdd, well after the ramp
meas tran vdd_current avg i(vdd) from=60u to=100u
let idd_ua = -1e6 * vdd_current

* with the IBIAS pin's own current counted
meas tran pin_current avg i(vpin) from=60u to=100u
let idd_ibias_ua = idd_ua + 1e6 * pin_current
print idd_ua idd_ibias_ua
.endc

.end
