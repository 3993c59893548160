.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Design notes
============

Each note records one failure met while the first cut was built, the cause
that was found and the change that removed it. Figures come from single
op-amp or bias-bank decks on the schematic netlists at tt, 1.8 V, 27 C unless
a note says otherwise.

1. VBNC left floating
---------------------

The first bias bank tied the cascode gates to the IBIAS pin and gave the
VBNC port no device of its own. A subcircuit cannot join two of its ports
inside, so the netlister kept VBNC as a separate net that nothing drove. The
op-amp decks read VBNC at 0.06 V and 13 uA of supply current for the whole
op-amp.

The pin now reaches VBNC through a 10 kOhm res_high_po (RI). VBNC stays the
node that IBIAS itself sets, 0.78 V at tt.

2. Op-amp phase margin of 22 to 31 degrees
------------------------------------------

The first op-amp folded only 5 uA into a mirror load of 10/10 um units. Its
unity-gain follower into 25 kOhm and 2 pF crossed at 14 to 24 MHz with
22 to 31 degrees of margin. The mirror node (D1) and the folding nodes (F1,
F2) each had a pole near 40 MHz. The mirror pole came from 200 um2 of gate on
D1 against 48 uS, and the folding pole from the wide pair's drains and a
5/1 um cascode carrying 5 uA.

The load units are now 2/2 um, the PMOS cascodes 20/0.5 um, the pair runs
15 uA a side from six tail units with four PMOS units a side, the Miller
capacitor is 1.8 pF and the nulling resistor 3.6 kOhm. The same follower
gives 58 to 63 degrees at every corner, with a gain-bandwidth of 21 MHz at
ss_hot and 23.5 MHz at tt. The smaller load units raise that mirror's share
of the offset, which the offset row judges.

3. PMOS source units with 0.6 to 0.9 V of V_SD
----------------------------------------------

With the lvt cascode as the upper device of a plain wide-swing reference,
the pfet_01v8 unit took the whole V_SG difference between the two device
types as V_SD, 0.6 V at ss_cold and 0.9 V at ff_hot. That left the folding
nodes too low for the cascode and stage 2 at 1.62 V.

The reference now makes the cascode the diode and drops VBP below VBPC
through RP (70 kOhm, 0.35 V). The unit's V_SD is 0.58 V at tt and the
folding nodes sit at 1.08 to 1.38 V across the corners.

4. Noise of 57 nV/rtHz at 10 kHz
--------------------------------

With the 2/2 um load units of note 2 the noise bench read 57.3 nV/rtHz at
tt, 54.6 at ss_cold and 55.8 at ff_hot, against 50. At tt 82 % of the output
noise power was flicker noise of the mirror load units (MLL1, MLL2) of A1
and A2. A larger load would bring the mirror pole of note 2 back into the
loop.

The input pair now runs 20 uA a side from eight tail units, with five PMOS
units a side, so that the load's noise falls as (gm_n/gm_1) squared. The
noise bench reads 47.4 nV/rtHz at tt and 49.5 at ss_hot (the CI run on the
schematic). The supply current rose to 453 uA.

5. Gain-100 bandwidth of 142 kHz at ss_hot
------------------------------------------

The Miller capacitor was first raised to 2.45 pF (35/35 um) to hold the
gain-bandwidth after the pair current rose. The bandwidth bench then read
142 kHz at ss_hot against 150, because that corner also takes the high MIM
capacitance. A3's and the common-mode loop had margin to spare (70 deg at
tt).

The capacitor is now 2.05 pF (32/32 um). The bench reads 164 kHz at ss_hot
and the stability bench 62.4 deg at ff_hot.
