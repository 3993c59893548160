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
