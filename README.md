# budge-proof

budge-proof is a programmable-gain instrumentation amplifier IP for the
SKY130 process. It takes a differential bridge signal, amplifies it by 10 or
by 100 under the RANGE pin and drives the SAR ADC of a microcontroller. Its
input-referred offset is held below 1 mV sigma by matching alone, with no
chopping and no trim. Every operating current is a ratio of identical unit
transistors, every mirror is a wide-swing cascode whose reference branch
carries the same cascode, and every matched pair takes its area from its
share of the offset budget.

## 1. Block diagram

The amplifier is the classic three-op-amp circuit. A1 and A2 set the gain
with one resistor string, and A3 removes the common mode and places the
output around VREF.

```
 INP -1k-> (+)A1 --OUT1--+--[ gain_select: 200-unit string, TGs ]--+--OUT2-- A2(+) <-1k- INN
            (-)<--FB1----+                                          +--FB2-->(-)
 OUT1 --50k--> SUMP --50k--> VREF                  A3: (+) SUMP, (-) SUMN
 OUT2 --50k--> SUMN --50k--> OUT --> 2 pF routing, nfet switch, 4 pF sampling capacitor
 IBIAS --> bias_bank --> VBN VBNC VBP VBPC VBP2 --> A1 A2 A3
```

The cells are listed in the table below.

| cell | view | content |
|---|---|---|
| bias_bank | xschem | NMOS cascode reference fed by IBIAS, PMOS wide-swing reference, stage-2 reference unit |
| ota_stage1 | xschem | folded cascode, nfet_01v8_lvt pair, NMOS wide-swing cascode mirror load |
| ota_stage2 | xschem | NMOS common source, 20 PMOS source units, two Miller branches with nulling resistors |
| gain_select | xschem | 200-unit res_high_po string, four lvt transmission gates, RANGE buffer, lead capacitors |
| diff_network | xschem | four 50 kOhm arms of 5 kOhm units, feedback capacitor and its twin |
| ota | SPICE | ota_stage1 and ota_stage2 (A1, A2), and ota_a3 with both Miller branches on OUT (A3) |
| ina | SPICE | top level, ports VDD VSS INP INN VREF RANGE IBIAS OUT |

The leaf schematics are written by `tools/schgen.tcl` from the device lists
in `xschem/list/`, which carry the reason for every size. The two upper
levels in `spice/` are hand-written.

## 2. Pins

The pins of ina are listed in the table below.

| pin | function |
|---|---|
| VDD, VSS | supply, 1.62 to 1.98 V |
| INP, INN | differential input, common mode 0.8 to 1.0 V |
| VREF | output reference, 0.9 V from a low-impedance source |
| RANGE | high selects gain 100, low selects gain 10 |
| IBIAS | bias reference, 10 uA sunk into the IP |
| OUT | output, VREF + G (INP - INN), full scale +-0.5 V |

## 3. Results

The figures below come from `signoff run signoff/ina.toml` on commit
7e3256f (the CI run), on the schematic netlists with estimated wire loads.
A later CI run, with every deck set to one ngspice thread, gave the same
figures.
No block is drawn yet, so no figure comes from an extracted layout and none
from a model. Each row is judged at the five corners of the locked limits
(tt 1.8 V 27 C, ss 1.62 V -40 and 85 C, ff 1.98 V -40 and 85 C), at input
common modes of 0.8 and 1.0 V where the row asks for it.

| row | worst figure | limit | worst corner | source |
|---|---|---|---|---|
| offset_sigma | 0.913 mV | at most 1.0 mV | ff_cold, sigma of 30 samples | schematic |
| gain_error_g100 | -0.177 % | +-1.5 % | ff_hot, vcm 0.8 | schematic |
| gain_error_g10 | 0.016 % | +-1.5 % | ff_cold, vcm 0.8 | schematic |
| cmrr | 79.4 dB | at least 74 dB | ss_cold, sample 12 | schematic |
| bandwidth_g100 | 164 kHz | at least 150 kHz | ss_hot, vcm 1.0 | schematic |
| bandwidth_g10 | 1054 kHz | at least 600 kHz | ss_hot, vcm 1.0 | schematic |
| phase_margin_g100 | 62.4 deg | at least 55 deg | ff_hot, vcm 0.8 | schematic |
| phase_margin_g10 | 62.5 deg | at least 55 deg | ff_hot, vcm 0.8 | schematic |
| noise | 49.5 nV/rtHz | at most 50 nV/rtHz | ss_hot | schematic |
| supply_current | 453 uA | at most 500 uA | tt | schematic |
| function_typical | 0.143 % | at most 1.5 % | tt | schematic |
| function | 0.202 % | at most 1.5 % | ff_hot | schematic |
| model_bandwidth_g100 | not measured | at most 15 % | | model not built |
| model_bandwidth_g10 | not measured | at most 15 % | | model not built |
| offset_sigma_stretch (stretch) | 0.913 mV, missed | at most 0.5 mV | ff_cold | schematic |
| offset_systematic (stretch) | 0.23 uV | at most 100 uV | ss_hot | schematic |
| startup (project row) | 0.209 % | at most 1.5 % | ff_hot | schematic |
| gain_fs_mismatch_g100 (project row) | -0.607 % | +-1.5 % | ss_hot, vcm 1.0, sample 7 | schematic |

The offset and bandwidth rows are specified on the extracted input stage.
They are judged on the schematic until ota_stage1 and bias_bank are drawn.
Every open item is listed in `signoff/pending`, which CI prints.

## 4. Use

Two commands cover the work. The first runs the main job, the whole
amplifier from power-up at the typical corner, holding samples in both
ranges on the ADC's sampling capacitor. The second runs the tests.

```
make function
make test
```

`make test` netlists the leaf cells with xschem into `build/`, runs the
tcltest cases in `tests/` and then `signoff run signoff/ina.toml`. CI runs
`.ci/run`, which installs what it needs and calls `make test`.

## 5. Tools

The project needs the tools below, as installed on the build machine.

| tool | use |
|---|---|
| signoff | the sign-off command. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is on `signoff/pending`. |
| xschem | netlists the leaf schematics |
| ngspice 45 | every bench |
| tclsh 8.6 with tcltest | the schematic generator and the tests |
| SKY130 PDK (sky130A under PDK_ROOT) | devices, models and xschem symbols |

## 6. Files

The repository is laid out as below.

| path | content |
|---|---|
| `xschem/list/`, `xschem/` | device lists and the leaf schematics generated from them |
| `tools/schgen.tcl` | schematic generator |
| `spice/` | hand-written ota and ina |
| `benches/` | one ngspice deck a bench, the shared fixture and the probe copy of ina |
| `signoff/` | configuration, locked limits and open items |
| `tests/` | tcltest cases and their inputs |
| `doc/` | design review table and design notes |
