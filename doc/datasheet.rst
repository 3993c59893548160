=======================================================
budge-proof programmable-gain instrumentation amplifier
=======================================================

1. Description
==============

budge-proof is an instrumentation amplifier IP for the SKY130 process with a
gain of 10 or 100, selected by the RANGE pin. It takes a differential bridge
signal at a common mode of 0.8 to 1.0 V and drives the sampling network of
a microcontroller's SAR ADC around a 0.9 V reference. Its input offset is
held below 1 mV sigma by matching alone, without chopping or trim. Every
operating current is a ratio of identical unit transistors, every mirror is
a wide-swing cascode whose reference branch carries the same cascode, and
every matched pair takes its area from its share of the offset budget.

The IP holds no clocked logic. RANGE drives a two-inverter buffer of
transistors inside the gain string, so the IP has no logic testbench and no
digital implementation flow.

2. Block diagram and pins
=========================

2.1 Block diagram
-----------------

The amplifier is the three-op-amp circuit. A1 and A2 set the gain with one
200-unit resistor string between their outputs, whose taps are sensed
through transmission gates. A3 and the difference network remove the common
mode and place the output around VREF.

::

   INP -1k-> (+)A1 --OUT1--+--[ gain_select: 200-unit string, TGs ]--+--OUT2-- A2(+) <-1k- INN
              (-)<--FB1----+                                          +--FB2-->(-)
   OUT1 --50k--> SUMP --50k--> VREF                  A3: (+) SUMP, (-) SUMN
   OUT2 --50k--> SUMN --50k--> OUT --> ADC sampling network
   IBIAS --> bias_bank --> VBN VBNC VBLC VBP VBPC VBP2 --> A1 A2 A3

The gain is the ratio of the whole string to its middle section. The G = 100
taps lie 99 units from each end and the G = 10 taps 90 units from each end.
The transmission gates carry only the op-amps' gate current, so their
on-resistance stays out of the DC gain.

2.2 Pins
--------

The pins of the ina cell are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - input
     - differential input, common mode 0.8 to 1.0 V
   * - VREF
     - input
     - output reference, 0.9 V. Its source impedance must stay at most
       50 Ohm: the difference network returns A3's feedback current into
       it, and a review deck with 1 kOhm in series read 80 dB of CMRR and
       moved the gain by 0.3 % (design review, case 34; no bench of the
       project runs a VREF source impedance).
   * - RANGE
     - input
     - high selects gain 100, low selects gain 10. Drive to the rails.
   * - EN
     - input
     - high enables the amplifier, low shuts it down. Drive to the rails:
       EN held near mid-rail draws current through its inverter and leaves
       the bias clamps half on.
   * - IBIAS
     - input
     - bias reference, 10 uA +-20 % sunk into the IP. Over that range and
       the five corners the pin sits at 0.74 to 1.02 V (offset bench,
       ibias_pin_v), so the source needs that compliance. With EN low the
       pin draws at most 10 nA at the five corners of section 3, with IBIAS
       from the benches' PMOS mirror. It draws more at the skewed fs
       corner, hot, where it exceeds 10 nA, and more as the pin nears VDD.
   * - OUT
     - output
     - VREF + G (INP - INN), full scale +-0.5 V. Undriven with EN low: the
       difference network's 50 kOhm arms then pull it to VREF.

3. Electrical characteristics
=============================

The rows below come from ``.ci/run`` (``signoff run signoff/ina.toml``) on a
fresh clone of commit 8f0fceb, with SIGNOFF PASS. Each figure spans the
five corners of the locked limits (tt 1.8 V 27 C; ss 1.62 V at -40 and
85 C with high resistors and capacitors; ss 1.62 V 85 C with low ones; ff
1.98 V 85 C with low ones) and the input common modes of 0.8 and 1.0 V
where a row names them. The typical column is the tt corner. Every leaf
cell is simulated from its extracted layout (capacitance only), and the
wires between the cells carry estimated loads. Inputs are driven through 1
kOhm each and OUT drives 2 pF of routing and a 4 pF sampling capacitor
through the ADC's bootstrapped switch. EN is high except in the shutdown
and wake-up rows.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Offset sigma, input-referred
     - G = 100, 30 mismatch samples at each corner
     - 
     - 0.507
     - 0.513
     - mV
     - every leaf extracted
   * - Offset sigma, input-referred
     - G = 100, 300 samples, tt and ss_cold (``make offset300``)
     - 
     - 0.418
     - 0.427
     - mV
     - every leaf extracted
   * - Systematic offset, magnitude
     - G = 100, no mismatch
     - 
     - 1.6
     - 2.5
     - uV
     - every leaf extracted
   * - Gain error, G = 100
     - end points at +-5 mV
     - -0.297
     - -0.20
     - -0.196
     - %
     - every leaf extracted
   * - Gain error, G = 10
     - end points at +-50 mV
     - -0.012
     - -0.001
     - -0.0003
     - %
     - every leaf extracted
   * - Gain error, G = 100, mismatch
     - 30 samples at ss, 1.62 V
     - -0.884
     - 
     - 0.522
     - %
     - every leaf extracted
   * - CMRR at DC
     - G = 100, 0.8 to 1.0 V, worst of 30 samples
     - 89.6
     - 90.1
     - 
     - dB
     - every leaf extracted
   * - -3 dB bandwidth, G = 100
     - into the ADC load
     - 176.0
     - 255.3
     - 288.0
     - kHz
     - every leaf extracted
   * - -3 dB bandwidth, G = 10
     - into the ADC load
     - 931
     - 1319
     - 1742
     - kHz
     - every leaf extracted
   * - Phase margin, worst loop, G = 100
     - A1, A2, A3 and the common-mode loop
     - 61.8
     - 75.1
     - 
     - deg
     - every leaf extracted
   * - Phase margin, worst loop, G = 10
     - as above
     - 60.5
     - 75.2
     - 
     - deg
     - every leaf extracted
   * - Input noise density
     - G = 100, 10 kHz, 1 kOhm sources included
     - 
     - 26.2
     - 29.5
     - nV/rtHz
     - every leaf extracted
   * - Supply current
     - EN high; tt, 1.8 V, 27 C
     - 
     - 453.1
     - 
     - uA
     - every leaf extracted
   * - Peak supply current
     - power-up, EN rising, IBIAS arriving late
     - 
     - 
     - 0.462
     - mA
     - every leaf extracted
   * - Supply current in shutdown
     - EN low, IBIAS driven, RANGE low or high
     - 
     - 0.23
     - 1.07
     - nA
     - every leaf extracted
   * - IBIAS pin current in shutdown
     - EN low, IBIAS from the benches' PMOS mirror with 10 MOhm to ground
     - 
     - 0.028
     - 8.25
     - nA
     - every leaf extracted
   * - Wake-up time
     - EN rising to OUT within 1 mV of its final value, G = 100, +FS/2
     - 11.99
     - 12.62
     - 14.55
     - us
     - every leaf extracted
   * - Gain error on the ADC sample
     - +-FS/2 in both ranges, from power-up, RANGE changed in the run
     - 
     - 0.219
     - 0.311
     - %
     - every leaf extracted
   * - Settled output after IBIAS start
     - G = 100, VDD already up
     - 
     - 0.285
     - 0.395
     - %
     - every leaf extracted

The 30-sample offset figure is one draw seen at five corners, because
sample k has the same seed at every corner, so the 300-sample figure is the
better estimate. In shutdown the supply current is highest at ff_hot,
where leakage dominates; at the other corners it stays at 0.18 to 0.5 nA.
The peak supply current through power-up, EN's rise and IBIAS arriving late
is the settled current, because IBIAS has its path through the reference
the moment it flows.

4. Typical performance curves
=============================

The curves are drawn by ``make plots`` (``tools/plots.tcl``) on commit
7f6f33f, whose netlists are those of section 3, from the model bench at
every corner, the offset bench on 300 samples at tt and the model's
full-scale sweep (``tools/linearity.tcl``).

4.1 Gain against frequency
--------------------------

Both ranges at tt and at ss_hot, the slowest corner, from the transistor
amplifier of the model bench (vcm 0.9 V, extracted stage 1).

.. image:: plots/gain_frequency.png

4.2 Input noise density
-----------------------

G = 100, input-referred, with the bench's 1 kOhm source resistors, from
.noise on the transistor amplifier at tt and ss_hot and on the model at tt.

.. image:: plots/noise_density.png

4.3 Offset distribution
-----------------------

300 mismatch samples at tt, G = 100, extracted stage 1.

.. image:: plots/offset_histogram.png

4.4 Full-scale linearity
------------------------

The model's deviation from its best-fit line over full scale, in ppm of the
output span, at tt and ss_cold, vcm 0.8 V. The figures of every corner are
in doc/records/linearity.txt (``make linearity``).

.. image:: plots/linearity.png

4.5 Model against transistors
-----------------------------

.. image:: plots/model_frequency.png

4.6 Layouts
-----------

The six drawn leaf cells, each with no DRC violation and an LVS match in
the run of section 3, with their device groups, dummies, guard rings, taps
and pins named: ota_stage1 (91.70 by 170.56 um), bias_bank (66.57 by 63.50
um), gain_select (263.0 by 115.3 um), diff_network (171.28 by 57.33 um),
ota_stage2 (36.01 by 52.73 um) and ota_stage2_a3 (82.72 by 52.63 um).

.. image:: plots/ota_stage1_layout.png

.. image:: plots/bias_bank_layout.png

.. image:: plots/gain_select_layout.png

.. image:: plots/diff_network_layout.png

.. image:: plots/ota_stage2_layout.png

.. image:: plots/ota_stage2_a3_layout.png

4.7 Schematics
--------------

.. image:: plots/ota_stage1_schematic.png

.. image:: plots/ota_stage2_schematic.png

.. image:: plots/ota_stage2_a3_schematic.png

.. image:: plots/bias_bank_schematic.png

.. image:: plots/gain_select_schematic.png

.. image:: plots/diff_network_schematic.png

5. Application information
==========================

5.1 Driving the SAR ADC
-----------------------

OUT drives the ADC's sampling network directly. The benches load it with
2 pF of routing and an nfet_01v8 switch (5/0.15 um) into a 4 pF MIM sampling
capacitor, with the switch gate bootstrapped to OUT + VDD while tracking, as
a SAR ADC's input switch is. The switch measured 103 to 244 Ohm over the
corners, so the sampling network adds a pole near 160 MHz and the
amplifier's own bandwidth sets the settling. A3 is compensated for this
6 pF load at a feedback factor of one half. A heavier load needs a new
stability check.

5.2 Sampling timing
-------------------

The function bench holds the ADC sample 1 us into each hold and changes the
input 0.5 us into a hold; tracking resumes 2 us into the hold. A step of
one full-scale swing (from +FS/2 to -FS/2, 0.5 V at OUT) at G = 100 comes
11.5 us before the next hold, 10 us of them tracking, and a step of the
same size at G = 10 7.5 us before it, 6 us of them tracking. Both read
within 0.29 % of the ideal gain at every corner (function row, same run). At G = 100 the slowest corner has
a time constant of about 0.9 us, so a track time of at least 8 us (nine
time constants) is needed for 12-bit settling of a full-scale step.

5.3 Changing RANGE
------------------

RANGE switches the sense taps only. No current flows in the string for the
common mode, and the switches carry gate current alone, so a RANGE change
moves OUT by the new gain times the input and settles as an input step
does. The function bench changes RANGE together with an input step and
holds the result within 0.29 % 7.5 us after the change. Allow the settling time of
section 5.2 after a RANGE change before the next sample.

5.4 Bias and supply
-------------------

IBIAS must sink 10 uA +-20 % from a source of at least 10 MOhm output
resistance that complies over 0.74 to 1.02 V. The IP has no self-biased
block and draws its operating current only once IBIAS flows. With VDD up,
the output settles within 0.40 % at every corner after IBIAS arrives
(startup bench). EN low opens the IBIAS path with a pfet switch, clamps
every bias line to its off rail and holds each second stage off; the IBIAS
source may stay on. After EN rises OUT settles within 1 mV in at most 14.6
us at IBIAS 10 uA and 17.1 us at 8 uA (wake-up bench), and the supply draws
no more than its settled current. VREF must be held by a source of at
most 50 Ohm, since the difference network returns A3's feedback current
into it.

6. Behavioural model
====================

models/ina.va is a Verilog-A model of the whole amplifier, compiled by
OpenVAF (``make models``). Its pins are those of the ina cell less EN,
and it models the amplifier enabled. Its three
op-amps are macromodels with a DC gain, a dominant pole, a zero and a second
pole pair, a smooth output clamp and white and flicker input noise. The
gain string, sense switches, lead capacitors and difference network are the
circuit's own resistors and capacitors, so the model's bandwidth follows
from the op-amps and the network, never from the amplifier's own response.
Input offset and a ratio error of the difference network (common-mode
response) are parameters.

The model bench (``benches/model.tcl``) fits every parameter at each corner
from transistor simulations of the blocks: the op-amps' open-loop response
on their own loads, their output swing, their input noise and input
capacitance, and the string, switch and capacitor values. It then compares
the model with the transistor amplifier on -3 dB bandwidth in both ranges.

.. list-table::
   :header-rows: 1

   * - Corner
     - G = 100 model
     - G = 100 transistors
     - Error
     - G = 10 model
     - G = 10 transistors
     - Error
   * - tt
     - 259.2
     - 264.7
     - -2.1
     - 1420
     - 1413
     - +0.5
   * - ss_cold
     - 187.9
     - 188.7
     - -0.4
     - 1032
     - 1020
     - +1.2
   * - ss_hot
     - 174.0
     - 182.0
     - -4.4
     - 980
     - 987
     - -0.7
   * - ff_cold
     - 364.8
     - 363.1
     - +0.5
     - 2076
     - 2052
     - +1.2
   * - ff_hot
     - 274.7
     - 283.3
     - -3.1
     - 1830
     - 1853
     - -1.2

The table above comes from ``signoff sim signoff/ina.toml model`` at every
corner on commit 7f6f33f (run by ``make plots``), with the input stage and
the bias bank extracted. Bandwidths are in kHz and errors in percent, model
over transistors less one. The locked rows allow -15 to +15 %.

The model's input noise at 10 kHz, G = 100, reads 21.4 to 27.8 nV/rtHz over
the corners against 23.4 to 29.4 nV/rtHz for the transistors in the same
run (the model bench's noise deck). The model is meant for bandwidth,
settling and system simulation, not for sub-0.1 % gain accuracy.

Four planted faults check that the benches see slips in the drawn
circuit. Each is a patch applied to a copy by the sign-off's fault check.
The figures with the fault come from that check in the run of section 3,
those without it from the same run's rows.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row that fails
     - Figure without and with the fault
   * - Miller capacitor of A1 and A2 drawn at twice its area
     - bandwidth_g100
     - ss_hot, vcm 1.0: 176.0 to 106.1 kHz
   * - G = 100 tap on the A1 side drawn one string unit off (N98)
     - gain_error_g100
     - ss_hot_low_rc, vcm 1.0: -0.297 to -33.46 %
   * - IBIAS switch gate on EN instead of ENB
     - ibias_off
     - ff_hot: 8.25 to 9950 nA
   * - Reference cascode MNC0 drawn on VBTC
     - wake_peak_current
     - ff_hot: 0.460 to 8.80 mA

7. Limitations
==============

- The output swing at 1.62 V limits the full-scale margin against offset.
  A part whose offset is 3 sigma (1.2 mV) moves OUT by 0.12 V at G = 100,
  so +FS then needs OUT near 1.52 V. On 300 samples at ss and 1.62 V the
  full-scale gain error at G = 100 stays within -1.18 and 0.49 %
  (``make swing300``), but the margin is smaller at the lowest supply than
  at 1.8 V.
- There is no chopping. Offset and 1/f noise are as drawn and matched, and
  the flicker corner of the op-amp input noise lies at 3.9 to 6.9 kHz over
  the corners (model bench fit, ``make plots`` on commit 7f6f33f).
- The common-mode loop keeps 6.6 dB of gain margin at ss_cold against the
  project's 10 dB design target, the price of its 60.5 deg phase margin at
  ss_hot_low_rc (design note 20).
- Every leaf cell is drawn, but the top level is not: the wires between
  the cells carry estimated loads (S1 30 fF, OUT1 and OUT2 100 fF, FB1 and
  FB2 20 fF).
- EN and RANGE must be driven to the rails.
- The model covers the enabled amplifier in continuous time only. Its
  output clamp and anti-windup limiter are fitted to DC swing and do not
  model slew rate, and it has no EN pin.
