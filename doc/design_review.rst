.. ---------------------------------------------------------------------------
.. design_review.rst  design review findings, fixes and covering runs
.. ---------------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only the faults that they
could show. Two further cases came from a second reading of the plan. The
table gives each case, its severity, the fix and the run that covers it. The
figures come from ``signoff run signoff/ina.toml`` on commit 7e3256f (the CI
run), on the schematic netlists.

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
   * - 11
     - serious
     - With VBNC made by a PMOS mirror fed through a VBNC-gated cascode, the
       bank has a zero-current state when IBIAS arrives after VDD.
     - VBNC is the IBIAS node itself (through a 10 kOhm pin resistor) and
       VBN lies 0.2 V below it across RN, so no PMOS current is in the path
       of either. The bench reference is a PMOS mirror, so IBIAS never rises
       above VDD.
     - startup row (project), VDD settled before IBIAS arrives, 0.209 %
       worst (ff_hot). VBNC comes up to 0.70 to 0.85 V at every corner.
   * - 12
     - serious
     - The output swing budget leaves no room for the amplified offset at
       G = 100, so an untrimmed part could clip at +FS on 1.62 V.
     - No change yet. The stage-2 PMOS units keep a Vdsat near 0.1 V.
     - gain_fs_mismatch_g100 (project row), 30 samples at ss_cold and
       ss_hot, -0.607 % worst, met. The offset sigma is 0.91 mV, so the
       0.5 mV target of the case is still open with the stretch row.

2. Cases with nothing to report
-------------------------------

The 10 MOhm source resistance of IBIAS moves the bias by 1 to 2 %. A
30-sample sigma carries about 13 % of sampling error. No bias path is
self-biased. The whole sign-off run took 101 s of wall time on 8 cores.
