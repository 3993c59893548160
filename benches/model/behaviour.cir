* ---------------------------------------------------------------------------
* behaviour.cir  Verilog-A model response, drive and load of the benches
* ---------------------------------------------------------------------------
* Included after the fitted .model card inam.

.param vcm=0.9

vdd       vdd       0        {vdd}
vcommon   common    0        {vcm}
vinp      inp_src   common   dc 0  ac 0.5
vinn      inn_src   common   dc 0  ac 0.5 180
vvref     vref_src  0        0.9
vrange    range_src 0        {vdd}
vtrack    track     0        1
iref      vdd       ibias    10u

* source impedances
rinp      inp_src   inp      1k
rinn      inn_src   inn      1k
rvref     vref_src  vref     50
rrange    range_src range    100

* model under test
ndut      vdd 0 inp inn vref range ibias out inam

* ADC input: routing, bootstrapped switch, sampling capacitor
croute    out       0        2p
bboot     sgate     0        v = v(track) * (v(out) + v(vdd))
xswitch   samp      sgate    out 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcsamp    samp      0        sky130_fd_pr__cap_mim_m3_1 w=44 l=44

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

ac dec 40 10 100meg
let mag = vm(samp)
wrdata model_g100.txt mag

noise v(out) vinp dec 10 10 1meg
setplot previous
wrdata model_noise.txt inoise_spectrum

alter vrange dc = 0
ac dec 40 10 100meg
let mag = vm(samp)
wrdata model_g10.txt mag
.endc
