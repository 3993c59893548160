budge-proof second-stage bench, A3
* ---------------------------------------------------------------------------
* ota_stage2_a3.sp  stage-2 DC gain from S1 to OUT into 25 kOhm
* ---------------------------------------------------------------------------
* S1 is swept by a DC source. The gain is the slope where OUT crosses
* mid-supply, with the load returned to mid-supply so that it carries no
* current there.

* supplies
vdd     vdd      0  {vdd}
vddref  vdd_ref  0  {vdd}
vmid    mid      0  {vdd / 2}

* bias reference, as in the amplifier fixture
iref    pref  0        10u
xmref   pref  pref  vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout   ibias pref  vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
rsource ibias 0     10Meg
xbias   vdd 0 vdd enb ibias vbn vbnc vbtc vblc vbp vbpc vbp2 bias_bank

* second stage, ENB low from the bank
vs1     s1    0    0.6
xstage  vdd 0 enb s1 out vbp2 ota_stage2_a3
rload   out   mid  25k

.control
set num_threads = 1
save out mid
dc vs1 0.5 1.0 2m
let gain = -deriv(v(out))
let error = v(out) - v(mid)
meas dc s1_mid when error=0 fall=1
meas dc gain_vv find gain at=$&s1_mid
print s1_mid gain_vv
.endc

.end
