budge-proof startup bench
* ---------------------------------------------------------------------------
* startup.sp  gain 100 output, peak supply current and VBN overshoot after
*             IBIAS arrives late with EN high
* ---------------------------------------------------------------------------

.include fixture.spice

.param vcm=0.9
.param vd100=2.5m
.param arrive=10u

* supplies up, reference current late
vdd     vdd       0  {vdd}
vddref  vdd_ref   0  {vdd}
iref    pref      0  pwl(0 0 {arrive} 0 {arrive+1u} {ibias_ref})

* inputs, gain 100, tracking
vinp    inp_src   0  {vcm+vd100/2}
vinn    inn_src   0  {vcm-vd100/2}
vvref   vref_src  0  0.9
vrange  range_src 0  {vdd}
ven     en_src    0  {vdd}
vtrack  track     0  1

* read at the end of the run
.tran 10n 30u 0 50n

.control
set num_threads = 1
save out vref inp_src inn_src xdut.vbnc xdut.vbn i(vdd)
run

let last = length(time) - 1
let gain = (v(out)[last] - v(vref)[last])/(v(inp_src)[last] - v(inn_src)[last])
let err_pct = abs(100*(gain/100 - 1))
let vbnc_v = v(xdut.vbnc)[last]
print err_pct vbnc_v

* peak supply current over the run, and VBN's peak over its final level
let idd = -i(vdd)
meas tran idd_peak max idd
let peak_ma = 1e3 * idd_peak
meas tran vbn_peak max v(xdut.vbn)
let vbn_mv = 1e3 * vbn_peak
let vbn_over_mv = 1e3 * (vbn_peak - v(xdut.vbn)[last])
print peak_ma vbn_mv vbn_over_mv
.endc

.end
