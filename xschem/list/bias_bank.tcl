# ---------------------------------------------------------------------------
# bias_bank.tcl  bias bank device list for schgen
# ---------------------------------------------------------------------------

cell bias_bank {VDD VSS EN ENB IBIAS VBN VBNC VBTC VBLC VBP VBPC VBP2}

# res_high_po chain of 0.69/23 units, 11.4 kOhm each, unless given a length
proc chain {name units from to comment {length 23}} {
  for {set i 0} {$i < $units} {incr i} {
    set top    [expr {$i == 0 ? $from : "${name}_$i"}]
    set bottom [expr {$i == $units - 1 ? $to : "${name}_[expr {$i + 1}]"}]
    res $name$i $top $bottom VSS 0.69 $length [expr {$i == 0 ? $comment : "unit as ${name}0"}]
  }
}

# NMOS reference, two units for 10 uA
# IBIAS itself sets VBNC, and the reference cascode sits on VBNC like the
# sinks' cascodes, so IBIAS has its path the moment it flows and VBN never
# waits for VBTC (a cascode on VBTC let VBN reach the pin's compliance while
# VBP fell). VBP hangs from VBNC and VBN alone, so the bank has no
# zero-current state.
# The switch is a pfet because the pin sits near 1 V at ss_cold, where an
# nfet with its gate at VDD would pass half the current. Its well sits on the
# pin, which removes the body effect that doubled its drop.
fet MSW pfet_01v8_lvt IBS ENB IBIAS IBIAS 30 2 "32 mV drop at ss_cold, 8 nA off at ff_hot"
chain RI 1 IBS VBNC "pin isolation, filters pad noise off VBNC"
chain RN 2 VBNC VBN "14k, 0.14 V puts the sinks' V_DS near the reference's" 14
fet {MNC0[1:0]} nfet_01v8 VBN VBNC NX0 VSS 20 1 "tail cascode unit, on VBNC so IBIAS never waits for VBTC"
fet {MNL0[1:0]} nfet_01v8 NX0 VBN VSS VSS 20 2 "unit 5 uA, V_DS that of the sinks under VBNC"

# NMOS sink for the PMOS reference
fet MNC1 nfet_01v8 VBP VBNC NX1 VSS 20 1 "unit cascode, on VBNC so VBP never waits for VBTC"
fet MNL1 nfet_01v8 NX1 VBN VSS VSS 20 2 "unit"

# PMOS wide-swing reference
# The cascode is the diode here and RP drops VBP below VBPC. This trims the
# large V_SG difference between the lvt cascode and the pfet_01v8 unit down to
# about 0.4 V of V_SD on the unit.
fet MPC0 pfet_01v8_lvt VBPC VBPC PX0 VDD 20 0.5 "same cascode as the op-amp, gate well above ground"
chain RP 6 VBPC VBP "68k, 0.34 V"
fet MPL0 pfet_01v8 PX0 VBP VDD VDD 34 8.5 "op-amp source unit, VBP 0.3 V at ss_cold"

# NMOS sink for the stage-2 reference
fet MNC2 nfet_01v8 VBP2 VBNC NX2 VSS 20 1 "unit cascode"
fet MNL2 nfet_01v8 NX2 VBN VSS VSS 20 2 "unit"

# stage-2 PMOS reference, no cascode
fet MP2 pfet_01v8 VBP2 VBP2 VDD VDD 10 1 "stage-2 unit, low Vdsat for output swing"

# load-cascode line
# One load unit as a diode under RL gives VBLC a load V_GS plus 0.1 V, which
# tracks the load units over process and temperature.
fet MPC3 pfet_01v8_lvt VBLC VBPC PX3 VDD 20 0.5 "unit cascode"
fet MPL3 pfet_01v8 PX3 VBP VDD VDD 34 8.5 "unit 5 uA"
chain RL 2 VBLC LD "23k, 0.11 V above the diode"
fet MLD nfet_01v8 LD LD VSS VSS 2 6 "op-amp load unit"

# tail-cascode line
# A cascode unit as a diode over a short triode device. The triode drop
# scales with the units' overdrive, so VBTC holds the tail units near
# 1.5 Vdsat from ss_cold to ff_hot.
fet MPL4 pfet_01v8 PX4 VBP VDD VDD 34 8.5 "unit 5 uA"
fet MPC4 pfet_01v8_lvt VBTC VBPC PX4 VDD 20 0.5 "unit cascode"
fet MTD nfet_01v8 VBTC VBTC TB VSS 20 1 "tail cascode unit, as a diode"
fet MTB nfet_01v8 TB VBTC VSS VSS 3.5 2 "triode, W/L 1.75 sets V_DS at 1.5 Vdsat"

# shutdown
# EN low opens the IBIAS path and pulls every gate line to its off rail. The
# PMOS clamps take EN again from a second inverter, so they let go at the
# same EN level as the NMOS clamps on a slow EN edge.
fet MEP pfet_01v8 ENB EN VDD VDD 2 0.5 "EN inverter, L 0.5 um like every logic pfet"
fet MEN nfet_01v8 ENB EN VSS VSS 1 0.5 "L as MEP keeps the threshold near mid-supply"
fet MBP pfet_01v8 ENP ENB VDD VDD 2 0.5 "as MEP"
fet MBN nfet_01v8 ENP ENB VSS VSS 1 0.5 "as MEN"
fet MKN0 nfet_01v8 VBN ENB VSS VSS 1 0.5 "clamp, pA off-leakage"
fet MKN1 nfet_01v8 VBNC ENB VSS VSS 1 0.5 "clamp"
fet MKN2 nfet_01v8 VBTC ENB VSS VSS 1 0.5 "clamp"
fet MKN3 nfet_01v8 VBLC ENB VSS VSS 1 0.5 "clamp"
fet MKP0 pfet_01v8 VBP ENP VDD VDD 1 0.5 "clamp"
fet MKP1 pfet_01v8 VBPC ENP VDD VDD 1 0.5 "clamp"
fet MKP2 pfet_01v8 VBP2 ENP VDD VDD 1 0.5 "clamp"

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
# Branches from the left: NMOS reference, PMOS reference, stage-2 unit and
# load-cascode line. VBNC and VBN run as buses across the NMOS gates, and
# every output leaves on the right.

title -300 -60

# rails
link -net VDD -300,0 1300,0
link -net VSS -300,960 1300,960
port VDD -300,0
port VSS -300,960

# NMOS reference
port IBIAS -300,440
link -net IBIAS -300,440 -200,440
at MSW -150 380
label MSW.S -net IBIAS
label MSW.D -net IBS
label MSW.G -net ENB
label MSW.B -net IBIAS
label RI0.P -net IBS
note MSW -40 -60 -side left -width 26
column {RI0 RN0 RN1} 0 490 -skip VBNC
label RN1.B -side left
at {MNC0[1:0]} 20 760 0 1
at {MNL0[1:0]} 20 870 0 1
link RN1.M {MNC0[1:0].D}
link {MNC0[1:0].S} {MNL0[1:0].D}
label {0,800} -net NX0 -side right
link {MNL0[1:0].S} y=960
note RI0 -40 -15 -side left -width 26
note RN0 -40 -20 -side left -width 26
note RN1 -40 -30 -side left
note {MNC0[1:0]}
note {MNL0[1:0]}

# VBNC and VBN buses
link -net VBNC 0,555 110,555 110,700
link -net VBNC 80,700 1300,700
label {MNC0[1:0].G} -net VBNC
link -net VBN 0,710 100,710 100,815
link -net VBN 80,815 1300,815
link 80,815 80,870 {MNL0[1:0].G}
port VBNC 1300,700 -side right
port VBN 1300,815 -side right

# PMOS wide-swing reference
at MPL0 360 70
at MPC0 360 170
link MPL0.S y=0
link MPL0.D MPC0.S
label {380,120} -net PX0 -side left
label MPL0.G
link MPC0.G 320,170 320,215 380,215
link MPC0.D RP0.P
link -net VBPC 380,215 1300,215
port VBPC 1300,215 -side right
column {RP0 RP1 RP2 RP3 RP4 RP5} 380 230
terse RP1 RP2 RP3 RP4 RP5
label RP0.B -side left
at MNC1 360 760
at MNL1 360 870
link RP5.M MNC1.D
link -net VBP 380,655 1300,655
port VBP 1300,655 -side right
link MNC1.S MNL1.D
label {380,800} -net NX1 -side left
link MNL1.S y=960
link 320,700 320,760 MNC1.G
link 320,815 320,870 MNL1.G
note MPL0
note MPC0 130 -19 -width 30
note RP0 110 -28
note {RP1 RP5} 60 200 -width 14
note MNC1
note MNL1

# stage-2 reference
at MP2  680 70
at MNC2 680 760
at MNL2 680 870
link MP2.S y=0
link MP2.G 640,70 640,120 700,120
link MP2.D MNC2.D
link -net VBP2 700,500 1300,500
port VBP2 1300,500 -side right
link MNC2.S MNL2.D
label {700,800} -net NX2 -side left
link MNL2.S y=960
link 640,700 640,760 MNC2.G
link 640,815 640,870 MNL2.G
note MP2
note MNC2
note MNL2

# load-cascode line
at MPL3 1000 70
at MPC3 1000 170
link MPL3.S y=0
link MPL3.D MPC3.S
label {1020,120} -net PX3 -side left
label MPL3.G
link MPC3.G y=215
column {RL0 RL1} 1020 300
label RL0.B -side left
link MPC3.D RL0.P
link -net VBLC 1020,270 1300,270
port VBLC 1300,270 -side right
at MLD 1000 890
link RL1.M MLD.D
label {1020,600} -net LD -side left
link MLD.G 960,890 960,845 1020,845
link MLD.S y=960
note MPL3
note MPC3 120 -19
note RL0 105 10
note RL1 105 10
note MLD

# tail-cascode line
at MPL4 1500 70
at MPC4 1500 170
at MTD  1500 760
at MTB  1500 870
label MPL4.S -net VDD
label MPL4.B -net VDD
label MPL4.G -net VBP
link MPL4.D MPC4.S
label {1520,120} -net PX4 -side left
label MPC4.G -net VBPC
label MPC4.B -net VDD
link MPC4.D MTD.D
link MTD.D 1460,730 1460,760 MTD.G
label {1520,500} -net VBTC -side left
link MTD.S MTB.D
label {1520,815} -net TB -side left
label MTD.B -net VSS
label MTB.G -net VBTC
label MTB.S -net VSS
label MTB.B -net VSS
port VBTC 1700,500 -side right
link -net VBTC 1520,500 1700,500
note MPL4
note MPC4
note MTD
note MTB

# shutdown
at MEP 1900 70
at MEN 1900 250
label MEP.S -net VDD
label MEP.B -net VDD
link MEP.D MEN.D
link MEP.G MEN.G
label MEN.S -net VSS
label MEN.B -net VSS
port EN 1800,160
link -net EN 1800,160 1880,160
port ENB 2100,160 -side right
link -net ENB 1920,160 2100,160
at MBP 2170 70
at MBN 2170 250
label MBP.S -net VDD
label MBP.B -net VDD
label MBN.S -net VSS
label MBN.B -net VSS
label MBP.G -net ENB
label MBN.G -net ENB
link MBP.D MBN.D
label MBP.D -net ENP
note MBP
note MBN
at MKN0 2300 870
at MKN1 2500 870
at MKN2 2700 870
at MKN3 2900 870
at MKP0 2300 70
at MKP1 2500 70
at MKP2 2700 70
label MKN0.D -net VBN
label MKN0.G -net ENB
label MKN0.S -net VSS
label MKN0.B -net VSS
label MKN1.D -net VBNC
label MKN1.G -net ENB
label MKN1.S -net VSS
label MKN1.B -net VSS
label MKN2.D -net VBTC
label MKN2.G -net ENB
label MKN2.S -net VSS
label MKN2.B -net VSS
label MKN3.D -net VBLC
label MKN3.G -net ENB
label MKN3.S -net VSS
label MKN3.B -net VSS
label MKP0.D -net VBP
label MKP0.G -net ENP
label MKP0.S -net VDD
label MKP0.B -net VDD
label MKP1.D -net VBPC
label MKP1.G -net ENP
label MKP1.S -net VDD
label MKP1.B -net VDD
label MKP2.D -net VBP2
label MKP2.G -net ENP
label MKP2.S -net VDD
label MKP2.B -net VDD
note MEP
note MEN
note MKN0
note MKN1
note MKN2
note MKN3
note MKP0
note MKP1
note MKP2
