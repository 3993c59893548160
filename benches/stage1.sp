budge-proof first-stage bench
* ---------------------------------------------------------------------------
* stage1.sp  op-amp gain-bandwidth into the A1 load
* ---------------------------------------------------------------------------
* A1's op-amp alone, open loop, its first stage as drawn. A 1 GOhm and 1 F
* servo closes the loop at DC only, so the AC response is the open loop.
* The gain at 1 MHz, on the -20 dB/decade slope and below the nulling
* zero, times 1 MHz gives gm1 over the Miller capacitor.

.include ../spice/ota.spice

.param vcm=0.9

* supplies
vdd     vdd      0  {vdd}
vddref  vdd_ref  0  {vdd}

* bias reference, as in the amplifier fixture
iref    pref  0        10u
xmref   pref  pref  vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout   ibias pref  vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
rsource ibias 0     10Meg
xbias   vdd 0 ibias vbn vbnc vblc vbp vbpc vbp2 bias_bank

* op-amp, open loop
vin     in_src  common  dc 0 ac 1
vcommon common  0       {vcm}
rin     in_src  inp     1k
xota    vdd 0 inp inn out vbn vbnc vblc vbp vbpc vbp2 ota
rservo  out     inn     1G
cservo  inn     common  1

* A1's load: half the gain string and the difference network, lead capacitor
rload   out     common  33k
cload   out     0       1.5p

.control
set num_threads = 1
save out inp
ac dec 40 1k 100meg
meas ac gain_1meg find vm(out) at=1meg
meas ac drive_1meg find vm(inp) at=1meg
let gbw_mhz = gain_1meg / drive_1meg
print gbw_mhz
.endc

.end
