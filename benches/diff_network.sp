budge-proof difference-network bench
* ---------------------------------------------------------------------------
* diff_network.sp  bridge ratio and sum-node balance of the network alone
* ---------------------------------------------------------------------------
* Both halves take the same input and reference, so SUMP and SUMN differ
* only by the ratio of their arms. A unit AC current into each sum node,
* with every other pin held, reads that node's capacitance at 1 MHz.

.param vcm=0.9
.param vd=0.2

* inputs and references
vin1    in1   0  {vcm+vd/2}
vin2    in2   0  {vcm+vd/2}
vvref   vref  0  {vcm-vd/2}
vout    out   0  {vcm-vd/2}

* capacitance probes
isump   0  sump  dc 0 ac 1
isumn   0  sumn  dc 0 ac 1

xdut    0 in1 in2 vref sump sumn out diff_network

.control
set num_threads = 1
save sump sumn in1 vref

* bridge ratio, against the nominal half of the drive
op
let bridge_err_pct = 100 * (v(sump) - v(sumn)) / ((v(in1) - v(vref)) / 2)
print bridge_err_pct

* sum-node capacitance
ac lin 1 1Meg 1Meg
let omega = 2 * pi * real(frequency)
let sump_ff = 1e15 * imag(1 / v(sump)) / omega
let sumn_ff = 1e15 * imag(1 / v(sumn)) / omega
let cap_diff_ff = sump_ff - sumn_ff
print sump_ff sumn_ff cap_diff_ff
.endc

.end
