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
ven       en_src    0  {vdd}
vtrack    track     0  1
iref      pref      0  {ibias_ref}

.include replicas.spice
.include replicas_ina.spice

* bias bank units
xrep_bnc0 xdut.vbn    xdut.vbnc xdut.xbias.nx0 0   rep_n  w=20 l=1
xrep_bnl0 xdut.xbias.nx0 xdut.vbn 0         0   rep_n  w=20 l=2
xrep_bnc1 xdut.vbp    xdut.vbnc xdut.xbias.nx1 0   rep_n  w=20 l=1
xrep_bnl1 xdut.xbias.nx1 xdut.vbn 0         0   rep_n  w=20 l=2
xrep_bnc2 xdut.vbp2   xdut.vbnc xdut.xbias.nx2 0   rep_n  w=20 l=1
xrep_bnl2 xdut.xbias.nx2 xdut.vbn 0         0   rep_n  w=20 l=2
xrep_bpc0 xdut.vbpc   xdut.vbpc xdut.xbias.px0 vdd rep_pl w=20 l=0.5
xrep_bpl0 xdut.xbias.px0 xdut.vbp vdd       vdd rep_p  w=34 l=8.5
xrep_bpc3 xdut.vblc   xdut.vbpc xdut.xbias.px3 vdd rep_pl w=20 l=0.5
xrep_bpl3 xdut.xbias.px3 xdut.vbp vdd       vdd rep_p  w=34 l=8.5
xrep_bpc4 xdut.vbtc   xdut.vbpc xdut.xbias.px4 vdd rep_pl w=20 l=0.5
xrep_bpl4 xdut.xbias.px4 xdut.vbp vdd       vdd rep_p  w=34 l=8.5

.control
set num_threads = 1
op

* offset at gain 100
let vos_mv = 1e3 * (v(out) - v(vref)) / 100
let vos_abs_uv = 1e3 * abs(vos_mv)
print vos_mv vos_abs_uv

* IBIAS pin level
let ibias_pin_v = v(ibias)
print ibias_pin_v

* saturation margin, V_DS - Vdsat, worst unit of each group
* Every reading has a name of its own and each group takes the least of
* them, so a device that is not found leaves its group without a figure.
foreach amp a1 a2 a3
  set r = xrep_{$amp}
  foreach side 1 2
    let pair_{$amp}{$side} = 1e3 * (v({$r}.xpair{$side}.dd) - v({$r}.xpair{$side}.ss) - @m.{$r}.xpair{$side}.xd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let source_{$amp}{$side} = 1e3 * (v({$r}.xsrc{$side}.ss) - v({$r}.xsrc{$side}.dd) - @m.{$r}.xsrc{$side}.xd.msky130_fd_pr__pfet_01v8[vdsat])
    let source_casc_{$amp}{$side} = 1e3 * (v({$r}.xsrcc{$side}.ss) - v({$r}.xsrcc{$side}.dd) - @m.{$r}.xsrcc{$side}.xd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let load_{$amp}{$side} = 1e3 * (v({$r}.xload{$side}.dd) - v({$r}.xload{$side}.ss) - @m.{$r}.xload{$side}.xd.msky130_fd_pr__nfet_01v8[vdsat])
    let load_casc_{$amp}{$side} = 1e3 * (v({$r}.xloadc{$side}.dd) - v({$r}.xloadc{$side}.ss) - @m.{$r}.xloadc{$side}.xd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  end
  let tail_{$amp} = 1e3 * (v({$r}.xtail.dd) - v({$r}.xtail.ss) - @m.{$r}.xtail.xd.msky130_fd_pr__nfet_01v8[vdsat])
  let tail_casc_{$amp} = 1e3 * (v({$r}.xtailc.dd) - v({$r}.xtailc.ss) - @m.{$r}.xtailc.xd.msky130_fd_pr__nfet_01v8[vdsat])
  let cs_{$amp} = 1e3 * (v({$r}.xcs.dd) - v({$r}.xcs.ss) - @m.{$r}.xcs.xd.msky130_fd_pr__nfet_01v8[vdsat])
  let csrc_{$amp} = 1e3 * (v({$r}.xcsrc.ss) - v({$r}.xcsrc.dd) - @m.{$r}.xcsrc.xd.msky130_fd_pr__pfet_01v8[vdsat])
end
foreach group pair source source_casc load load_casc
  let sat_{$group}_mv = min(min(min({$group}_a11, {$group}_a12), min({$group}_a21, {$group}_a22)), min({$group}_a31, {$group}_a32))
end
foreach group tail tail_casc
  let sat_{$group}_mv = min(min({$group}_a1, {$group}_a2), {$group}_a3)
end
let sat_stage2_mv = min(min(min(cs_a1, csrc_a1), min(cs_a2, csrc_a2)), min(cs_a3, csrc_a3))

* bias bank units
foreach r bnc0 bnl0 bnc1 bnl1 bnc2 bnl2
  let bank_{$r} = 1e3 * (v(xrep_{$r}.dd) - v(xrep_{$r}.ss) - @m.xrep_{$r}.xd.msky130_fd_pr__nfet_01v8[vdsat])
end
foreach r bpl0 bpl3 bpl4
  let bank_{$r} = 1e3 * (v(xrep_{$r}.ss) - v(xrep_{$r}.dd) - @m.xrep_{$r}.xd.msky130_fd_pr__pfet_01v8[vdsat])
end
foreach r bpc0 bpc3 bpc4
  let bank_{$r} = 1e3 * (v(xrep_{$r}.ss) - v(xrep_{$r}.dd) - @m.xrep_{$r}.xd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
end
let bank_n = min(min(min(bank_bnc0, bank_bnl0), min(bank_bnc1, bank_bnl1)), min(bank_bnc2, bank_bnl2))
let bank_p = min(min(min(bank_bpl0, bank_bpl3), min(bank_bpl4, bank_bpc0)), min(bank_bpc3, bank_bpc4))
let sat_bank_mv = min(bank_n, bank_p)
print sat_pair_mv sat_tail_mv sat_tail_casc_mv sat_source_mv sat_source_casc_mv
print sat_load_mv sat_load_casc_mv sat_stage2_mv sat_bank_mv

* fold current into each load, two units a side
let fold_a1_ua = 2e6 * @m.xrep_a1.xload2.xd.msky130_fd_pr__nfet_01v8[id]
let fold_a2_ua = 2e6 * @m.xrep_a2.xload2.xd.msky130_fd_pr__nfet_01v8[id]
let fold_a3_ua = 2e6 * @m.xrep_a3.xload2.xd.msky130_fd_pr__nfet_01v8[id]
print fold_a1_ua fold_a2_ua fold_a3_ua
.endc

.end
