# budge-proof

budge-proof is a programmable-gain instrumentation amplifier IP for the
SKY130 process. It takes a differential bridge signal, amplifies it by 10 or
by 100 under the RANGE pin and drives the SAR ADC of a microcontroller. Its
input-referred offset is held below 1 mV sigma by matching alone, with no
chopping and no trim. Every operating current is a ratio of identical unit
transistors, every mirror is a wide-swing cascode whose reference branch
carries the same cascode, and every matched pair takes its area from its
share of the offset budget. The datasheet is doc/datasheet.rst.

The IP holds no clocked logic. RANGE drives a transistor-level buffer in the
gain string, so there is no logic testbench and no digital implementation
flow.

## 1. Block diagram

The amplifier is the classic three-op-amp circuit. A1 and A2 set the gain
with one resistor string, and A3 removes the common mode and places the
output around VREF.

```
 INP -1k-> (+)A1 --OUT1--+--[ gain_select: 200-unit string, TGs ]--+--OUT2-- A2(+) <-1k- INN
            (-)<--FB1----+                                          +--FB2-->(-)
 OUT1 --50k--> SUMP --50k--> VREF                  A3: (+) SUMP, (-) SUMN
 OUT2 --50k--> SUMN --50k--> OUT --> 2 pF routing, nfet switch, 4 pF sampling capacitor
 IBIAS, EN --> bias_bank --> VBN VBNC VBTC VBLC VBP VBPC VBP2, ENB --> A1 A2 A3
```

The cells are listed in the table below.

| cell | view | content |
|---|---|---|
| bias_bank | xschem, drawn | NMOS cascode reference on VBNC fed by IBIAS through a pfet_01v8_lvt switch (30/2 um, well on the pin), PMOS wide-swing reference, load-cascode line VBLC, tail-cascode line VBTC, stage-2 reference unit, two EN inverters and the clamps that pull every gate line to its off rail |
| ota_stage1 | xschem, drawn | folded cascode: nfet_01v8_lvt pair of four 126/2 um units a side, six pfet_01v8 34/8.5 um source units a side with lvt cascodes, tail of eight 20/2 um units under 20/1 um cascodes on VBTC, NMOS wide-swing cascode mirror load of 2/6 um units on VBLC |
| ota_stage2 | xschem, drawn | second stage of A1 and A2: NMOS common source, 16 PMOS source units, one 2.1 pF Miller branch (32 by 32 um) with 7.0 kOhm, shutdown clamp on S1 |
| ota_stage2_a3 | xschem, drawn | second stage of A3: 20 PMOS source units, two 3 pF Miller branches with 8.0 kOhm each to OUT, shutdown clamp on S1 |
| gain_select | xschem, drawn | 200-unit res_high_po string in a ring of dummy units, four lvt transmission gates, RANGE buffer, 1.5 pF lead capacitors |
| diff_network | xschem, drawn | four 50 kOhm arms of 5 kOhm units interleaved ABCD DCBA, 1.3 pF feedback capacitor and its twin |
| ota | SPICE | ota_stage1 with ota_stage2 (A1, A2), and ota_a3 with ota_stage2_a3 (A3) |
| ina | SPICE | top level, ports VDD VSS INP INN VREF RANGE EN IBIAS OUT |

The leaf schematics are written by `tools/schgen.tcl` from the device lists
in `xschem/list/`, which carry the reason for every size and the placement
of every device and wire, in signal-flow order. The two upper
levels in `spice/` are hand-written, with estimated loads on the wires
that join the cells (S1 30 fF, OUT1 and OUT2 100 fF, FB1 and FB2 20 fF)
until the top level is drawn. Every leaf is drawn by a Magic Tcl script in
`layout/`, with the kit's device generators, hand-placed wiring and the
shared helpers of `layout/draw.tcl`. The input pair is a two-row
common-centroid array with dummies at every row end, and the tail and PMOS
source units are interdigitated on its axis. The string snakes through five
rows of 40 units inside a full ring of dummies, so that each unit has its
mirror image about the centre, with the G = 100 middle units at the centre.
The network's arms run ABCD DCBA with a dummy at each end. A guard ring
surrounds every matched array, every n-well sits at least 0.65 um inside
its cell edge, and every device lies within 8 um of a contacted tap by the
one measurement of `layout/draw.tcl`, which each script prints with the
worst point. The layouts, annotated with their device groups, dummies, taps
and pins, and the schematics are shown in `doc/plots/`, made by `make
plots` (`tools/layout_png.py`, `tools/schematic_png.tcl`). Section 3 gives
the drawn cells' sizes and checks.

`models/ina.va` is a Verilog-A model of the enabled amplifier (its pins are
ina's less EN), compiled by OpenVAF. Its three op-amps are macromodels whose
gain, poles, zero, swing, noise and input capacitance the model bench fits
at each corner from transistor runs of the blocks, and its string, switches
and capacitors are the circuit's own values from the same runs. The bench
then compares its -3 dB bandwidth with the transistor amplifier's in both
ranges.

## 2. Pins

The pins of ina are listed in the table below.

| pin | function |
|---|---|
| VDD, VSS | supply, 1.62 to 1.98 V |
| INP, INN | differential input, common mode 0.8 to 1.0 V |
| VREF | output reference, 0.9 V from a source of at most 50 Ohm |
| RANGE | high selects gain 100, low selects gain 10; drive to the rails |
| EN | high enables, low shuts the amplifier down (IBIAS path opened, every bias line clamped, OUT undriven and pulled to VREF by the difference network); drive to the rails |
| IBIAS | bias reference, 10 uA +-20 % sunk into the IP; the pin sits at 0.74 to 1.02 V over that range and the five corners (offset bench with `--at ibias_ref=8e-6,12e-6`, extracted, commit 7f6f33f). The supply current at tt is 362.5, 453.1 and 542.7 uA from VDD at 8, 10 and 12 uA, and 370.4, 463.0 and 554.6 uA with IBIAS counted (supply bench with `--at ibias_ref=8e-6,10e-6,12e-6`, commit a57bf2f) |
| OUT | output, VREF + G (INP - INN), full scale +-0.5 V |

## 3. Results

The figures below come from `.ci/run` on a fresh clone of commit 8f0fceb
with an empty HOME (SIGNOFF PASS on ina and on the six cell
configurations). Later commits change documents, comments, the pending
list and the layout scripts' shared procedures, not the drawn geometry. Every leaf is simulated from its extracted layout (capacitance
only), and the wires between the cells carry the estimates of section 1,
so the rows of ina no longer say "on the schematic". Only the two model
rows involve the model; they hold the signed error of its -3 dB bandwidth,
model over transistors less one. Each row is judged at the five corners of
the locked limits (tt 1.8 V 27 C; ss 1.62 V at -40 C and at 85 C with R and
C high; ss 1.62 V 85 C with R and C low, ss_hot_low_rc; ff 1.98 V 85 C), at
input common modes of 0.8 and 1.0 V where the row asks for it, with EN
high except in the shutdown rows. The margin column is the worst figure's
distance from its limit.

| row | worst figure | limit | margin | worst corner |
|---|---|---|---|---|
| offset_sigma | 0.513 mV (30 samples); 0.418 mV at tt and 0.427 mV at ss_cold on 300 samples (`make offset300`) | at most 1.0 mV | 49 % | ss_cold |
| gain_error_g100 | -0.297 % | +-1.5 % | 1.20 % | ss_hot_low_rc, vcm 1.0 |
| gain_error_g10 | -0.012 % | +-1.5 % | 1.49 % | ss_hot, vcm 1.0 |
| cmrr | 89.6 dB | at least 74 dB | 15.6 dB | ss_hot_low_rc, sample 22 |
| bandwidth_g100 | 176.0 kHz | at least 150 kHz | 17 % | ss_hot, vcm 1.0 |
| bandwidth_g10 | 931 kHz | at least 600 kHz | 55 % | ss_hot, vcm 1.0 |
| phase_margin_g100 | 61.8 deg | at least 55 deg | 6.8 deg | ss_hot_low_rc, vcm 0.8 |
| phase_margin_g10 | 60.5 deg | at least 55 deg | 5.5 deg | ss_hot_low_rc, vcm 0.8 |
| noise | 29.5 nV/rtHz | at most 50 nV/rtHz | 41 % | ss_hot |
| supply_current | 453.1 uA | at most 500 uA | 46.9 uA | tt |
| function_typical | 0.219 % | at most 1.5 % | 1.28 % | tt |
| function | 0.311 % | at most 1.5 % | 1.19 % | ss_hot_low_rc |
| model_bandwidth_g100 | -4.64 % (signed, -4.64 to 0.31 %) | -15 to 15 % | 10.4 % | ss_hot_low_rc |
| model_bandwidth_g10 | -2.27 % (signed, -2.27 to 1.71 %) | -15 to 15 % | 12.7 % | ss_hot_low_rc |
| offset_sigma_stretch (stretch) | 0.513 mV, missed on this draw (pending) | at most 0.5 mV | -3 % | ss_cold |
| offset_systematic (stretch) | 2.5 uV | at most 100 uV | 97 % | ss_hot |
| startup (project row) | 0.395 % | at most 1.5 % | 1.11 % | ss_hot_low_rc |
| powerup_peak_current (project row) | 0.459 mA | at most 1 mA | 54 % | ff_hot |
| powerup_vbn_overshoot (project row) | 3.1 mV | at most 100 mV | 97 % | ss_hot_low_rc |
| startup_peak_current (project row) | 0.457 mA | at most 1 mA | 54 % | ff_hot |
| startup_vbn_overshoot (project row) | 2.4 mV | at most 100 mV | 98 % | ss_hot_low_rc |
| shutdown_current (project row) | 1.07 nA, RANGE low and high | at most 1000 nA | 99.9 % | ff_hot |
| ibias_off (project row) | 8.25 nA | at most 10 nA | 18 % | ff_hot, IBIAS from the benches' PMOS mirror with 10 MOhm to ground |
| wake_time (project row) | 14.5 us | at most 20 us | 27 % | ss_cold |
| wake_peak_current (project row) | 0.462 mA | at most 1 mA | 54 % | tt |
| wake_vbn_overshoot (project row) | 2.9 mV | at most 100 mV | 97 % | tt |
| gain_fs_mismatch_g100 (project row) | -0.884 % | +-1.5 % | 0.62 % | ss_hot, vcm 1.0, sample 29 |

The 30-sample offset sigma is one draw seen at five corners, because sample
k has the same seed at every corner, and extracting the four new leaves
drew the samples anew (design note 23); the 300-sample figures are the
better estimate (doc/records/offset_300.txt, commit 1241a76, the same
circuit as 8f0fceb). With EN low the supply current is 0.18 to 1.07 nA at
every corner and both RANGE levels, the IBIAS pin current at most 8.25 nA
when IBIAS comes from the benches' PMOS mirror with 10 MOhm to ground.
After EN rises the supply never draws more than its settled current, and
OUT is within 1 mV of its final value in 12.0 to 14.5 us. The wake bench
at IBIAS 8 and 12 uA reads 14.5 to 17.1 us and 10.3 to 12.9 us at tt,
ss_cold and ff_hot, and with a 100 us EN ramp 3.2 to 7.3 us from EN's
midpoint at 8 and 10 uA, with the peak supply current at most 0.55 mA and
VBN at most 3 mV above its settled level in every case (`signoff sim
signoff/ina.toml wake --at ibias_ref=8e-6,12e-6`, and `--at
en_rise=100e-6 --at stop=200e-6`, commit a57bf2f). With EN high before
IBIAS arrives, the startup bench at 8 and 12 uA reads a peak of at most
0.548 mA, VBN at most 2.4 mV above its settled level and the output settled
within 0.54 % at the same corners (`signoff sim signoff/ina.toml startup
--at ibias_ref=8e-6,12e-6`, commit fc2cb54).

The drawn cells are listed below, from their own configurations in the same
run.

| cell | size | DRC, LVS | largest device-to-tap distance | own rows |
|---|---|---|---|---|
| ota_stage1 | 91.70 x 170.56 um (the script's box), 15655 um2 (signoff's area) | no violation, 48 devices and 10 ports match | 7.31 um at (-22.58, 46.77) | unity-gain frequency into the stage-2 load, 18.17 MHz at ss_hot (at least 18 MHz); input capacitance balance 0.030 fF (-1 to 1 fF) |
| bias_bank | 66.57 x 63.50 um, 4227.2 um2 | no violation, 41 devices and 12 ports match | 7.13 um at (55.21, 55.30) | unit-current error 2.49 % at ss_cold (at most 3 %); IBIAS switch drop 38.6 mV at ss_hot_low_rc (at most 50 mV); unit-current change through the switch 0.445 % at ss_hot (at most 0.5 %) |
| gain_select | 263.0 x 115.3 um, 30324 um2 | no violation, LVS match, R and C extracted | 6.25 um at (68.62, 93.50) | G = 100 string ratio 0.030 % from 100 at ff_cold (+-0.1 %) |
| diff_network | 171.28 x 57.33 um, 9840.9 um2 | no violation, LVS match | no device diffusion | SUMP less SUMN divider ratio -0.107 % at ff_cold, 30 samples (+-0.4 %) |
| ota_stage2 | 36.01 x 52.73 um, 1898.8 um2 | no violation, LVS match | 5.45 um at (6.67, 46.04) | DC gain S1 to OUT into 25 kOhm, 18.8 V/V at ss_hot (at least 16) |
| ota_stage2_a3 | 82.72 x 52.63 um, 4353.6 um2 | no violation, LVS match | 5.45 um at (45.98, 45.94) | DC gain S1 to OUT into 25 kOhm, 20.8 V/V at ss_hot (at least 16) |

The planted faults are listed below. Each is a patch that signoff applies
to a copy of the project, and each must fail its check.

| fault | configuration | check that fails | figure with it |
|---|---|---|---|
| Miller capacitor of A1 and A2 drawn at twice its area | ina | bandwidth_g100 | 106.1 kHz at ss_hot, vcm 1.0 |
| G = 100 tap on the A1 side drawn one string unit off | ina | gain_error_g100 | -33.46 % at ss_hot_low_rc, vcm 1.0 |
| IBIAS switch gate on EN instead of ENB | ina | ibias_off | 9950 nA at ff_hot |
| reference cascode MNC0 drawn on VBTC | ina | wake_peak_current | 8.80 mA at ff_hot |
| one input-pair row's gate on the wrong side | ota_stage1 | lvs | LVS mismatch |

The design targets beyond the specification (doc/margins.rst, section 4)
are met at the five corners except the common-mode loop's gain margin, 6.6
dB at ss_cold against 10 dB. The worst loop keeps 60.5 deg, which leaves
0.8 deg for the input chopper of the next step. The crossings at IBIAS
-20 and +20 % miss six targets, each in `signoff/pending` with its figure
and attempts (design note 23).

The crossings of process, supply, temperature and passives in
doc/crossings.rst predate this step's compensation and drawn leaves. The
design margins and their attempts are in doc/margins.rst, the review cases
in doc/design_review.rst and the design failures in doc/design_notes.rst.
Every open item is listed in `signoff/pending`, which CI prints.

## 4. Use

Two commands cover the work. The first runs the main job, the whole
amplifier from power-up at the typical corner, holding samples in both
ranges on the ADC's sampling capacitor. The second runs the tests.

```
make function
make test
```

`make test` netlists the leaf cells with xschem, draws the six layouts with
Magic and compiles the model with OpenVAF into `build/`, runs the tcltest
cases in `tests/` and then `signoff run` on every configuration in
`signoff/` (ina and one for each drawn cell). It fails if any of them fails. CI runs `.ci/run`, which installs
what it needs and calls `make function` and then `make test`, and fails if
either fails.

The records below run outside CI and write into `doc/records/`.

| target | record |
|---|---|
| `make offset300` | offset bench on 300 samples at tt and ss_cold |
| `make swing300` | gain bench on 300 samples at ss_cold and ss_hot, vcm 0.8 and 1.0 V |
| `make crossings` | offset, gain, bandwidth, stability and function at the ten crossings of `sweeps/crossings.toml`, four of them with IBIAS at -20 and +20 % |
| `make linearity` | full-scale endpoint and best-fit nonlinearity of the model at every corner, both ranges |
| `make plots` | the datasheet's curves, layouts and schematics as PNG into `doc/plots/` |

## 5. Tools

The project needs the tools below, as installed on the build machine.

| tool | use |
|---|---|
| signoff | the sign-off command. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is on `signoff/pending`. |
| xschem | netlists the leaf schematics |
| Magic, netgen | draw the layouts in batch; signoff runs them for DRC, extraction and LVS |
| ngspice 45 | every bench, with the model loaded as OSDI |
| OpenVAF (OpenVAF-reloaded, `openvaf`) | compiles `models/ina.va` |
| tclsh 8.6 with tcltest | the schematic generator, the model bench, the measurements and the tests |
| ImageMagick `convert`, DejaVu fonts | render the plots of `tools/plot.tcl` and the schematic pictures |
| KLayout Python module ($PYTHON_EXE, else python3) | the layout pictures of `make plots`, which stops with a message where the interpreter lacks the module |
| SKY130 PDK (sky130A under PDK_ROOT) | devices, models, xschem symbols and Magic technology |

## 6. Files

The repository is laid out as below.

| path | content |
|---|---|
| `xschem/list/`, `xschem/` | device lists and the leaf schematics generated from them |
| `layout/` | Magic Tcl scripts of the drawn cells |
| `models/` | Verilog-A model |
| `tools/` | schematic generator, measurement, plot and ngspice-run libraries, linearity sweep, plot and picture scripts |
| `spice/` | hand-written ota and ina |
| `benches/` | one ngspice deck a bench, the model bench and its decks, the shared fixture, the device replicas and the probe copy of ina |
| `signoff/` | configurations, locked limits and open items |
| `sweeps/` | configuration of the corner crossings |
| `tests/` | tcltest cases, their inputs and the planted faults |
| `doc/` | datasheet, design review, design notes, margins, crossings, records and plots |
