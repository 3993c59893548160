budge-proof gain string bench
* ---------------------------------------------------------------------------
* gain_select.sp  string ratio against its ideal at both gains
* ---------------------------------------------------------------------------
* OUT1 and OUT2 are held 10 mV either side of the common mode, and FB1 and
* FB2 float as on the op-amp inputs, so the switches carry no current.

.param vcm=0.9

* FB1 - FB2 is 0.2 mV on nodes near 0.9 V. The default vntol of 1 uV left
* the switch currents unconverged and read 0.05 % at ss_cold, so the
* operating point is solved to 0.1 nV.
.options reltol=1e-6 vntol=1e-10

* supplies and drive
vdd    vdd    0  {vdd}
vout1  out1   0  {vcm + 0.01}
vout2  out2   0  {vcm - 0.01}
vrange range  0  {vdd}
xdut   vdd 0 out1 out2 fb1 fb2 range gain_select

.control
set num_threads = 1
save out1 out2 fb1 fb2

* RANGE high, gain 100
op
let err_g100_pct = 100 * ((v(out1) - v(out2)) / (v(fb1) - v(fb2)) / 100 - 1)
print err_g100_pct

* RANGE low, gain 10
alter vrange dc = 0
op
let err_g10_pct = 100 * ((v(out1) - v(out2)) / (v(fb1) - v(fb2)) / 10 - 1)
print err_g10_pct
.endc

.end
