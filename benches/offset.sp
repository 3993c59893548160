budge-proof offset bench
* ---------------------------------------------------------------------------
* offset.sp  input-referred offset and input-pair headroom
* ---------------------------------------------------------------------------

.include fixture.spice

.param vcm=0.9

* supplies and inputs
vdd       vdd       0  {vdd}
vdd_ref   vdd_ref   0  {vdd}
vinp      inp_src   0  {vcm}
vinn      inn_src   0  {vcm}
vvref     vref_src  0  0.9
vrange    range_src 0  {vdd}
vtrack    track     0  1
iref      pref      0  10u

* input-pair replicas
* ngspice cannot read an operating-point parameter of a device whose name
* holds a bracket, as the pair units (xmip[0] etc.) do. Each replica copies
* the terminal voltages of one side of a pair through unity VCVSs. Its large
* mult cancels its own mismatch draw, and its w and l must track ota_stage1.
.subckt pair_replica drain1 gate1 drain2 gate2 tail
edrain1  d1  0  drain1  0  1
egate1   g1  0  gate1   0  1
edrain2  d2  0  drain2  0  1
egate2   g2  0  gate2   0  1
etail    s   0  tail    0  1
xside1   d1  g1  s  0  sky130_fd_pr__nfet_01v8_lvt w=25 l=4 mult=1e6
xside2   d2  g2  s  0  sky130_fd_pr__nfet_01v8_lvt w=25 l=4 mult=1e6
.ends pair_replica

xreplica1 xdut.xa1.xstage1.f1 xdut.fb1  xdut.xa1.xstage1.f2 inp       xdut.xa1.xstage1.tail pair_replica
xreplica2 xdut.xa2.xstage1.f1 xdut.fb2  xdut.xa2.xstage1.f2 inn       xdut.xa2.xstage1.tail pair_replica
xreplica3 xdut.xa3.xstage1.f1 xdut.sumn xdut.xa3.xstage1.f2 xdut.sump xdut.xa3.xstage1.tail pair_replica

.control
set num_threads = 1
save out vref
+ xdut.xa1.xstage1.f1 xdut.xa1.xstage1.f2 xdut.xa1.xstage1.tail
+ xdut.xa2.xstage1.f1 xdut.xa2.xstage1.f2 xdut.xa2.xstage1.tail
+ xdut.xa3.xstage1.f1 xdut.xa3.xstage1.f2 xdut.xa3.xstage1.tail
op

* offset at gain 100
let vos_mv = 1e3 * (v(out) - v(vref)) / 100
let vos_abs_uv = 1e3 * abs(vos_mv)
print vos_mv vos_abs_uv

* input-pair V_DS margin, worst side of the three op-amps
let vdsat1 = @m.xreplica1.xside1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat2 = @m.xreplica1.xside2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat3 = @m.xreplica2.xside1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat4 = @m.xreplica2.xside2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat5 = @m.xreplica3.xside1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat6 = @m.xreplica3.xside2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin = vector(6)
let margin[0] = v(xdut.xa1.xstage1.f1) - v(xdut.xa1.xstage1.tail) - vdsat1
let margin[1] = v(xdut.xa1.xstage1.f2) - v(xdut.xa1.xstage1.tail) - vdsat2
let margin[2] = v(xdut.xa2.xstage1.f1) - v(xdut.xa2.xstage1.tail) - vdsat3
let margin[3] = v(xdut.xa2.xstage1.f2) - v(xdut.xa2.xstage1.tail) - vdsat4
let margin[4] = v(xdut.xa3.xstage1.f1) - v(xdut.xa3.xstage1.tail) - vdsat5
let margin[5] = v(xdut.xa3.xstage1.f2) - v(xdut.xa3.xstage1.tail) - vdsat6
let pair_vds_margin_mv = 1e3 * vecmin(margin)
print pair_vds_margin_mv
.endc

.end
