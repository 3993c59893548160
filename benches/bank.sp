budge-proof bias bank bench
* ---------------------------------------------------------------------------
* bank.sp  unit currents that the bias bank sets
* ---------------------------------------------------------------------------
* Each line drives one bench mirror unit, the same devices as the op-amp's
* units, into a fixed drain voltage. The error is against half the current
* that enters the IBIAS pin. A second operating point shorts the IBIAS switch
* to give its own effect on the pin and on the unit current.

.param vcm=0.9

* supplies
vdd     vdd      0  {vdd}
vddref  vdd_ref  0  {vdd}

* bias reference, as in the amplifier fixture
.param ibias_ref=10u
iref    pref  0        {ibias_ref}
xmref   pref  pref  vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout   source pref vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
rsource source 0     10Meg
vpin    source ibias 0
xbias   vdd 0 vdd enb ibias vbn vbnc vbtc vblc vbp vbpc vbp2 bias_bank

* bypass of the IBIAS switch, open unless altered
rbypass ibias xbias.ibs 1e12

* NMOS unit with its cascode, drain at the tail's level
* Two 10 um fingers each, as the drawn tail units of stage 1 are.
vntail  ntail   0  0.35
xnc1    ntail   vbtc  nx  0  sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc2    ntail   vbtc  nx  0  sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnl1    nx      vbn   0   0  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnl2    nx      vbn   0   0  sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS unit with its cascode, drain at the load's level
vpload  pload   0  0.8
xpc     pload   vbpc  px  vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=41.16 ps=41.16
xpl     px      vbp   vdd vdd  sky130_fd_pr__pfet_01v8 w=34 l=8.5 ad=9.86 as=9.86 pd=68.58 ps=68.58

* stage-2 source unit, drain at mid-supply
vsecond second  0  0.9
xp2     second  vbp2  vdd vdd  sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16

.control
set num_threads = 1
op
let unit_n_ua = -1e6 * i(vntail)
let unit_p_ua = 1e6 * i(vpload)
let unit_p2_ua = 1e6 * i(vsecond)
let unit_ua = 0.5e6 * i(vpin)
print unit_ua unit_n_ua unit_p_ua unit_p2_ua
let error = vector(3)
let error[0] = abs(unit_n_ua / unit_ua - 1)
let error[1] = abs(unit_p_ua / unit_ua - 1)
let error[2] = abs(unit_p2_ua / unit_ua - 1)
let unit_err_pct = 100 * vecmax(error)
print unit_err_pct

* IBIAS switch shorted
set switched = $curplot
alter rbypass = 1m
op
let switch_drop_mv = 1e3 * ({$switched}.v(ibias) - v(ibias))
let switch_unit_pct = 100 * abs({$switched}.unit_n_ua / (-1e6 * i(vntail)) - 1)
print switch_drop_mv switch_unit_pct
.endc

.end
