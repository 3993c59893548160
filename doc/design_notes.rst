.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Design notes
============

Each note records one failure met while the amplifier was built, the cause
that was found and the change that removed it. Notes 1 to 5 come from the
first cut, with figures from single op-amp or bias-bank decks on the
schematic netlists at tt, 1.8 V, 27 C unless a note says otherwise. Notes 6
to 11 come from the second step and name their runs, and so do notes 13 to
19, which come from the offset, tail-cascode and shutdown step, and notes 20
on, which come from the repairs of the fourth review and the remaining
leaves' layouts.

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

6. Phase margin of 39 deg with long load units
----------------------------------------------

The second step first gave the stage-1 mirror load two 5/10 um units a side
under the new VBLC line, for the noise and offset of review case 11. The
stability bench then read 38.8 deg for the common-mode loop and 43 deg for
A3 at ff_hot (``signoff sim signoff/ina.toml stability --corner ff_hot
--samples 0``, schematic). The 200 um2 of load gate on D1 put the mirror
pole near 10 MHz, and its pole-zero doublet sat inside the loop bandwidth.
With the first cut's pair size the margin was 42.7 deg, so the pair was not
the cause.

The load units are now 2/4 um. Their share of the offset and of the flicker
noise falls as 1/L, so L is kept at 4 um and W is cut instead, which raises
the mirror pole as 1/sqrt(W).

7. Noise of 47 nV/rtHz with 3 um load units
-------------------------------------------

To move the doublet further, 2/3 um load units were tried. The noise bench
read 47.2 nV/rtHz at ss_hot and the offset bench 0.621 mV sigma on 300
samples at tt, both past the design targets of 45 nV/rtHz and 0.6 mV. The
flicker noise of the load grows as 1/L squared.

The load keeps L = 4 um (note 6), at 39.9 nV/rtHz and 0.572 mV.

8. Common-mode loop with 5 dB of gain margin
--------------------------------------------

With a 7.2 kOhm nulling resistor the stability bench reported 75 to 100 deg
of phase margin, but the loop gain of the common-mode loop stayed within
2 dB of 0 dB from 18 to 60 MHz and reached -180 deg only 5.3 dB below it
(ss_cold). A resistor that far above 1/gm2 (1.1 kOhm) puts the zero near
13 MHz and lets the open-loop gain flatten at gm1 (RZ - 1/gm2) above it. A
follower with 1 pF oscillates, and in the amplifier only the lead capacitor
divider kept the loop gain under 0 dB. The bench printed no gain margin, so
the phase margin alone hid the case.

The stability bench now prints each loop's gain margin. The nulling
resistor of A1 and A2 is 4.0 kOhm with 2.2 pF, which gives at least 60.7 deg
and 10.6 dB over the five corners on the schematic.

9. Tail lower device with 22 mV of margin at ff_hot
---------------------------------------------------

With RN at 18.2 kOhm (the first cut's 1/55 um unit) the offset bench printed
22 mV of saturation margin for the tail units and the bank's lower units at
ff_hot. The fast corner takes the low resistor corner, so RN drops about
15 % less, and the lower device's Vdsat rises to 87 mV when hot.

RN is now two 0.69/23 um units (22.7 kOhm). At vcm 0.9 V every device keeps
at least 53.8 mV at the quiescent point of every corner (offset bench,
extracted first stage and bias bank, ff_hot).

10. Tail cascode near triode at the low input common mode
---------------------------------------------------------

The tail units and their cascode share the voltage at the tail node, which
falls with the input common mode. At ss_cold the offset bench, run at vcm
0.8 V, prints 7 mV of saturation margin for A1's and A2's tail cascode and
117 mV for the tail units. At gain 10 and -full scale A1's inputs sit at
0.775 V and A3's at 0.725 V, and the gain bench prints -12 and -48 mV for
those cascodes while the tail units keep 113 and 96 mV. These figures
simulate the drawn first stage and bias bank extracted. Three values of RN
were recorded, the measured ones on the schematic:

.. list-table::
   :header-rows: 1

   * - RN
     - tail units, ff_hot, vcm 0.9 V
     - A1 tail cascode, ss_cold, vcm 0.8 V
     - A3 tail cascode, ss_cold, lowest input
   * - 18.2 kOhm
     - 22 mV (measured)
     - about 50 mV (worked)
     - about -2 mV (worked)
   * - 22.7 kOhm
     - 54 mV (measured)
     - 8 mV (measured)
     - -47 mV (measured)
   * - 19.4 kOhm
     - about 25 mV (worked)
     - about 41 mV (worked)
     - about -14 mV (worked)

No resistor value meets all three, because the split moves by about 64 mV
between ss_cold and ff_hot. The slow corner takes the high resistor corner
and a low Vdsat, the fast hot corner the low resistor corner and a high
Vdsat. The tail units, which set the current, are kept saturated. A cascode
in triode costs the tail its output resistance only. The gain_error_g10 row
at ss_cold, vcm 0.8 V reads 0.0002 % and stays within -0.32 to 0.34 % on 300
mismatch samples (schematic). A level shift that tracks Vdsat over process
and temperature, in place of RN, would need a new bias element and its own
review. The 50 mV target stays missed for these cascodes.

11. Layout rule and connectivity failures
-----------------------------------------

Three failures were met while the two cells were drawn, each found by
``signoff run`` on the cell's own configuration.

- Long tap strips painted as one contact with mcon on top failed li.5 at
  both ends (80 errors in Magic, 20 in KLayout), because the local
  interconnect stopped exactly at the contact's ends. The strips now extend
  li 0.1 um past each end, as the kit's ``subconn_draw`` does.
- The bias bank's n-well enclosed its horizontal n-tap strips by less than
  0.18 um (diff/tap.10), because the strips run 0.12 um past their contact.
  The well now reaches further than the tap column alone needs.
- A missing via2 left the bank's VBNC track off its metal-3 spine. DRC was
  clean and LVS reported a net with three nfet gates. The via was added.
  A missing via shows only as a split net in LVS.

12. Model bandwidth 19 % under the transistors at G = 10
--------------------------------------------------------

The first fit of the Verilog-A model, at tt, read 243 kHz against 255 kHz at
G = 100 and 1290 kHz against 1596 kHz at G = 10 (-19.2 %). The model took
each op-amp as two real poles, fitted on a 33 kOhm and 0.5 pF load, and put
the pair's input capacitance from each input to ground.

Three causes were found by replacing model parts one at a time with ideal
ones and by probing the transistor amplifier.

- The 200-unit string carries 1.44 pF of poly-to-substrate capacitance
  (7.2 fF a unit), which the model lacked. It now has the string in nine pi
  sections with the measured unit capacitance (-19.2 to -15.5 %).
- A1 and A2 on that light load showed a peaked pole pair near 50 to 90 MHz,
  and the Miller zero of the nulling resistor lifts the gain of A3 by 4 %
  at 5 MHz and 25 % at 10 MHz. Each op-amp is now fitted on its own load in
  the amplifier (the string, lead capacitor and difference network) as one
  pole, a zero and a pole pair with its Q, by least squares from GBW/100 to
  the unity-gain frequency. This alone moved the figures little.
- In the amplifier the input pair's gate capacitance sits mostly between
  the two inputs. The follower's input current gives the common-mode part
  (0.80 pF), but A3's in-circuit input admittance rose from 0.80 pF at
  100 kHz to 1.34 pF at 3 MHz, as its input error grows with frequency. The
  model now has a differential input capacitance (1.12 pF at tt), taken
  from the open-loop drive current less the common-mode part.

The last change brought the G = 10 figure to +0.7 % at tt. A transistor
difference stage with an ideal A3 gave 3.32 MHz against 3.36 MHz in the
model, which confirmed the network values. On the CI corners the errors lie
within -4.2 to +3.3 % (model bench, schematic with extracted stage 1 and
bias bank).

A second failure in the same bench was its run time. The output-swing sweep
shared one deck with the open-loop and network instances, and under the
sign-off's ngspice settings every sweep point needed gmin stepping, which
took four minutes a corner. The sweep now runs in a deck of its own, and a
corner takes about a minute.

13. Phase margin of 49 deg with the larger input pair
-----------------------------------------------------

The first resize for the stretch offset (pair units 84/3 um, PMOS sources
34/8.5 um, load units 2/6 um) left the common-mode loop with 49.1 deg and
A3 with 55.4 deg at ff_hot (stability bench, ``signoff sim signoff/ina.toml
stability --corner ff_hot --at vcm=0.8``, schematic). Putting back one group
at a time gave 58.7 deg with the old pair, 50.3 deg with the old PMOS
sources and 53.5 deg with the old load units, so the pair was the cause.
Its gate capacitance grew from 600 to 1008 um2 a side and sits on FB behind
the tap resistance of about 25 kOhm, a pole in each follower's feedback
path that the 1 pF lead capacitors had been sized to cancel. A longer pair
of the same area was worse (56/4.5 um 47.2 deg, 42/6 um 45.1 deg), a wider
and shorter one slightly better.

The lead capacitors CL1 and CL2 are now 27 by 27 um (1.5 pF), the
difference network's CF and CP 25 by 25 um (1.3 pF) and the pair units
126/2 um. With the nulling resistor of A1 and A2 at 5.2 kOhm the
common-mode loop read 59.5 deg at ff_hot, vcm 1.0 V, and the G = 100
bandwidth 177 kHz at ss_hot (same bench, schematic). Larger capacitors (30
by 30 um) reached 59.7 deg but took the G = 100 bandwidth to 156 kHz.

With stage 1 and the bank extracted the same 5.2 kOhm gave 56.9 deg, so
the resistor is now 5.7 kOhm: 59.19 deg worst (ff_hot, vcm 0.8 V) and
177.15 kHz at ss_hot (``signoff run signoff/ina.toml``, extracted stage 1
and bank). The larger resistor lowers the gain margin of the common-mode
loop at ss_cold from 10.1 to 9.3 dB; margins.rst records the attempts.

14. Bank unit error of 4.4 % with the reference on VBTC
-------------------------------------------------------

Moving the cascode of the bank's NMOS reference (MNC0) onto VBTC put the
reference unit at 0.10 V of V_DS, while the sinks of the PMOS references
(MNL1, MNL2), whose cascodes stay on VBNC, sat at 0.20 V. The sinks then
carried up to 4.4 % more than the reference (bank bench, ss_cold, schematic,
against the 3 % of the bank's row). RN sets VBNC above VBN, and its units
are now 0.69/14 um (14 kOhm in all), which brings the sinks' V_DS close to
the reference's. The bank bench reads 0.76 to 2.1 % at the five corners on
the schematic. Moving the sinks onto VBTC as well would match them exactly
but would make VBTC feed itself through VBP, which needs a start-up path.

15. IBIAS switch drop of 58 mV at ss_cold
-----------------------------------------

The first IBIAS switch, a 30/2 um pfet_01v8_lvt in the VDD well, dropped
58 mV at ss_cold and moved the unit current by 0.77 % at ss_hot (bank
bench, schematic), against 50 mV and 0.5 %. The pin sits near 1.0 V, so
the switch's source is 0.6 V under its well and the body effect raised its
threshold. The switch now has its own well on the IBIAS pin: 32 mV and
0.47 % at the worst corners, and 8.3 nA of pin current with EN low at
ff_hot (shutdown bench). A 60/1 um switch in the VDD well dropped 17 mV but
leaked about four times as much.

16. Shutdown current read across the EN edge
--------------------------------------------

The first shutdown bench held EN low for 20 us, averaged the supply current
over the 2 us that end at EN's rising edge, and timed the wake-up in the
same run. It read -2.5 nA at tt, current flowing back into VDD: the window
took in the first nanosecond of the edge, where the clamps release and the
lines charge. The planted shutdown fault was then caught only because the
wake-up time went missing, not by a shutdown figure. The bench is now two:
benches/shutdown.sp holds EN low throughout and averages both currents over
18 to 20 us (0.58 nA of supply current at tt), and benches/wake.sp times
the wake-up alone. The fault now fails the ibias_off row by its value.

17. Layout failures while redrawing
-----------------------------------

Three failures were met while ota_stage1 and bias_bank were redrawn, each
found by ``signoff run`` on the cell's own configuration.

- The old scripts opened their cell with ``load``, which reads a
  ``CELL.mag`` left in build/layout by an earlier run and paints the new
  drawing over it. The bank's first build showed thousands of false DRC
  errors from this. Both scripts now start with ``cellname create``.
- The bank's PMOS source units, first split into two 17 um halves to save
  area, gave 1.6 % less current than the whole 34 um units of the op-amp.
  They are now drawn whole, as in ota_stage1.
- The bank's NMOS units are drawn as two 10 um fingers, like the op-amp's
  tail units, while the bank bench's mirror unit is one 20 um device. The
  bench's unit error at ss_hot rose from 0.78 % (schematic) to 1.27 %
  (extracted) for that reason, against the row's 3 %.

18. Model fit refused at ss_cold and ff_cold
--------------------------------------------

With stage 1 extracted the model bench gave no figure at ss_cold and
ff_cold: the op-amp fit required two poles below the unity-gain frequency,
and the extracted fold capacitance moves the second pole so that the open
loop's phase passes -180 deg before unity gain in one branch of the fit.
The fit (tools/measure.tcl, opamp_fit) now takes the pair of poles from the
unity-gain frequency when the phase passes -180 deg first, and returns the
phase margin from the unity-gain point. tests/measure.test holds the case
(measure-3.13). The model rows then read -4.43 to 0.46 % (G = 100) and
-1.23 to 1.20 % (G = 10) against the locked limits (``signoff run
signoff/ina.toml``, extracted stage 1 and bank).

19. Offset of 0.632 mV against the 0.5 mV stretch row
-----------------------------------------------------

The second step's offset, 0.632 mV sigma on 300 samples at tt with stage 1
extracted (``make offset300``), missed the 0.5 mV stretch row. The plan had
taken the mirror load as the main lever; a budget per device group showed
that the input pair and the PMOS sources weighed more. Each group's share
per op-amp is the sigma of the difference of its two halves, from the kit's
threshold coefficient over the root of one half's gate area, times the
group's gm over the pair's gm, read from the offset bench's device replicas
at tt:

.. list-table::
   :header-rows: 1

   * - group
     - devices a side
     - gate area a side
     - threshold coefficient
     - sigma of the difference
     - gm over the pair's gm
     - share
   * - input pair, nfet_01v8_lvt
     - four 126/2 um
     - 1008 um2
     - 5.456 mV um
     - 0.243 mV
     - 1
     - 0.243 mV
   * - PMOS sources, pfet_01v8
     - six 34/8.5 um
     - 1734 um2
     - 5.856 mV um
     - 0.199 mV
     - 0.572
     - 0.114 mV
   * - mirror load, nfet_01v8
     - two 2/6 um
     - 24 um2
     - 3.356 mV um
     - 0.969 mV
     - 0.103
     - 0.100 mV

The coefficients are the kit's vth0 mismatch slopes of the three device
types (the other mismatch terms, toxe among them, are left out of the sum).
The shares add in quadrature to 0.286 mV per op-amp, and A1 and A2 together
give 0.405 mV at the input; A3 enters divided by the gain and the cascodes
are left out. ``make offset300`` on the extracted stage 1 and bank reads
0.409 mV at tt and 0.417 mV at ss_cold (doc/records/offset_300.txt); the
schematic netlists, whose device order draws other samples, read 0.433 mV
at tt and 0.44 mV at ss_cold. A 300-sample sigma carries about 4 % of
sampling error, so the sum holds. Before the resize the same sum gave the
pair 0.318 mV, the PMOS sources 0.196 mV and the load 0.174 mV (case 39 of
the design review). The first resize, pair units 84/3 um, read 0.443 mV at
tt (schematic) but cost the phase margin (note 13).

20. Common-mode loop at 54.7 deg at ss_hot_low_rc
-------------------------------------------------

With the wire-load estimates on S1 (30 fF), OUT1 and OUT2 (100 fF) and FB1
and FB2 (20 fF), the common-mode loop of A1 and A2 read 54.69 deg at
ss_hot_low_rc (vcm 0.8 V, gain 10) and A3's loop 57.83 deg. In the common
mode the string carries no current, so A1 and A2 are unity-gain followers
and the lead capacitors do nothing for this loop. Slow devices at 85 C give
a low second pole (gm2 over the load), while low R and C give a small
Miller capacitor and a small poly nulling resistor, whose zero then sits
well above the second pole. Each lever was tried on the stability bench
(ss_hot_low_rc, tt, ss_cold, ss_hot and ff_hot, vcm 0.8 and 1.0 V), the
bandwidth bench at ss_hot and the supply bench at tt, with the stage-2
netlist edited and every other cell as in CI (stage 1 and the bank
extracted).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - A1 and A2 stage 2
     - worst PM, deg
     - worst gain margin, dB
     - G = 100 bandwidth at ss_hot, kHz
     - supply at tt, uA
   * - as before, RZ 1/16 um (5.7 kOhm), CC 2.2 pF
     - 54.69
     - 8.92 (ss_cold)
     - 177.1
     - 456.4
   * - CC 35 by 35 um (2.5 pF)
     - 57.48
     - 9.09
     - 163.2
     - 456.4
   * - 18 source units instead of 16
     - 55.44
     - 8.90
     - 177.4
     - 476.2
   * - 18 source units and RZ 1/18 um
     - 58.25
     - 7.86
     - 177.1
     - 476.2
   * - RZ 1/18 um (6.4 kOhm)
     - 57.51
     - 7.87
     - 176.9
     - 456.4
   * - RZ 1/20 um (7.0 kOhm)
     - 60.23
     - 6.90
     - 176.6
     - 456.4
   * - RZ 1/24 um (8.3 kOhm)
     - 65.31
     - 5.14
     - 176.1
     - 456.4
   * - RZ 1/8 um in series with an nfet_01v8 1.5/1 um, gate on VDD
     - unstable at ss
     - negative
     - 171.3
     - 456.4

The larger Miller capacitor costs the bandwidth row, and more second-stage
current buys 0.75 deg for 20 uA. The triode nulling device with its gate on
VDD has far too much resistance at ss and 1.62 V, where its overdrive is
smallest; a device that tracks 1/gm2 needs a gate bias that follows the
common source, which is a new bias line. The nulling resistor of A1 and A2
is now 1/20 um (7.0 kOhm), and A3's two resistors are 1/24 um (8.0 kOhm
each), which takes A3's loop from 57.83 to 61.08 deg at ss_hot_low_rc. The
worst loop is then the common-mode loop at 60.23 deg, which leaves 0.8 deg
for the input chopper. The price is gain margin: the zero moves down at
ss_cold, where R is high and 1/gm2 low, and the common-mode loop's gain
margin falls from 8.9 to 6.9 dB there, further below the 10 dB target
(pending list).

21. Supply surge of 7 to 8.7 mA when EN rises
----------------------------------------------

Note 14 put the NMOS reference's cascode MNC0 on VBTC. VBTC only comes up
once VBP has fallen and MPL4 feeds the tail-cascode diode, and VBP falls at
5 uA into the gates of every PMOS source unit, about 3 us. Until then IBIAS
had no path, so it charged VBNC and VBN towards the pin's compliance (VBN
1.12 V against 0.60 V), every tail and sink turned on hard, and the wake
bench read 7.06 mA peak at tt and 8.69 mA at ff_hot, as did IBIAS arriving
late with EN high (6.86 mA at tt).

A start device across MNC0 was tried first: a pfet_01v8_lvt 4/0.5 um with
its gate on VBTC and its source and well on VBN, which conducts while VBTC
is low and is deeply off once VBTC settles above VBN. It cut the peak to
4.28 mA at tt and 3.37 mA at ss_cold (20 um wide, 3.99 mA at tt), because
of a gap in the hand-over: the pfet lets go when VBTC passes VBN less its
threshold, near 0.15 V, while MNC0 carries the current only when VBTC is
within about 0.1 V of its settled 0.72 V. In between VBN rises by 0.25 V,
VBNC with it, VBP undershoots and the PMOS sources surge.

MNC0 is back on VBNC, so IBIAS has its path the moment it flows and nothing
waits for VBTC. The wake bench reads the settled current as its peak (0.445
to 0.458 mA) and VBN at most 2.7 mV above its settled level at every corner
on the schematic bank. The reference's V_DS now follows VBNC less MNC0's
V_GS instead of the tails' V_DS, and the bank bench's unit error reads
0.93 to 2.38 % over six corners (0.78 to 2.88 % before), against 3 %. The
wake time rises from 6.3 to 8.9 us to 11.9 to 14.2 us, because the lines
now charge at their own currents.

22. Layout and bench failures while drawing the last four leaves
----------------------------------------------------------------

Each of these was met while gain_select, diff_network, ota_stage2 and
ota_stage2_a3 were drawn or while stage 1 and the bank moved onto the
shared helpers, and each was found by ``signoff run`` on the cell's own
configuration or by the build log.

- The first via helpers snapped each corner of the via box to the 5 nm grid
  on its own. A centre off the grid then gave a 0.255 um box, which the
  kit's via procs refuse with one line on stderr and no via. Stage 1 lost
  eight vias this way, and its LVS failed. The helpers now snap the centre
  first.
- Magic exits 0 when a batch script stops on a Tcl error, so make kept the
  GDS of the previous build and the failure passed unseen. The Makefile
  now removes the GDS before Magic runs, and every layout script stops on
  a tap distance above 8 um.
- The gain_select bench read a false 0.05 % string error at ss_cold with
  the default vntol of 1 uV, from switch currents that had not converged.
  It sets a tighter vntol. On a capacitance-only extraction its figure was
  about 5e-6 %, so its configuration extracts R as well.
- With every leaf extracted the G = 100 bandwidth fell from 184.8 to 168.8
  kHz at ss_hot, vcm 1.0 V, under the 170 kHz target. Magic's extraction
  adds the metal4-over-metal3 overlap inside each MIM capacitor to the
  device (about 4.3 % on the Miller capacitor, 95 fF, and 64.6 fF on each
  lead capacitor), and FB1 and FB2 came out at 37 fF against the 20 fF
  estimate. The Miller capacitor of A1 and A2 is now 32 by 32 um, which
  gives 176.0 kHz and 60.48 deg for the worst loop (stability and
  bandwidth benches, commit 8f0fceb).
- ota_stage2's OUT came out at 52.6 fF of wiring against its 20 fF
  estimate, more than twice, and FB1 and FB2 at 37 fF against 20 fF. The
  rows that they move (bandwidth, stability, function, gain) were rerun
  with every cell extracted, in the CI run on commit 8f0fceb.
- The bank bench's NMOS unit was one 20 um device while the drawn tail
  units are two 10 um fingers, which added 1.3 % to the unit error and
  took the extracted bank to 3.42 % at ss_hot_low_rc. The bench unit is now
  drawn as two fingers, and the bank's row reads 2.49 % worst.

23. Crossings at IBIAS -20 and +20 %
------------------------------------

With every leaf extracted, six design targets are missed at crossings of
IBIAS +-20 % with the five corners, and one stretch row on CI's 30-sample
draw. Each lever below was tried on the bench named, with only the changed
cell edited in a copy of the project (commit 8f0fceb). None of them is
built, except where a row says so, and each miss stays in the pending list
with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - target
     - lever and bench
     - figures
   * - phase margin 58 deg at ss_hot_low_rc, IBIAS -20 %
     - nulling resistor of A1 and A2, stability bench
     - 7.0 kOhm (built) 55.23 deg; 7.7 kOhm 57.65 deg, with 5.7 dB of gain
       margin at ss_cold; 18 source units bought 0.75 deg for 20 uA at
       nominal IBIAS (note 20)
   * - G = 100 bandwidth 170 kHz at ss_hot, IBIAS -20 %
     - Miller capacitor of A1 and A2, bandwidth and stability benches,
       ota_stage2 from its schematic
     - 32 um square 159.8 kHz and 54.2 deg; 30 um 174.7 kHz and 50.6 deg;
       28 um 191.3 kHz and 46.2 deg, phase margins at the same crossing
   * - bank sinks 30 mV above saturation
     - RN, offset bench without mismatch, schematic bank
     - 14 kOhm (built) 6.9 mV at ss_hot_low_rc with IBIAS -20 %; 16 kOhm
       16.9 mV; 18 kOhm 26.9 mV, with the bank unit error at ss_cold up
       from 4.1 to 5.2 % at 10 uA
   * - bank unit error 3 % at IBIAS -20 %
     - RN, bank bench, schematic bank
     - 14, 16 and 18 kOhm give 4.53, 5.09 and 5.56 % worst over six corners
       and IBIAS +-20 %
   * - PMOS source units 50 mV above saturation at ss_cold, IBIAS +20 %
     - RP unit length, offset bench without mismatch, schematic bank
     - 23 um (built) 42.4 mV; 19 um 98.8 mV; 15 um 155.5 mV. At 19 um the
       PMOS cascodes keep at least 170 mV and the bank margin rises from
       39.0 to 74.9 mV, so 19 um units meet the target; the bank's resistor
       array shares one length with RL and RI and is not yet redrawn
   * - IBIAS switch 0.5 % of unit current at IBIAS +20 %
     - MSW width, bank and shutdown benches, schematic bank
     - 30 um (built) 1.11 %; 45 um 0.73 %; 60 um 0.55 %, with the IBIAS
       pin leaking 8.3, 12.4 and 16.4 nA at ff_hot against the 10 nA row

The bandwidth and phase-margin targets at IBIAS -20 % pull the Miller
capacitor in opposite directions: the first stage's gm falls with its
current, so both GBW and the second pole's lead fall with IBIAS, and only
more stage-1 current meets both. The bank's sink margin and its unit error
both follow the RN drop, which moves V_DS of the reference and the sinks
away from the tails' (design review, section 8, F1). The switch width and
its off-leakage at ff_hot bound each other.

The stretch row offset_sigma_stretch read 0.453 mV on CI's 30-sample draw
before this step and 0.513 mV at ss_cold after it (CI run on commit
8f0fceb). Extracting the four new leaves changed the devices in the netlist
and so the draw of every sample. On 300 samples the offset reads 0.418 mV
at tt and 0.427 mV at ss_cold (``make offset300``, doc/records/offset_300.txt),
against 0.409 and 0.417 mV before, so the stage-1 sizes are unchanged in
effect and the 30-sample miss is sampling error.
