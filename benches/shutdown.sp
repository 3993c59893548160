budge-proof shutdown bench
* ---------------------------------------------------------------------------
* shutdown.sp  supply and IBIAS pin currents with EN low
* ---------------------------------------------------------------------------

.include fixture.spice

.param vcm=0.9
.param vd100=2.5m
.param range=1

* supplies up, EN low throughout
vdd       vdd       0  {vdd}
vdd_ref   vdd_ref   0  {vdd}
iref      pref      0  {ibias_ref}

* gain 100, +FS/2, tracking
vinp      inp_src   0  {vcm+vd100/2}
vinn      inn_src   0  {vcm-vd100/2}
vvref     vref_src  0  0.9
vrange    range_src 0  {range*vdd}
ven       en_src    0  0
vtrack    track     0  1

* Currents come from a settled transient, because a failed operating point
* would silently become a transient one.
.tran 10n 20u 0 50n

.control
set num_threads = 1
save vdd#branch vpin#branch
run

* mean currents over the last 2 us
meas tran vdd_off avg i(vdd) from=18u to=20u
meas tran pin_off avg i(vpin) from=18u to=20u
let shutdown_na = -1e9 * vdd_off
let ibias_off_na = 1e9 * pin_off
print shutdown_na ibias_off_na
.endc

.end
