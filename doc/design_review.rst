.. ---------------------------------------------------------------------------
.. design_review.rst  design review findings, fixes and covering runs
.. ---------------------------------------------------------------------------

Design review
=============

1. Review of the plan
---------------------

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only the faults that they
could show. Two further cases (S1, S2) came from a second reading of the
plan. The table gives each case, its severity, the fix and the run that
covers it. Its figures belong to the first cut and come from ``signoff run
signoff/ina.toml`` on commit 7e3256f (the CI run), on the schematic
netlists. The current design's figures for the same rows are in section 2
and in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - severity
     - failing case
     - fix
     - covered by, figure
   * - 1
     - fatal
     - A pfet_01v8 mirror load on the lvt pair's drains needs 1.27 V of V_SG
       at tt and 1.36 V at ss_cold, which leaves the pair no V_DS at 1.62 V.
     - Folded first stage, PMOS sources on the pair drains into an NMOS
       wide-swing cascode load. PMOS cascodes are pfet_01v8_lvt.
     - gain rows at ss_cold, vcm 0.8 and 1.0 V, -0.117 % worst. cmrr at
       ss_cold, 79.4 dB at the worst sample. Pair V_DS margin printed by the
       offset bench, 653 mV at ss_hot without mismatch, 610 mV at the worst
       sample.
   * - 2
     - fatal
     - Stage 2 of 20 long load units puts about 11 pF on S1, which leaves
       23 to 34 deg of margin at unity feedback.
     - Stage 2 has its own short units (four 5/0.5 um nfet_01v8). Its
       systematic offset is judged by the stretch row.
     - phase_margin rows, 62.4 deg worst (ff_hot). offset_systematic,
       0.23 uV worst.
   * - 3
     - fatal
     - A plain lvt pair gives a stage-1 gain of 130 to 160 and an open-loop
       gain of 69 to 72 dB, so a G = 100 gain error of 2.5 to 3.5 %.
     - Folded cascode first stage.
     - gain_error_g100 at ss_hot, -0.177 % worst. Open-loop gain of one
       op-amp into 25 kOhm, 91 to 98 dB across the corners (single op-amp
       deck, schematic).
   * - 4
     - fatal
     - nfet_01v8 and pfet_01v8 sense switches measure 8 to 30 kOhm at
       ss_cold, and the lead capacitor then puts a G = 100 pole near 52 kHz.
     - Transmission gates of nfet_01v8_lvt and pfet_01v8_lvt, 10/0.35 um.
       Lead capacitors of 1 pF.
     - bandwidth rows at ss_cold and ss_hot, 164 kHz worst at G = 100.
       Worst sense switch on-resistance 1.48 kOhm (ss_cold, vcm 1.0), a
       little above the 1.4 kOhm of the review.
   * - 5
     - serious
     - The ADC's nfet_01v8 switch with its gate at VDD passes at most 0.7 to
       0.9 V, so the +FS/2 sample stalls.
     - The benches bootstrap the switch gate to OUT + VDD while tracking.
     - function rows, 0.202 % worst (ff_hot). ADC switch on-resistance
       244 Ohm worst (ss_hot).
   * - 6
     - serious
     - With the Miller capacitor of A1 and A2, A3 reaches only 46 to 56 deg
       at ff_cold into 6 pF at a feedback factor of 1/2.
     - ota_stage2 holds two equal Miller branches. A3 (ota_a3) ties both to
       OUT, A1 and A2 strap the second back to S1.
     - phase_margin rows at ff_cold, 65.0 deg. A3 loop at ff_hot, 62.4 deg.
   * - 7
     - minor
     - A CMRR allocation of 10 + 30 uV over 0.2 V gives 73.98 dB before any
       sample is drawn.
     - 28 uV allocated, 4 uV to the diff_network ratio, 24 uV to the A1-A2
       offset difference.
     - cmrr row, 30 samples at every corner, 79.4 dB worst.
   * - 8
     - minor
     - A stage-2 PMOS of load units has a Vdsat near 0.25 V and reaches the
       triode edge at A3's 1.40 V output from 1.62 V.
     - Stage-2 PMOS of 20 low-Vdsat units (10/1 um pfet_01v8), the one
       mirror output without a cascode.
     - gain rows at ss_cold, -0.117 % worst. gain_fs_mismatch_g100 reaches
       -0.607 % with mismatch at 1.62 V.
   * - 9
     - minor
     - A3's inputs sit from 0.725 to 1.075 V, and at 0.725 V and ss_cold the
       tail node is near 0.16 V.
     - Tail units of 20/2 um run at a Vdsat under 0.09 V, and the tail
       cascode shares the bank's VBNC.
     - gain rows at ss_cold, vcm 0.8 V, -0.116 %.
   * - 10
     - minor
     - 100 kOhm diff_network resistors put its pole near 1.2 MHz at ss_hot,
       which takes most of the G = 10 margin.
     - 50 kOhm diff_network arms.
     - bandwidth_g10 at ss_hot, 1054 kHz.
   * - S1
     - serious
     - With VBNC made by a PMOS mirror fed through a VBNC-gated cascode, the
       bank has a zero-current state when IBIAS arrives after VDD.
     - VBNC is the IBIAS node itself (through a 10 kOhm pin resistor) and
       VBN lies 0.2 V below it across RN, so no PMOS current is in the path
       of either. The bench reference is a PMOS mirror, so IBIAS never rises
       above VDD.
     - startup row (project), VDD settled before IBIAS arrives, 0.209 %
       worst (ff_hot). VBNC comes up to 0.70 to 0.85 V at every corner.
   * - S2
     - serious
     - The output swing budget leaves no room for the amplified offset at
       G = 100, so an untrimmed part could clip at +FS on 1.62 V.
     - No change yet. The stage-2 PMOS units keep a Vdsat near 0.1 V.
     - gain_fs_mismatch_g100 (project row), 30 samples at ss_cold and
       ss_hot, -0.607 % worst, met. The offset sigma is 0.91 mV, so the
       0.5 mV target of the case is still open with the stretch row.

2. Review of the first cut
--------------------------

The landed first cut was read by one reviewer with no part in it, from its
netlists, benches and CI logs, with operating points and .noise runs of its
own. The second step answers each case as below. Figures name their run.
"Extracted" means ota_stage1 and bias_bank simulated from their extracted
layouts (capacitance only) with the other cells as schematics, as
``signoff run signoff/ina.toml`` does since commit 58d2ae2.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - severity
     - failing case
     - fix
     - covered by, figure
   * - 11
     - serious
     - The 2/2 um NMOS mirror load gave about 42 of 49.5 nV/rtHz at ss_hot,
       about 0.28 mV of offset per amplifier, and V_DS equal to Vdsat at
       ff_hot.
     - The load cascodes take a line of their own, VBLC, one load V_GS plus
       0.11 V above ground. The load units are 2/4 um, two a side. The
       longer 5/10 um units first tried cost the loop its phase margin
       (design note 6).
     - noise row, 39.3 nV/rtHz at ss_hot (extracted, CI configuration).
       Load saturation margin at least 96 mV, at ff_hot (offset bench, vcm
       0.9 V, extracted). Offset sigma 0.572 mV on 300
       samples at tt (schematic) and 0.632 mV (extracted, ``make
       offset300``).
   * - 12
     - serious
     - At ss_cold and 1.62 V the sink of the PMOS reference sat in triode
       (VBP 0.13 V), and each fold of 5 uA, a difference of 25 and 20 uA,
       fell 11 %.
     - The PMOS source units are pfet_01v8 24/6 um (W/L 4), whose V_SG of
       1.32 V at ss_cold leaves VBP near 0.3 V. Six units a side make each
       fold 10 uA, a difference of 30 and 20 uA, so a reference error
       reaches it three times instead of five.
     - offset bench, extracted: bank saturation margin 58.7 mV at ss_cold
       and 53.8 mV at ff_hot, fold currents 9.3 to 9.9 uA at the five
       corners (9.72 to 9.96 uA on the schematic). bias_bank row
       unit_current (own configuration, extracted), 1.41 % worst.
   * - 13
     - minor
     - The tail cascode had 31 mV of V_DS against 76 mV of Vdsat at A3's
       lowest input (0.725 V, gain 10, vcm 0.8 V, -FS, ss_cold).
     - The headroom budget now counts both tail devices. They share about
       50 mV of margin at that input and 125 mV at vcm 0.8 V, and no RN
       serves ss_cold and ff_hot at once (design note 10, three settings
       recorded). The tail units keep their margin; the cascode stays near
       or in triode at the low inputs. Missed.
     - gain bench printout at ss_cold, vcm 0.8 V, -FS, gain 10: A3's tail
       cascode -48 mV, A1's -12 mV, tail units 96 and 113 mV (extracted).
       gain_error_g10 at that corner 0.0002 %, and -0.32 to 0.34 % on 300
       mismatch samples.
   * - 14
     - serious
     - The 30-sample offset sigma is one draw seen at five corners, so
       0.91 mV said little about the design.
     - ``make offset300`` runs the offset bench on 300 samples at tt and
       ss_cold and writes doc/records/offset_300.txt.
     - 0.632 mV at tt and 0.637 mV at ss_cold on 300 samples (extracted).
       The same design on the schematic netlists, whose device order gives
       other draws, reads 0.572 mV at tt.
   * - 15
     - minor
     - res_high_po contact heads give 0.29 % sigma for the G = 100 middle
       section, not 0.21 %.
     - The budget is corrected to 0.29 %. At 3 sigma the middle section
       moves the gain by 0.87 % of the 1.5 % allowed, so the units stay.
     - gain_fs_mismatch_g100 (project row), -0.71 % worst on 30 samples
       (extracted). ``make swing300`` counts the 300-sample parts that
       leave +-1.5 % at ss_cold and ss_hot (doc/records/swing_300.txt).
   * - 16
     - minor
     - The idle second Miller branch of A1 and A2, strapped S1 to S1,
       would load S1 with its bottom plate once drawn.
     - A3 takes a second-stage cell of its own, ota_stage2_a3, with two
       3 pF branches to OUT. ota_stage2 of A1 and A2 has one 2.2 pF branch
       with a 4.7 kOhm nulling resistor and 16 source units.
     - phase_margin rows, 57.4 to 60.8 deg worst before and after the
       nulling resistor was raised for the extracted stage (stability
       bench, ff_hot).
   * - 17
     - minor
     - The stability bench kept a failed meas's old value, so a loop that
       never crossed 0 dB would print the previous loop's margin.
     - The bench clears phase_first and phase_last before each loop's meas,
       so a loop that is not measured voids the run.
     - A bench copy whose 0 dB level was moved out of reach gave no value
       for either row ("pm_1 equals what?") instead of a margin.

3. Review of the second-step change
-----------------------------------

The new VBLC line, the new fold currents and the split of stage 2 changed
the plan, so one reviewer with no part in them worked concrete cases
against the specification before they were built. The reviewer's own
operating points, .ac and transient decks found three faults.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - severity
     - failing case
     - fix
     - covered by, figure
   * - 18
     - fatal
     - With a 7.2 kOhm nulling resistor A1 and A2 flatten above the zero
       near 13 MHz at about +8.7 dB. As a follower into 1 pF the op-amp
       oscillates (360 mV p-p at ss_cold), and a common-mode step into a
       pair rings for over 200 ns.
     - The nulling resistor of A1 and A2 is 4.7 kOhm with 2.2 pF. The
       stability bench prints each loop's gain margin beside its phase
       margin (design note 8).
     - stability bench on the whole amplifier, common-mode loop included:
       60.8 deg and 10.1 dB worst (ff_hot and ss_cold, extracted). A
       transient deck outside the project's benches stepped the common mode
       by 10 mV with a 1 ns edge at the five corners (extracted). OUT1
       overshoots by 80 to 95 %, undershoots once by 2 % and settles
       within 1 % in about 200 ns. The overshoot comes from the
       lead-capacitor divider, which raises the common-mode closed-loop
       gain above a few MHz, and no ringing follows it.
   * - 19
     - serious
     - The tail cascode keeps 26 mV at vcm 0.8 V, ss_cold (quiescent) and
       goes into triode at A3's lowest input.
     - Not fixed, see case 13 and design note 10.
     - offset bench at vcm 0.8 V, ss_cold: 7 mV (extracted).
   * - 20
     - minor
     - The resistor values written beside the devices were about 10 % above
       simulation.
     - The bank's resistors are chains of one 0.69/23 um unit (11.35 kOhm
       at tt), labelled from simulated values, and RZ's comment names its
       own value.
     - device lists of bias_bank and ota_stage2.

4. Review of the drawn core
---------------------------

The design with ota_stage1 and bias_bank drawn was read by one reviewer
with no part in it, from its sources, CI logs and decks of its own. The
third step answers each case as below. "Extracted" means ota_stage1 and
bias_bank simulated from their extracted layouts with the other cells as
schematics, as ``signoff run signoff/ina.toml`` does. "Final run" is
``.ci/run`` on a fresh clone of commit e1fbd5a, the run of the README's
results.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - severity
     - failing case
     - fix
     - covered by, figure
   * - 21
     - serious
     - ``make function``, the README's first command, stopped on a fresh
       clone: the target built the netlists but not the layouts, and the
       models configuration found no bias_bank layout.
     - The function target depends on the layouts. .ci/run calls ``make
       function`` on its clean checkout before ``make test``, and fails if
       either fails.
     - .ci/run's first step on a fresh clone with an empty HOME: ``make
       function`` ran the function bench at tt, 0.219 % (final run).
   * - 22
     - serious
     - The offset bench started every saturation margin at 1000 mV, so a
       group with no device found printed a margin that was never measured.
     - Each margin is the first device's reading, then the minimum over the
       group; a group with no device leaves its figure unset and the run
       gives no value.
     - A copy of the offset bench with one replica renamed, run outside
       CI, printed no saturation figure and failed. Every crossing of
       doc/records/crossings.txt prints every group.
   * - 23
     - minor
     - The absmax case of the worst-value test could not tell absmax from
       min.
     - A list whose largest magnitude is positive.
     - tests/measure.test, case 6.2.
   * - 24
     - minor
     - tools/ngspice.tcl, which runs every deck and reads its log, had no
       test.
     - tcltest cases on six small logs in tests/cases/: a clean log, an
       error line, a failed measurement, a missing vector, an index past
       the end of a vector, a failed dot measurement; and decks that stop
       or exit 0 with a failed measurement.
     - tests/ngspice.test, cases 1.1 to 2.3.
   * - 25
     - serious
     - ota_stage1 had no guard ring; the pair's farthest device sat 14.19 um
       from a tap.
     - A p+ guard ring around the pair and the tail, an n-well ring around
       each PMOS array, tap strips beside every row. bias_bank is drawn the
       same way.
     - ota_stage1 and bias_bank configurations: DRC zero errors, LVS match.
       The scripts print the largest device-to-tap distance: 7.30 um
       (ota_stage1) and 7.13 um (bias_bank).
   * - 26
     - serious
     - Each fold node of the drawn stage 1 carried 124 fF of wiring against
       a 15 fF estimate; the undrawn cells carry estimates of the same
       kind.
     - Stage 1: wiring trimmed to each net's span. Each fold node now
       carries 139 fF, of which 101 fF are the devices' own junctions and
       overlaps (the larger PMOS sources and the pair's drains) and 38 fF
       routing. Every row of ina simulates stage 1 from its extraction, so
       the drawn figure is the one in every row. The undrawn cells: open.
     - ota_stage1 row unity_gain, 18.24 MHz at ss_hot against 18 MHz
       (final run, extracted). Open for gain_select, diff_network,
       ota_stage2 and ota_stage2_a3 until they are drawn.
   * - 27
     - minor
     - The two inputs' extracted capacitances differed by 3.4 fF.
     - Track order mirrored about the pair's axis.
     - ota_stage1 row input_balance: -0.019 fF (stage-1 bench, extracted).
   * - 28
     - minor
     - The layout pictures showed unlabelled rectangles.
     - tools/layout_png.py names the device groups, dummies, taps and pins
       from the notes that each layout script writes.
     - doc/plots/ota_stage1_layout.png and bias_bank_layout.png (``make
       plots``). The undrawn cells: open.
   * - 29
     - serious
     - The model drives OUT from an ideal source with the ADC load inside
       A3's fit.
     - Open: the model's time-domain work.
     - Open.
   * - 30
     - serious
     - The model has no slew limit.
     - Open: the model's time-domain work.
     - Open.
   * - 31
     - minor
     - The model's flicker exponent is fixed; its 10 kHz noise is 8 to 12 %
       low.
     - Open: the model's time-domain work.
     - Open.
   * - 32
     - minor
     - The model's output limits, supply current and IBIAS pin voltage are
       typed in; its offset is never fed.
     - Open: the model's time-domain work.
     - Open.
   * - 33
     - minor
     - IBIAS had no stated tolerance or compliance.
     - IBIAS is 10 uA +-20 %, and the pin sits at 0.74 to 1.02 V over the
       corners in that range (README, pins). The crossings run ss_cold and
       ss_hot at IBIAS -20 % and +20 %.
     - doc/records/crossings.txt and doc/crossings.rst, section 2;
       ibias_pin_v of the offset bench.
   * - 34
     - minor
     - With 1 kOhm in series with VREF the CMRR falls to 80 dB and the gain
       moves 0.3 %.
     - The datasheet's pin table states the largest VREF source impedance,
       50 Ohm, and the case's figures.
     - The datasheet, pins. No bench of the project runs a VREF source
       impedance.
   * - 35
     - minor
     - Figures named no run; the datasheet's track times disagreed with the
       function bench; pending omitted missed crossing targets.
     - Every figure of the README's results names its run; pending lists
       each missed target with its figure and run.
     - signoff/pending (target rows), README section 3. The datasheet's
       characteristics table: open with the datasheet work.
   * - 36
     - minor
     - ``make plots`` stopped where PYTHON_EXE was unset.
     - The Makefile's klayout-python target checks the interpreter (PYTHON_EXE,
       else python3) for the klayout module and stops with a message that
       names it.
     - ``make klayout-python PYTHON_EXE=/bin/false`` stops with that
       message; with the machine's PYTHON_EXE it passes.
   * - 37
     - minor
     - The two model bandwidth rows bounded the error from above only.
     - The lock gives both rows a lower limit of -15 %; the lock is copied
       in, and the project's two magnitude rows are dropped.
     - model_bandwidth_g100 -4.43 to 0.46 %, model_bandwidth_g10 -1.23 to
       1.20 % (final run).

5. Review of the plan beyond the specification
----------------------------------------------

Before the offset, tail-cascode and shutdown work, the plan of the
architecture's section 8 was read by one reviewer, who worked the three
cases below with decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - severity
     - failing case
     - fix
     - covered by, figure
   * - 38
     - serious
     - An nfet_01v8 IBIAS switch passes 5.16 of 9.74 uA at ss_cold.
     - A pfet_01v8_lvt switch (MSW, 30/2 um) with its gate on ENB, in a well
       of its own on the IBIAS pin (design note 15).
     - bias_bank rows (own configuration, extracted): switch drop 32.0 mV
       and unit change 0.470 %, worst at ss_hot, against 50 mV and 0.5 %.
       ibias_off row, 8.24 nA at ff_hot (shutdown bench, final run).
   * - 39
     - serious
     - The load was the wrong lever for the offset; the pair and the PMOS
       sources weigh more.
     - A budget per group (design note 19): pair 0.243 mV, PMOS sources
       0.114 mV, load 0.100 mV per op-amp, with units 126/2 um, 34/8.5 um
       and 2/6 um.
     - ``make offset300`` (extracted): 0.409 mV at tt, 0.417 mV at ss_cold,
       against 0.405 mV predicted.
   * - 40
     - serious
     - No tail-cascode fix of the plan held at every corner.
     - A line of its own, VBTC, made by a 20/1 um cascode unit as a diode
       over a 3.5/2 um triode device whose gate is on VBTC. The triode drop
       scales with the units' overdrive, so the tail units sit near 1.5
       Vdsat from ss_cold to ff_hot.
       The bank's NMOS reference cascode (MNC0) is on VBTC. The tail
       cascodes are 20/1 um.
     - Gain bench at A3's lowest input (gain 10, vcm 0.8 V, -FS) at
       ss_cold: A3's tail unit 38.9 mV and tail cascode 70.5 mV, A1's 39.5
       and 112.6 mV (final run, extracted); on 300 samples at least 35.7
       and 65.0 mV (``make swing300``). Offset bench at ff_hot: tail units
       36.6 mV (final run). At every crossing the tail units keep at least
       35 mV (doc/crossings.rst).

6. Review of the offset, tail-cascode and shutdown change
---------------------------------------------------------

The netlist change (new stage-1 sizes, the VBTC line, EN with its inverter,
switch and clamps) was sent before it was built to one reviewer with no
part in it, with the specification and the architecture's section 8. Its
decks worked EN low with IBIAS driven, EN rising before and after IBIAS,
EN at mid-rail, leakage at ff_hot and every node that could float, and it
found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - severity
     - failing case
     - fix
     - covered by, figure
   * - 41
     - serious
     - With the new pair A3's loop read 54.5 deg at ff_hot.
     - CF and CP raised to 25 by 25 um (1.3 pF), and the lead capacitors
       CL1 and CL2 to 27 by 27 um (1.5 pF) for the common-mode loop (design
       note 13).
     - phase_margin rows: 59.19 deg worst (ff_hot, vcm 0.8 V), final run,
       extracted.
   * - 42
     - minor
     - The IBIAS switch in the VDD well moved the unit current by 0.71 %
       at ss_cold.
     - The switch has a well of its own on the IBIAS pin (design note 15).
     - bias_bank row ibias_switch_unit, 0.470 % worst (extracted).
   * - 43
     - minor
     - With the NMOS reference cascode on VBTC the sinks of the PMOS
       references sat at 0.20 V of V_DS against the reference's 0.10 V,
       and carried 4.4 % more.
     - RN of 0.69/14 um units (14 kOhm), design note 14. The residual is
       a known departure within the bank's row.
     - bias_bank row unit_current: 2.13 % at ss_cold (extracted), against
       3 %.
   * - 44
     - process
     - The diff sent for review left out the list of ota_stage2_a3.
     - Not a design fault; the review's A3 figures came from its own copy
       of the cell.
     - None needed.

7. Review of the offset, shutdown and redrawn core
--------------------------------------------------

The landed offset, shutdown and redrawn-core work was reviewed by running it
at crossings that the lock did not judge and through EN edges that no bench
timed. Its figures, and the repairs below, come from the benches named in
each row with every leaf simulated from its extracted layout (capacitance
only) and the top-level wiring estimated in spice/ina.spice, on commit
8f0fceb unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - severity
     - failing case
     - fix
     - covered by, figure
   * - 45
     - serious
     - The common-mode loop read 55.2 deg at ss, 1.62 V, 85 C with R and C
       low, a corner the lock never judged, and 54.69 deg once S1, OUT1,
       OUT2, FB1 and FB2 carried wire-load estimates.
     - The lock's fifth corner is ss_hot_low_rc. S1 carries 30 fF, OUT1
       and OUT2 100 fF and FB1 and FB2 20 fF of estimate. The nulling
       resistors are 7.0 kOhm in A1 and A2 and 8.0 kOhm in A3, and the
       Miller capacitor of A1 and A2 is drawn 32 by 32 um (design note 20).
     - phase_margin rows at ss_hot_low_rc: 60.48 deg worst (common-mode
       loop, gain 10, vcm 0.8 V); bandwidth_g100 176.0 kHz at ss_hot (CI
       run on commit 8f0fceb).
       The case is read with the wire loads in place; without the nulling
       change the same bench reads 54.69 deg.
   * - 46
     - serious
     - EN rising drew 7.06 mA peak at tt and 8.69 mA at ff_hot, and VBN
       reached 1.12 V against 0.60 V.
     - The reference cascode MNC0 is on VBNC, so IBIAS has its path the
       moment it flows (design note 21). The PMOS clamps take EN from a
       second inverter (section 8, F2).
     - wake_peak_current and wake_vbn_overshoot rows: at most 0.462 mA
       and 2.9 mV at every corner, and the same within 0.459 mA and 3.1 mV
       for power-up and late IBIAS (CI run on commit 8f0fceb). The planted
       fault reference_cascode_on_vbtc (MNC0 drawn on VBTC) reads 4.24 to
       8.80 mA and fails the row.
   * - 47
     - serious
     - Supply current was quoted at IBIAS 10 uA only, without IBIAS itself.
     - The supply bench also prints the current with IBIAS counted.
     - supply bench at tt, ``--at ibias_ref=8e-6,10e-6,12e-6``: 362.5,
       453.1 and 542.7 uA from VDD, 370.4, 463.0 and 554.6 uA with IBIAS
       counted (README, pins; commit a57bf2f). The datasheet's table is open until the
       datasheet is rewritten.
   * - 48
     - minor
     - The VREF source-resistance figure and the VREF pin current were
       wrong or missing in the datasheet.
     - Open: the datasheet is rewritten in a later step.
     - Open.
   * - 49
     - minor
     - The shutdown output resistance is not stated.
     - Open: the datasheet is rewritten in a later step.
     - Open.
   * - 50
     - minor
     - Two different tap-distance methods, one of which never sampled the
       channel.
     - layout/draw.tcl holds one measurement for every drawn cell (tap_reach):
       every DIFF box of the flattened cell, channels included, against the
       contacted TAP of its own kind in the same well, worst point printed.
     - Each layout log: ota_stage1 7.31 um at (-22.58, 46.77), bias_bank
       7.13 um at (55.21, 55.30), gain_select 6.25 um at (68.62, 93.50),
       ota_stage2 and ota_stage2_a3 5.45 um; diff_network has no device
       diffusion. Each script stops above 8 um, and the Makefile removes
       the old GDS first, so a stopped script fails the build.
   * - 51
     - minor
     - ABAB over BABA arrays cancel no x-y gradient.
     - The new arrays are point-symmetric: the string snakes so that RSk
       and RS(199-k) mirror about the centre, and the network's arms run
       ABCD DCBA. Stage 1's pair, which was not redrawn, keeps its pattern.
     - Open for stage 1; the layout scripts of the new cells.
   * - 52
     - minor
     - Wells and metal reached the cell edges.
     - Every n-well sits at least 0.65 um inside its cell edge (half of
       nwell.2a, 1.27 um), and stage 1's input tracks end at the outermost
       pair unit.
     - DRC of each cell's own configuration; the input_balance row of
       ota_stage1 reads 0.030 fF. The LEF and the ina configuration's DRC
       belong to the top level, which is not drawn yet.
   * - 53
     - minor
     - The RANGE buffer's 2/0.15 um pfet leaked 95 nA at ff_hot.
     - Every logic pfet is 2/0.5 um (RANGE buffer, both EN inverters).
     - shutdown_current at both RANGE levels: 1.07 nA at ff_hot, 0.15 nA
       at tt.
   * - 54
     - minor
     - The README and datasheet disagreed on the ADC switch, the held-sample
       gain error, the IBIAS shutdown figure and the bias lines, and no EN
       or RANGE logic levels were given.
     - Open: the datasheet is rewritten in a later step, from one run.
     - Open.

8. Review of the start-up change
--------------------------------

The change of case 46 (MNC0 on VBNC, the logic pfets at L = 0.5 um) was
sent before it was built to one reviewer with no part in it, with the
specification and the change alone. Its decks ran the schematic bank at
the five corners through EN edges of 1 ns and 100 us at IBIAS 8, 10 and 12
uA, IBIAS arriving late, EN toggled for 0.5 to 5 us, power-up over 10 us
and 1 ms and IBIAS ramps, and it found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - severity
     - failing case
     - fix
     - covered by, figure
   * - F1
     - medium
     - With MNC0 on VBNC the reference's V_DS follows VBNC less V_GS,
       while the tails' cascodes stay on VBTC: tail against reference
       -2.92 to +4.74 % over the corners and IBIAS +-20 % (within 0.18 %
       before). At IBIAS 8 uA the bank bench reads 4.65 % at
       ss_hot_low_rc.
     - Not removed. The same cascode on both sides now holds for the sinks
       of the PMOS references instead of the tails, so the mismatch moved
       from the PMOS side (5.09 % at the same crossing before) to the NMOS
       side. Moving the tails onto VBNC too matched them within 0.29 %
       but left the tail unit 6 mV of margin at ss_hot_low_rc, 8 uA. The
       amplifier rows move by under 1 %.
     - bias_bank row unit_current: 2.49 % worst at 10 uA (ss_cold,
       extracted); 4.56 % at ss_hot_low_rc, 8 uA, in the pending list.
   * - F2
     - low
     - On a slow EN edge the PMOS clamps, gated by raw EN, held VBP until
       EN reached about 1.3 V: 18.7 us of wake-up at ff_hot, 8 uA, with a
       100 us ramp, and 24.7 us with 200 us.
     - MKP0 to MKP2 take EN from a second inverter after ENB (MBP, MBN),
       so every clamp lets go at the same EN level.
     - wake bench ``--at en_rise=100e-6 --at stop=200e-6``: 6.5 us at
       ff_hot with IBIAS 8 uA (README, results; commit a57bf2f).
   * - F3
     - minor
     - MEP is on with EN low, so its length never set the shutdown
       current, and the longer MEP lowered EN's threshold from 0.87 to
       0.71 V at tt.
     - MEP keeps L = 0.5 um like every logic pfet, and MEN and the second
       inverter's nfet are 1/0.5 um, which restores the strength ratio.
     - The EN levels over the corners are open for the datasheet.
   * - F4
     - minor
     - The offset bench's replica of MNC0 still took its gate from VBTC.
     - The replica follows VBNC.
     - Offset bench, sat_bank_mv.
   * - F5
     - minor
     - MNL0's comment, design note 14 and the wake-up figure of the
       README and datasheet were out of date.
     - MNL0's comment and the README are updated; note 21 records the
       reversal of note 14. The datasheet's wake-up figure is open.
     - Reading the documents.

Outside the change, the reviewer found the common-mode loop at 53.6 and
52.2 deg at ss_hot_low_rc with IBIAS 8 uA on the earlier compensation. With
the nulling resistors of case 45 and every leaf extracted the same crossing
reads 55.23 deg, which stays in the pending list against the 58 deg target.

9. Cases with nothing to report
-------------------------------

The 10 MOhm source resistance of IBIAS moves the bias by 1 to 2 %. A
30-sample sigma carries about 13 % of sampling error. No bias path is
self-biased. The whole sign-off run of the first cut took 101 s of wall
time on 8 cores.

The review of the second-step change found nothing to report in these
cases: the headroom of every other device at the five corners (smallest
margins 71 to 161 mV), the fold currents (9.9 to 10.0 uA, moving as three
times a PMOS reference error less twice an NMOS one), the noise (37.6
nV/rtHz estimated for the whole amplifier), the supply current (450 uA at
tt), the VBLC line (0.84 to 0.90 V, tracking the load V_GS), start-up with
IBIAS after VDD (no zero-current state), the D1 mirror pole (80 to 129 MHz)
and the systematic offset of one op-amp (12 to 29 uV). Its decks ran the
change as described, with assumed gain-network values, and exercised no
resistor process corner.

The review of the offset, tail-cascode and shutdown change found nothing to
report in these cases: supply current with EN low from 0.1 to 98 nA over
the corners, the IBIAS pin current with EN low 7.9 nA at ff_hot, OUT
pulled to VREF within 0.2 mV in shutdown by the difference network's
arms, wake-up in 5.2 to 9.7 us, the S1 clamp's leakage of 4.4 pA (0.011 uV
of offset), all six orders of powering VDD, IBIAS and EN, and the start-up
of VBTC. EN held at mid-rail draws current through the inverter and leaves
the clamps half on, so EN must be driven to the rails (datasheet, pins).

The review of the start-up change found nothing to report in these cases:
the peak supply current and VBN's overshoot through every EN edge, EN
toggle, power-up and IBIAS ramp it ran (at most 0.548 mA and 2.72 mV), no
zero-current or latched state, the shutdown current with RANGE high and low
(1.07 nA at ff_hot), the RANGE buffer's delay with the longer pfets (0.75
to 1.61 ns) and the function row (0.36 % worst). It ran no extracted
layout, no CMRR or noise row, and no ff_cold on the amplifier.
