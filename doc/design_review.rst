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

4. Cases with nothing to report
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
