budge-proof offset bench
* ---------------------------------------------------------------------------
* offset.sp  input-referred offset and saturation margins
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

.include replicas.spice
.include replicas_ina.spice

* bias bank units
xrep_bnc0 xdut.vbn    xdut.vbnc xdut.xbias.nx0 0   rep_n  w=10 l=1
xrep_bnl0 xdut.xbias.nx0 xdut.vbn 0         0   rep_n  w=20 l=2
xrep_bnc1 xdut.vbp    xdut.vbnc xdut.xbias.nx1 0   rep_n  w=10 l=1
xrep_bnl1 xdut.xbias.nx1 xdut.vbn 0         0   rep_n  w=20 l=2
xrep_bnc2 xdut.vbp2   xdut.vbnc xdut.xbias.nx2 0   rep_n  w=10 l=1
xrep_bnl2 xdut.xbias.nx2 xdut.vbn 0         0   rep_n  w=20 l=2
xrep_bpc0 xdut.vbpc   xdut.vbpc xdut.xbias.px0 vdd rep_pl w=20 l=0.5
xrep_bpl0 xdut.xbias.px0 xdut.vbp vdd       vdd rep_p  w=24 l=6
xrep_bpc3 xdut.vblc   xdut.vbpc xdut.xbias.px3 vdd rep_pl w=20 l=0.5
xrep_bpl3 xdut.xbias.px3 xdut.vbp vdd       vdd rep_p  w=24 l=6

.control
set num_threads = 1
op

* offset at gain 100
let vos_mv = 1e3 * (v(out) - v(vref)) / 100
let vos_abs_uv = 1e3 * abs(vos_mv)
print vos_mv vos_abs_uv

* saturation margin, V_DS - Vdsat, worst unit of each group
let sat_pair_mv = 1e3
let sat_tail_mv = 1e3
let sat_tail_casc_mv = 1e3
let sat_source_mv = 1e3
let sat_source_casc_mv = 1e3
let sat_load_mv = 1e3
let sat_load_casc_mv = 1e3
let sat_stage2_mv = 1e3
foreach amp a1 a2 a3
  set r = xrep_{$amp}
  foreach side 1 2
    let m = 1e3 * (v({$r}.xpair{$side}.dd) - v({$r}.xpair{$side}.ss) - @m.{$r}.xpair{$side}.xd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let sat_pair_mv = min(sat_pair_mv, m)
    let m = 1e3 * (v({$r}.xsrc{$side}.ss) - v({$r}.xsrc{$side}.dd) - @m.{$r}.xsrc{$side}.xd.msky130_fd_pr__pfet_01v8[vdsat])
    let sat_source_mv = min(sat_source_mv, m)
    let m = 1e3 * (v({$r}.xsrcc{$side}.ss) - v({$r}.xsrcc{$side}.dd) - @m.{$r}.xsrcc{$side}.xd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let sat_source_casc_mv = min(sat_source_casc_mv, m)
    let m = 1e3 * (v({$r}.xload{$side}.dd) - v({$r}.xload{$side}.ss) - @m.{$r}.xload{$side}.xd.msky130_fd_pr__nfet_01v8[vdsat])
    let sat_load_mv = min(sat_load_mv, m)
    let m = 1e3 * (v({$r}.xloadc{$side}.dd) - v({$r}.xloadc{$side}.ss) - @m.{$r}.xloadc{$side}.xd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let sat_load_casc_mv = min(sat_load_casc_mv, m)
  end
  let m = 1e3 * (v({$r}.xtail.dd) - v({$r}.xtail.ss) - @m.{$r}.xtail.xd.msky130_fd_pr__nfet_01v8[vdsat])
  let sat_tail_mv = min(sat_tail_mv, m)
  let m = 1e3 * (v({$r}.xtailc.dd) - v({$r}.xtailc.ss) - @m.{$r}.xtailc.xd.msky130_fd_pr__nfet_01v8[vdsat])
  let sat_tail_casc_mv = min(sat_tail_casc_mv, m)
  let m = 1e3 * (v({$r}.xcs.dd) - v({$r}.xcs.ss) - @m.{$r}.xcs.xd.msky130_fd_pr__nfet_01v8[vdsat])
  let sat_stage2_mv = min(sat_stage2_mv, m)
  let m = 1e3 * (v({$r}.xcsrc.ss) - v({$r}.xcsrc.dd) - @m.{$r}.xcsrc.xd.msky130_fd_pr__pfet_01v8[vdsat])
  let sat_stage2_mv = min(sat_stage2_mv, m)
end
let sat_bank_mv = 1e3
foreach r xrep_bnc0 xrep_bnl0 xrep_bnc1 xrep_bnl1 xrep_bnc2 xrep_bnl2
  let m = 1e3 * (v({$r}.dd) - v({$r}.ss) - @m.{$r}.xd.msky130_fd_pr__nfet_01v8[vdsat])
  let sat_bank_mv = min(sat_bank_mv, m)
end
foreach r xrep_bpl0 xrep_bpl3
  let m = 1e3 * (v({$r}.ss) - v({$r}.dd) - @m.{$r}.xd.msky130_fd_pr__pfet_01v8[vdsat])
  let sat_bank_mv = min(sat_bank_mv, m)
end
foreach r xrep_bpc0 xrep_bpc3
  let m = 1e3 * (v({$r}.ss) - v({$r}.dd) - @m.{$r}.xd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let sat_bank_mv = min(sat_bank_mv, m)
end
print sat_pair_mv sat_tail_mv sat_tail_casc_mv sat_source_mv sat_source_casc_mv
print sat_load_mv sat_load_casc_mv sat_stage2_mv sat_bank_mv

* fold current into each load, two units a side
let fold_a1_ua = 2e6 * @m.xrep_a1.xload2.xd.msky130_fd_pr__nfet_01v8[id]
let fold_a2_ua = 2e6 * @m.xrep_a2.xload2.xd.msky130_fd_pr__nfet_01v8[id]
let fold_a3_ua = 2e6 * @m.xrep_a3.xload2.xd.msky130_fd_pr__nfet_01v8[id]
print fold_a1_ua fold_a2_ua fold_a3_ua
.endc

.end
